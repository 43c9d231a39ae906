"""Make targets on a fresh clone."""

import shutil
import subprocess

import pytest

from conftest import ROOT

SIMULATING = ("typ", "corners", "mc", "testmode", "testmode-conditions", "p1db-settling", "board", "model", "crossings", "core",
              "model-fault", "model-records")


def dry_run(target, folder):
    """Commands that make would run for a target, in order, without running them."""
    result = subprocess.run(["make", "-n", "-C", str(folder), target], capture_output=True,
                            text=True, check=True)
    return result.stdout.splitlines()


@pytest.fixture(scope="module")
def fresh_clone(tmp_path_factory):
    """The tracked files alone, as a clone has them, with no build folder."""
    folder = tmp_path_factory.mktemp("clone")
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for name in filter(None, files):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)
    return folder


@pytest.mark.parametrize("target", SIMULATING)
def test_target_draws_the_core_before_simulating(target, fresh_clone):
    print(f"make -n {target}")
    lines = dry_run(target, fresh_clone)
    drawn = [k for k, line in enumerate(lines) if "layout/lna_core.py" in line]
    simulated = [k for k, line in enumerate(lines) if " sim " in line or " run " in line]
    assert simulated, f"make -n {target} runs no simulation"
    assert drawn and drawn[0] < simulated[0], f"make {target} simulates before the core is drawn"


def test_dry_run_of_unknown_target_fails(fresh_clone):
    with pytest.raises(subprocess.CalledProcessError):
        dry_run("no-such-target", fresh_clone)
