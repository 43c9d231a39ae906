"""Current density check of the drawn core."""

import klayout.db as db
import pytest

from layout import density


def draw(path, via_count=3):
    """A 2 um Metal1 bar, 10 um long, with cuts of Via1 along it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 10))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(0, 0, 2, 10))
    for k in range(via_count):
        top.shapes(layout.layer(19, 0)).insert(db.DBox(0.5, 1 + k, 0.69, 1.19 + k))
    layout.write(str(path))
    return path


def listing(path, current, metals='["M1"]', cuts=None):
    text = f'[[path]]\nname = "bar"\ncurrent = {current}\nmetals = {metals}\nline = [-1.0, 5.0, 3.0, 5.0]\n'
    if cuts:
        text += f'cuts = ["{cuts}"]\nbox = [0.0, 0.0, 2.0, 10.0]\n'
    path.write_text(text)
    return path


def test_wide_enough_passes(tmp_path):
    rows, failures = density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 1.9))
    assert failures == []
    assert rows[0][1] == pytest.approx(2.0)


def test_too_narrow_fails(tmp_path):
    _, failures = density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 2.1))
    assert len(failures) == 1 and "drawn width" in failures[0]


def test_both_metals_add(tmp_path):
    rows, failures = density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 5.9, '["M1", "M2"]'))
    assert failures == []
    assert rows[0][1] == pytest.approx(6.0)


def test_too_few_cuts_fail(tmp_path):
    gds = draw(tmp_path / "a.gds", via_count=3)
    assert density.run(gds, listing(tmp_path / "p.toml", 1.1, cuts="Via1"))[1] == []
    _, failures = density.run(gds, listing(tmp_path / "p.toml", 1.3, cuts="Via1"))
    assert len(failures) == 1 and "3 Via1 cuts" in failures[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(density.DensityError, match="no GDS"):
        density.run(tmp_path / "none.gds", listing(tmp_path / "p.toml", 1.0))
    assert density.main(["--gds", str(tmp_path / "none.gds"), "--paths", str(listing(tmp_path / "p.toml", 1.0))]) == 1


def test_missing_layer_fails(tmp_path):
    with pytest.raises(density.DensityError, match="M3 is not in the GDS"):
        density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 1.0, '["M3"]'))


def test_empty_listing_fails(tmp_path):
    (tmp_path / "p.toml").write_text("# nothing\n")
    with pytest.raises(density.DensityError, match="no \\[\\[path\\]\\]"):
        density.run(draw(tmp_path / "a.gds"), tmp_path / "p.toml")
