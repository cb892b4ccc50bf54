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


def test_figures_refuse_a_name_printed_twice():
    log = "gain = 2.0\nnote = 1\ngain = 3.0\n"
    with pytest.raises(spice.SimulationError, match="gain"):
        spice.figures(log)
    with pytest.raises(spice.SimulationError, match="gain"):
        spice.figures(log, repeats=("note",))


def test_figures_leave_out_a_repeat_that_the_caller_names():
    assert spice.figures("gain = 2.0\nnote = 1\ngain = 3.0\n", repeats=("gain",)) == {"note": 1.0}
    assert spice.figures("gain = 2.0\nnote = 1\n", repeats=("gain",)) == {"gain": 2.0, "note": 1.0}


LOOP = """loop
v1 top 0 1
r1 top middle 1k
r2 middle 0 3k
.control
foreach scale 1 2
  alter v1 dc = $scale
  tran 1n 10n
  meas tran level find v(middle) at=5n
  meas tran level_$scale find v(middle) at=5n
  if $scale = 2
    meas tran last find v(middle) at=5n
  end
end
let total = 2*level_2
print total
.endc
.end
"""


def test_loop_measures_are_the_repeats_of_a_deck():
    assert spice.loop_measures(LOOP) == {"level", "last"}
    # a measure that the deck also prints stays a figure, and its repeat raises
    assert spice.loop_measures(LOOP.replace("print total", "print level")) == {"last"}


def test_a_deck_with_a_measure_in_a_loop_reads(tmp_path):
    log = spice.run(LOOP, tmp_path, "loop")
    found = spice.figures(log, spice.loop_measures(LOOP))
    assert "level" not in found
    assert found["level_2"] == pytest.approx(1.5)
    assert found["last"] == pytest.approx(1.5)
    assert found["total"] == pytest.approx(3.0)
    with pytest.raises(spice.SimulationError, match="level"):
        spice.figures(log)


def test_a_measure_printed_again_raises(tmp_path):
    deck = DIVIDER.replace("op\nlet middle = v(middle)\n", "tran 1n 10n\nmeas tran middle find v(middle) at=5n\nlet middle = 1000*middle\n")
    with pytest.raises(spice.SimulationError, match="middle"):
        spice.figures(spice.run(deck, tmp_path, "twice"), spice.loop_measures(deck))


@pytest.mark.parametrize("bench", sorted(path.name for path in (spice.ROOT / "benches").glob("*.sp")))
def test_every_bench_prints_each_figure_once(bench):
    deck = (spice.ROOT / "benches" / bench).read_text()
    repeats = spice.loop_measures(deck)
    blocks, names = [], []
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in spice.OPENERS:
            blocks.append(keyword)
        elif keyword == "end" and blocks:
            blocks.pop()
        elif keyword in ("meas", ".meas", ".measure") and len(words) > 2:
            names.append(words[2])
        elif keyword == "print":
            names += words[1:]
        elif keyword == "echo":
            names += spice.ECHOED.findall(line)
    names = [name for name in names if "$" not in name and name not in repeats]
    assert sorted({name for name in names if names.count(name) > 1}) == []
