import pytest

from quoinrx import spice

DIVIDER = """divider
v1 top 0 1
r1 top middle 1k
r2 middle 0 3k
.control
op
let middle = v(middle)
print middle
.endc
.end
"""


def test_run_reads_figures(tmp_path):
    log = spice.run(DIVIDER, tmp_path, "divider")
    assert spice.figures(log)["middle"] == pytest.approx(0.75)


def test_run_fails_on_a_missing_subcircuit(tmp_path):
    deck = DIVIDER.replace("r2 middle 0 3k", "x1 middle 0 nokit_cell")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "missing")


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = DIVIDER.replace("op\n", "tran 1n 10n\nmeas tran never when v(middle)=5 rise=1\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "measure")


def test_warning_of_a_convergence_aid_is_not_an_error():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nv(middle) = 7.5e-01\n"
    assert spice.ERRORS.search(log) is None
    assert spice.ERRORS.search(log + "Error: measure never failed!\n") is not None


def test_net_names_are_not_errors():
    assert spice.ERRORS.search("xrx.xhalf_a.error_bit             0.699998\nerror15 0\n") is None
    assert spice.ERRORS.search("doAnalyses: TRAN:  Timestep too small\n") is not None


def test_header_of_each_corner():
    text = spice.header("ss")
    assert "7nm_SS.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param res_scale=1.15" in text
    with pytest.raises(KeyError):
        spice.header("nokit")


def test_compose_places_header_and_cells_after_the_title():
    text = spice.compose("title line\n.include $ROOT/spice/slicer.sp\n", "* header\n", "* cells\n")
    lines = text.splitlines()
    assert lines[0] == "title line" and lines[1] == "* header"
    assert f".include {spice.ROOT}/spice/slicer.sp" in lines
