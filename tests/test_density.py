"""Current density check of the drawn core."""

import klayout.db as db
import pytest

from layout import density

M1, M2, VIA1 = (8, 0), (10, 0), (19, 0)


def draw(path, via_count=3):
    """A 2 um Metal1 bar, 10 um long, with cuts of Via1 along it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 2, 10))
    top.shapes(layout.layer(*M2)).insert(db.DBox(0, 0, 2, 10))
    for k in range(via_count):
        top.shapes(layout.layer(*VIA1)).insert(db.DBox(0.5, 1 + k, 0.69, 1.19 + k))
    layout.write(str(path))
    return path


def listing(path, current, metals='["M1"]', cuts=None):
    text = f'[[path]]\nname = "bar"\ncurrent = {current}\nmetals = {metals}\nline = [-1.0, 5.0, 3.0, 5.0]\n'
    if cuts:
        text += f'cuts = ["{cuts}"]\nbox = [0.0, 0.0, 2.0, 10.0]\n'
    path.write_text(text)
    return path


def shapes(path, boxes):
    """A GDS of (layer, box) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def network(path, current, sources, grounds, parts, metals='["M1", "M2"]', box="[-1.0, -1.0, 21.0, 3.0]"):
    text = f'[[network]]\nname = "plate"\ncurrent = {current}\nbox = {box}\nmetals = {metals}\n'
    text += "sources = [" + ", ".join(sources) + "]\n"
    text += "grounds = [" + ", ".join(grounds) + "]\n"
    for part in parts:
        text += f"[[network.part]]\n{part}\n"
    path.write_text(text)
    return path


def densest(judged, layer):
    return [row for row in judged if row[2] == layer][0]


# even share on a drawn line

def test_wide_enough_passes(tmp_path):
    rows, _, failures = density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 1.9))
    assert failures == []
    assert rows[0][1] == pytest.approx(2.0)


def test_too_narrow_fails(tmp_path):
    _, _, failures = density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 2.1))
    assert len(failures) == 1 and "drawn width" in failures[0]


def test_both_metals_add(tmp_path):
    rows, _, failures = density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 5.9, '["M1", "M2"]'))
    assert failures == []
    assert rows[0][1] == pytest.approx(6.0)


def test_too_few_cuts_fail(tmp_path):
    gds = draw(tmp_path / "a.gds", via_count=3)
    assert density.run(gds, listing(tmp_path / "p.toml", 1.1, cuts="Via1"))[2] == []
    _, _, failures = density.run(gds, listing(tmp_path / "p.toml", 1.3, cuts="Via1"))
    assert len(failures) == 1 and "3 Via1 cuts" in failures[0]


# solved network, known answers

def test_strip_fed_along_its_length_peaks_at_its_end(tmp_path):
    """A 2 um strip fed evenly along 20 um and drawn off 1 um beyond, at its right end.

    The current grows linearly along it, so the densest point is the full
    current over the width, I / 2 um, in the last micron, twice the average
    along the fed length.
    """
    gds = shapes(tmp_path / "a.gds", [(M1, (0, 0, 21, 2))])
    paths = network(tmp_path / "p.toml", 3.0,
                    ['{name = "feed", metal = "M1", box = [0.0, 0.0, 20.0, 2.0], share = 1.0}'],
                    ['{name = "end", metal = "M1", box = [20.9, 0.0, 21.0, 2.0]}'],
                    ['name = "strip"\nmetals = ["M1"]\nbox = [0.0, 0.0, 21.0, 2.0]'],
                    metals='["M1"]')
    _, judged, failures = density.run(gds, paths)
    _, _, layer, value, unit, limit, x, _ = densest(judged, "M1")
    assert unit == "mA/um" and limit == 1.0
    assert value == pytest.approx(1.5, rel=0.05)
    assert x > 19.5
    assert len(failures) == 1 and "strip" in failures[0]


def test_neck_carries_the_whole_current(tmp_path):
    """A 4 um plate narrowing to a 1 um neck: the neck reads I / 1 um, not the plate's I / 4 um."""
    gds = shapes(tmp_path / "a.gds", [(M2, (0, 0, 10, 4)), (M2, (10, 1.5, 16, 2.5))])
    paths = network(tmp_path / "p.toml", 1.5,
                    ['{name = "feed", metal = "M2", box = [0.0, 0.0, 0.5, 4.0], share = 1.0}'],
                    ['{name = "end", metal = "M2", box = [15.9, 1.5, 16.0, 2.5]}'],
                    ['name = "neck"\nmetals = ["M2"]\nbox = [12.0, 1.5, 15.0, 2.5]',
                     'name = "plate"\nmetals = ["M2"]\nbox = [2.0, 0.0, 8.0, 4.0]'],
                    metals='["M2"]', box="[-1.0, -1.0, 17.0, 5.0]")
    _, judged, failures = density.run(gds, paths)
    neck = [row for row in judged if row[1]["name"] == "neck"][0]
    plate = [row for row in judged if row[1]["name"] == "plate"][0]
    assert neck[3] == pytest.approx(1.5, rel=0.05)
    assert plate[3] == pytest.approx(1.5 / 4, rel=0.1)
    assert failures == []


