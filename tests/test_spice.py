import pytest

from boma import spice

SOURCE = "V1 a 0 1\nR1 a 0 1k\n"


def test_printed_figures_are_returned(tmp_path):
    found = spice.run(SOURCE + ".control\nop\nlet ia_ma = -i(v1)*1e3\nprint ia_ma\n.endc\n", tmp_path, "good")
    assert found["ia_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("line, name", [
    ("meas tran tcross_i2 when error_i2=1 cross=last failed!", "tcross_i2"),
    (".meas tran tdot when v(a)=2 rise=1 failed!", "tdot"),
    ("tcross = failed", "tcross"),
])
def test_a_failed_measure_alone_raises(tmp_path, line, name):
    deck = SOURCE + f".control\nop\necho \"{line}\"\n.endc\n"
    with pytest.raises(spice.SpiceError, match=rf"measure {name} failed; see .*failed\.log"):
        spice.run(deck, tmp_path, "failed")


def test_an_error_line_raises(tmp_path):
    deck = SOURCE + ".control\nop\necho \"error: no DC solution at the common-mode point\"\n.endc\n"
    with pytest.raises(spice.SpiceError, match="no DC solution"):
        spice.run(deck, tmp_path, "error")


def test_a_figure_that_is_not_a_number_raises(tmp_path):
    deck = SOURCE + ".control\nop\necho \"gain_db = nan\"\n.endc\n"
    with pytest.raises(spice.SpiceError, match="gain_db is not a number"):
        spice.run(deck, tmp_path, "nan")
