import re
import shlex
from pathlib import Path

import pytest

from quoinrx import backend, prbs, words

DECK = Path(__file__).parent.parent / "benches" / "backend.sp"
EARLY = 12.7e-12
LATE = 36.6e-12


def test_crossing_follows_the_latch_clock():
    assert backend.crossing(0, EARLY, LATE) == pytest.approx(1295e-12 + 62.5e-12 + LATE)
    assert backend.crossing(63, EARLY, LATE) == pytest.approx(1295e-12 + 64 * 62.5e-12 + LATE)
    assert backend.crossing(64, EARLY, LATE) == pytest.approx(1295e-12 + 65 * 62.5e-12 + EARLY)


def test_output_times_out_of_order_fail():
    for earliest, latest in ((LATE, EARLY), (0.0, LATE), (EARLY, EARLY), (EARLY, 70e-12)):
        with pytest.raises(ValueError):
            backend.crossing(0, earliest, latest)


def value_at(points, instant):
    """Level of a PWL source between its ramps."""
    pairs = points.split()
    level = 0
    for time, value in zip(pairs[::2], pairs[1::2]):
        if words.seconds(time) <= instant:
            level = 0 if value == "0" else 1
    return level


def test_sources_carry_the_sent_symbols_between_their_changes():
    lines = backend.sources(EARLY, LATE)
    points = {line.split()[0][1:]: re.search(r"pwl\((.*)\)", line).group(1) for line in lines if line.startswith("v")}
    assert len(points) == 8
    codes, errors = backend.sent_codes(), backend.sent_errors()
    for symbol in range(backend.SYMBOLS):
        half = "b" if symbol % 2 else "a"
        # mid-way between this decision's latest change and the next decision's earliest
        instant = backend.crossing(symbol, EARLY, LATE) + 62.5e-12
        low, mid, high, flag = (value_at(points[f"{slicer}_{half}"], instant) for slicer in backend.SLICERS)
        assert 2 * mid + (low ^ high) == codes[symbol], symbol
        assert flag == errors[symbol], symbol


def test_sources_change_at_the_late_time_then_the_early_one():
    line = next(line for line in backend.sources(EARLY, LATE) if line.startswith("vt_mid_a "))
    ramps = [words.seconds(time) for time in re.search(r"pwl\((.*)\)", line).group(1).split()[2::2]]
    middles = [(start + end) / 2 for start, end in zip(ramps[::2], ramps[1::2])]
    offsets = {round((middle - 1295e-12) % 125e-12 * 1e12, 3) for middle in middles}
    assert offsets == {62.5 + 12.7, 62.5 + 36.6}
    assert all(abs(end - start - 15e-12) < 1e-18 for start, end in zip(ramps[::2], ramps[1::2]))


def test_deck_holds_the_generated_sources_and_sequences():
    text = DECK.read_text()
    command = re.search(r"python3 -m quoinrx\.backend (.*)", text).group(1)
    arguments = shlex.split(command)
    earliest = words.seconds(arguments[arguments.index("--earliest") + 1])
    latest = words.seconds(arguments[arguments.index("--latest") + 1])
    in_deck = [line for line in text.splitlines() if re.match(r"[vr](t_low|t_mid|t_high|flag)_[ab] ", line)]
    assert in_deck == backend.sources(earliest, latest)
    sent = re.search(r"--sent (\d+)", text).group(1)
    flags = re.search(r"--errors (\d+)", text).group(1)
    assert sent == "".join(map(str, backend.sent_codes()))
    assert flags == "".join(map(str, backend.sent_errors()))
    assert [prbs.GRAY_LEVEL[(code >> 1, code & 1)] for code in backend.sent_codes()] == list(prbs.prbs7_levels(128))


def test_main_prints_sixteen_lines(capsys):
    assert backend.main(["--earliest", "12.7p", "--latest", "36.6p"]) == 0
    assert len(capsys.readouterr().out.strip().splitlines()) == 16


def test_main_refuses_garbled_times(capsys):
    assert backend.main(["--earliest", "soon", "--latest", "36.6p"]) == 1
    assert backend.main(["--earliest", "36.6p", "--latest", "12.7p"]) == 1
    assert capsys.readouterr().out == ""
    with pytest.raises(SystemExit):
        backend.main(["--earliest", "12.7p"])
