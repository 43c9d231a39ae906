"""Shared test fixtures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_folder(tmp_path):
    """An empty run folder, filled by copying cases under the names a deck writes."""

    def fill(files):
        for name, case in files.items():
            shutil.copy(CASES / case, tmp_path / name)
        return tmp_path

    return fill


@pytest.fixture
def post_script():
    """Run a bench post script in the project root and return exit status, figures and stderr."""

    def run(script, folder, *arguments, settings=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)

        # Set or clear further variables, None clearing one
        for name, value in (settings or {}).items():
            if value is None:
                environment.pop(name, None)
            else:
                environment[name] = value
        done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
        figures = {}
        for line in done.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals, f"stdout line is not a figure: {line!r}"
            figures[name] = float(value)
        print(done.stderr, end="")
        return done.returncode, figures, done.stderr

    return run