def test_lone_cut_near_the_feed_takes_twice_the_share(tmp_path):
    """A 1 um Metal1 bar fed at its left end, with one Via1 cut there and four at its far end.

    Metal2 above is grounded. By hand the lone cut's path is 9 ohm and the
    far one's is 19 squares of Metal1 (2.09 ohm) and four cuts in parallel
    (2.25 ohm), so the lone cut carries 4.34 / 13.34 of the current, 0.325 I,
    twice each far cut's 0.169 I.
    """
    cuts = [(0.405, 0.405)] + [(19.2 + dx, 0.2 + dy) for dx in (0, 0.48) for dy in (0, 0.48)]
    gds = shapes(tmp_path / "a.gds", [(M1, (0, 0, 20, 1)), (M2, (0, 0, 20, 1))]
                 + [(VIA1, (x, y, x + 0.19, y + 0.19)) for x, y in cuts])
    paths = network(tmp_path / "p.toml", 2.0,
                    ['{name = "feed", metal = "M1", box = [0.0, 0.0, 0.3, 1.0], share = 1.0}'],
                    ['{name = "above", metal = "M2", box = [0.0, 0.0, 20.0, 1.0]}'],
                    ['name = "lone cut"\ncuts = ["Via1"]\nbox = [0.0, 0.0, 1.0, 1.0]',
                     'name = "far stack"\ncuts = ["Via1"]\nbox = [19.0, 0.0, 20.0, 1.0]'],
                    box="[-1.0, -1.0, 21.0, 2.0]")
    _, judged, failures = density.run(gds, paths)
    lone = [row for row in judged if row[1]["name"] == "lone cut"][0]
    far = [row for row in judged if row[1]["name"] == "far stack"][0]
    assert lone[4] == "mA a cut"
    assert lone[3] == pytest.approx(0.325 * 2.0, rel=0.1)
    assert far[3] == pytest.approx(0.169 * 2.0, rel=0.1)
    assert len(failures) == 1 and "lone cut" in failures[0]


# missing or garbled input

def test_missing_gds_fails(tmp_path):
    with pytest.raises(density.DensityError, match="no GDS"):
        density.run(tmp_path / "none.gds", listing(tmp_path / "p.toml", 1.0))
    assert density.main(["--gds", str(tmp_path / "none.gds"), "--paths", str(listing(tmp_path / "p.toml", 1.0))]) == 1


def test_missing_layer_fails(tmp_path):
    with pytest.raises(density.DensityError, match="M3 is not in the GDS"):
        density.run(draw(tmp_path / "a.gds"), listing(tmp_path / "p.toml", 1.0, '["M3"]'))


def test_empty_listing_fails(tmp_path):
    (tmp_path / "p.toml").write_text("# nothing\n")
    with pytest.raises(density.DensityError, match="no \\[\\[path\\]\\] or \\[\\[network\\]\\]"):
        density.run(draw(tmp_path / "a.gds"), tmp_path / "p.toml")


def test_garbled_listing_fails(tmp_path):
    (tmp_path / "p.toml").write_text("[[network]]\nname = \"plate\"\ncurrent = \n")
    with pytest.raises(density.DensityError, match="p.toml"):
        density.run(draw(tmp_path / "a.gds"), tmp_path / "p.toml")


def test_network_without_parts_fails(tmp_path):
    (tmp_path / "p.toml").write_text('[[network]]\nname = "plate"\ncurrent = 1.0\nbox = [0, 0, 2, 10]\n'
                                     'metals = ["M1"]\nsources = []\n')
    with pytest.raises(density.DensityError, match="has no part"):
        density.run(draw(tmp_path / "a.gds"), tmp_path / "p.toml")


def test_source_on_no_metal_fails(tmp_path):
    gds = shapes(tmp_path / "a.gds", [(M1, (0, 0, 21, 2))])
    paths = network(tmp_path / "p.toml", 1.0,
                    ['{name = "feed", metal = "M1", box = [5.0, 5.0, 6.0, 6.0], share = 1.0}'],
                    ['{name = "end", metal = "M1", box = [20.9, 0.0, 21.0, 2.0]}'],
                    ['name = "strip"\nmetals = ["M1"]\nbox = [0.0, 0.0, 21.0, 2.0]'], metals='["M1"]')
    with pytest.raises(density.DensityError, match="feed finds no M1"):
        density.run(gds, paths)


def test_current_with_no_way_out_fails(tmp_path):
    gds = shapes(tmp_path / "a.gds", [(M1, (0, 0, 10, 2)), (M1, (12, 0, 21, 2))])
    paths = network(tmp_path / "p.toml", 1.0,
                    ['{name = "feed", metal = "M1", box = [0.0, 0.0, 1.0, 2.0], share = 1.0}'],
                    ['{name = "end", metal = "M1", box = [20.9, 0.0, 21.0, 2.0]}'],
                    ['name = "strip"\nmetals = ["M1"]\nbox = [0.0, 0.0, 21.0, 2.0]'], metals='["M1"]')
    with pytest.raises(density.DensityError, match="no ground"):
        density.run(gds, paths)


def test_cut_on_no_metal_fails(tmp_path):
    gds = shapes(tmp_path / "a.gds", [(M1, (0, 0, 21, 2)), (M2, (0, 0, 10, 2)), (VIA1, (15.0, 0.9, 15.19, 1.09))])
    paths = network(tmp_path / "p.toml", 1.0,
                    ['{name = "feed", metal = "M1", box = [0.0, 0.0, 1.0, 2.0], share = 1.0}'],
                    ['{name = "end", metal = "M1", box = [20.9, 0.0, 21.0, 2.0]}'],
                    ['name = "strip"\nmetals = ["M1"]\nbox = [0.0, 0.0, 21.0, 2.0]'])
    with pytest.raises(density.DensityError, match="joins no M1 to M2"):
        density.run(gds, paths)
