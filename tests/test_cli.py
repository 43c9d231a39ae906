"""Make target argument tests."""

import pytest

from nisla import cli


@pytest.mark.parametrize("text, value", [("-10dBm", -10.0), ("-10.5dBm", -10.5), ("0dBm", 0.0),
                                         ("5dBm", 5.0)])
def test_tone_forms(text, value):
    assert cli.parse_tone(text) == value


@pytest.mark.parametrize("text", ["-10", "-10 dBm", "-10dbm", "dBm", "-10dBmW", "--10dBm",
                                  "-10.dBm", "1e1dBm", "-10mW", ""])
def test_tone_rejects(text):
    with pytest.raises(ValueError, match="such as -10dBm, -10.5dBm or 0dBm"):
        cli.parse_tone(text)


@pytest.mark.parametrize("name", ["tt", "slow", "slow_hot", "fast"])
def test_corners(name):
    assert cli.check_corner(name) == name


@pytest.mark.parametrize("name", ["typ", "TT", "ss", "fast_cold", ""])
def test_corner_rejects(name):
    with pytest.raises(ValueError, match="tt, slow, slow_hot, fast"):
        cli.check_corner(name)


def test_main(capsys):
    assert cli.main(["tone", "-10dBm"]) == 0
    assert capsys.readouterr().out == "-10\n"
    assert cli.main(["corner", "slow_hot"]) == 0
    assert capsys.readouterr().out == "slow_hot\n"
    assert cli.main(["tone", "-10"]) == 2
    assert "such as -10dBm" in capsys.readouterr().err
    assert cli.main(["corner", "typical"]) == 2
    assert cli.main(["tone"]) == 2
