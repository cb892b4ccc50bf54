import numpy as np
import pytest

from quoinrx import latency_bench as bench
from quoinrx import measure, prbs

VDD = 0.7
UI = bench.UNIT_INTERVAL
DELAY = 20e-12
DATA_SYMBOL = 20
PAD_DELAY = 180e-12
CTLE_DELAY = 190e-12
OFFSET = -9
FIRST_EDGE = 1500e-12
GROUPS = 8
# the last early group's outputs change later than the others, by this much
LATE_CHANGE = 4e-12


def gaussian(time, centre, width=30e-12, height=0.3, base=-0.2):
    return base + height * np.exp(-((time - centre) / width) ** 2)


def marker_start():
    return DELAY + (DATA_SYMBOL - bench.MARKER_LEAD) * UI


def arrival(index):
    return marker_start() + PAD_DELAY + (2 * index + bench.MARKER_LEAD) * UI


def ramp(time, edges, start, vdd=VDD, edge=10e-12):
    """A logic level from start, changing to each (instant, bit) with its mid-supply crossing at the instant."""
    level = np.full(time.size, start * vdd)
    for instant, bit in edges:
        target = bit * vdd
        fraction = np.clip((time - instant) / edge + 0.5, 0, 1)
        level = np.where(time >= instant - edge / 2, level + (target - level) * fraction, level)
    return level


def synthetic_table(path, late_group=6, offset=OFFSET, flip=None):
    """A main run whose ck1 falls at even groups, each group's outputs changing 250 ps before its ck1
    edge, and whose pulses peak PAD_DELAY and CTLE_DELAY after the marker's start."""
    time = np.arange(0, FIRST_EDGE + GROUPS * 500e-12, 1e-12)
    pad = gaussian(time, marker_start() + PAD_DELAY)
    ctle = gaussian(time, marker_start() + CTLE_DELAY)
    peak = marker_start() + CTLE_DELAY + bench.MARKER_LEAD * UI
    falls = peak + 3e-12 + bench.CLOCK_PERIOD * np.arange(-8, 40)
    track = ramp(time, sorted([(fall, 0) for fall in falls] + [(fall + bench.CLOCK_PERIOD / 2, 1) for fall in falls]), 1)
    edges = FIRST_EDGE + 500e-12 * np.arange(GROUPS)
    clock = ramp(time, [(edge, group % 2) for group, edge in enumerate(edges)], 1)
    outputs = {name: [] for name in bench.OUTPUTS}
    for group, edge in enumerate(edges):
        change = edge - 250e-12 + (LATE_CHANGE if group == late_group else 0.0)
        for slot in range(bench.SLOTS):
            index = bench.SLOTS * group + slot + offset
            bit = bench.expected(index, 1000) if group > 0 else 1
            names = [f"q{bench.SLOT_BITS * slot + position}" for position in (2, 1, 0)]
            for name, value in zip(names, (bit, 0, bit)):
                if flip == (group, name):
                    value = 1 - value
                outputs[name].append((change, value))
    vectors = [pad, ctle, track, clock] + [ramp(time, outputs[name], 0) for name in bench.OUTPUTS]
    np.savetxt(path / "latency.txt", np.column_stack([column for vector in vectors for column in (time, vector)]))
    return edges


@pytest.mark.parametrize("late_group", [4, 6])
def test_analyse_takes_the_latest_early_group_against_its_first_symbol(tmp_path, late_group):
    edges = synthetic_table(tmp_path, late_group)
    figures = bench.analyse(tmp_path, VDD, DELAY, DATA_SYMBOL)

    # early groups 4 and 6 hold data symbols 7 and 15 in slot 0, and both change slot 0
    change = edges[late_group] - 250e-12 + LATE_CHANGE
    transistor = change - arrival(bench.SLOTS * late_group + OFFSET)
    assert figures["words_measured"] == 2
    assert figures["pad_to_demux_ns"] == pytest.approx(transistor * 1e9, abs=0.5e-3)
    assert figures["latency_ns"] == pytest.approx((transistor + 0.75e-9) * 1e9, abs=0.5e-3)
    assert figures["demux_to_word_clock_ns"] == pytest.approx(0.75 - LATE_CHANGE * 1e9, abs=0.5e-3)
    assert figures["pad_to_word_clock_ns"] == pytest.approx((edges[late_group + 1] - arrival(bench.SLOTS * late_group
                                                                                          + OFFSET)) * 1e9, abs=0.5e-3)
    assert figures["pad_arrival_ps"] == pytest.approx(PAD_DELAY * 1e12, abs=0.2)
    assert figures["sampling_after_ctle_peak_ps"] == pytest.approx(3.0, abs=0.3)


def test_analyse_refuses_a_wrong_decision(tmp_path):
    synthetic_table(tmp_path, flip=(5, "q5"))
    with pytest.raises(measure.MeasurementError, match="offsets"):
        bench.analyse(tmp_path, VDD, DELAY, DATA_SYMBOL)


def test_analyse_refuses_an_lsb_that_is_not_low(tmp_path):
    synthetic_table(tmp_path, flip=(3, "q10"))
    with pytest.raises(measure.MeasurementError, match="offsets"):
        bench.analyse(tmp_path, VDD, DELAY, DATA_SYMBOL)


def test_analyse_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(OSError):
        bench.analyse(tmp_path, VDD, DELAY, DATA_SYMBOL)
    (tmp_path / "latency.txt").write_text("0 0.1 0 0.2\n1e-12 nan x\n")
    with pytest.raises(measure.MeasurementError):
        bench.analyse(tmp_path, VDD, DELAY, DATA_SYMBOL)


def test_analyse_refuses_a_table_short_of_vectors(tmp_path):
    time = np.arange(0, 500e-12, 1e-12)
    np.savetxt(tmp_path / "latency.txt", np.column_stack([time, time] * 4))
    with pytest.raises(measure.MeasurementError, match="16 vectors"):
        bench.analyse(tmp_path, VDD, DELAY, DATA_SYMBOL)


def test_align_finds_the_one_offset():
    bits = []
    for group in range(8):
        row = []
        for slot in range(bench.SLOTS - 1, -1, -1):
            bit = bench.expected(bench.SLOTS * group + slot - 6, 1000)
            row += [bit, 0, bit]
        bits.append(row)
    assert bench.align(np.array(bits), 1000) == -6


def test_slot_zero_is_q2_q1_q0():
    bits = np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1])
    assert bench.slot_bits(bits, 0) == (1, 0, 1)
    assert bench.slot_bits(bits, 3) == (0, 0, 0)


def test_peak_time_between_uneven_points():
    time = np.sort(np.concatenate([np.arange(0, 400e-12, 2e-12), [123.1e-12, 125.7e-12]]))
    value = gaussian(time, 124.3e-12)
    assert bench.peak_time(time, value, 0, 300e-12) == pytest.approx(124.3e-12, abs=0.05e-12)


def test_peak_time_refuses_a_window_without_a_peak():
    time = np.arange(0, 400e-12, 1e-12)
    value = gaussian(time, 350e-12)
    with pytest.raises(measure.MeasurementError, match="end"):
        bench.peak_time(time, value, 0, 300e-12)
    with pytest.raises(measure.MeasurementError, match="points"):
        bench.peak_time(time, value, 10e-12, 10.5e-12)


def test_placement_puts_the_first_data_symbol_on_a_track_fall():
    time = np.arange(0, bench.PROBE_STOP, 1e-12)
    start = prbs.EDGE + bench.PROBE_MARKER * UI
    pad = gaussian(time, start + PAD_DELAY)
    ctle = gaussian(time, start + CTLE_DELAY)
    falls = 136.8e-12 + bench.CLOCK_PERIOD * np.arange(5)
    track = ramp(time, sorted([(fall, 0) for fall in falls] + [(fall + 62.5e-12, 1) for fall in falls]), 1)
    delay, symbol = bench.placement(time, pad, ctle, track, start)
    peak = delay + symbol * UI + CTLE_DELAY
    assert prbs.EDGE <= delay < prbs.EDGE + UI
    assert peak >= bench.SAMPLE_START
    assert (peak - 136.8e-12) / bench.CLOCK_PERIOD == pytest.approx(round((peak - 136.8e-12) / bench.CLOCK_PERIOD),
                                                                    abs=0.01)
    assert peak < bench.SAMPLE_START + bench.CLOCK_PERIOD


def test_pattern_marks_a_half_b_symbol_and_doubles_the_data():
    levels = bench.pattern(20, groups=3)
    assert len(levels) == 20 + 2 * bench.SLOTS * 3
    assert list(levels[:20]) == [-3] * 13 + [3] + [-3] * 6
    data = levels[20:]
    assert list(data[0::2]) == list(data[1::2])
    assert list(data[0::2]) == [3, 3, -3, 3, -3, -3, 3, -3, 3, 3, -3, 3]


def test_data_changes_every_slot_at_every_group_and_never_rests_four_symbols():
    bits = [bench.data_bit(index) for index in range(64)]
    assert all(bits[index] != bits[index + bench.SLOTS] for index in range(60))
    assert all(any(bits[index:index + bench.SLOTS]) for index in range(61))


def test_pattern_refuses_a_marker_before_the_start_or_on_half_a(monkeypatch):
    with pytest.raises(ValueError, match="marker"):
        bench.pattern(5)
    monkeypatch.setattr(bench, "MARKER_LEAD", 6)
    with pytest.raises(ValueError, match="marker"):
        bench.pattern(20)


def test_operating_point_deck_ramps_the_supply_at_rest_with_the_bias_code_tied():
    deck = bench.latency_deck(bench.pattern(20), DELAY, 6, None, None, supply=0.665)
    lines = deck.splitlines()
    assert "eck_p ck_source_p 0 vdd 0 1" in lines and "giref vdd iref vdd 0 {20u/vdd}" in lines
    assert [line for line in lines if line.startswith("rbias")] == [
        "rbias3 bias3 0 1k", "rbias2 bias2 vdd 1k", "rbias1 bias1 vdd 1k", "rbias0 bias0 0 1k"]
    assert any(line.startswith("dc vdd") and line.split()[3] == "0.6650" for line in lines)
    assert "tran 1p" not in deck and "Xhalf_a ctle_p" in deck and "rx_top" not in deck


def test_transient_deck_writes_every_vector_and_starts_the_far_end_at_its_first_level():
    deck = bench.latency_deck(bench.pattern(20), DELAY, 6, 3.2e-9, bench.VECTORS, nodesets=[".nodeset v(vdd)=0.7"])
    lines = deck.splitlines()
    assert "tran 1p 3.200000e-09 0 2.0e-12" in lines
    assert "wrdata latency.txt " + " ".join(bench.VECTORS) in lines
    assert ".nodeset v(vdd)=0.7" in lines
    clock = next(line for line in lines if line.startswith("vck_p "))
    assert float(clock.split()[5]) == pytest.approx(bench.CLOCK_FALL - prbs.EDGE / 2)
    first = lines.index("Vtx_p tx_source_p 0 PWL(")
    values = [float(line.split()[2]) for line in lines[first + 1:first + 4]]
    assert values[0] == values[1] == values[2] < prbs.COMMON_MODE


def test_operating_point_deck_needs_the_supply():
    with pytest.raises(ValueError, match="supply"):
        bench.latency_deck(bench.pattern(20), DELAY, 6, None, None)


def test_run_puts_the_bias_code_and_the_probe_placement_on_the_main_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.blocks, "replica_sweep", lambda setting: [1.0, -1.0])
    monkeypatch.setattr(bench.training, "bias_search", lambda corner, errors, folder: 9)
    monkeypatch.setattr(bench.lane, "operating_point", lambda setting, deck: [".nodeset v(vdd)=0.665"])
    monkeypatch.setattr(bench, "probe", lambda setting, bias, nodesets: (DELAY, DATA_SYMBOL))
    monkeypatch.setattr(bench, "setting_for", lambda corner: bench.blocks.Setting(corner, ".param vdd=0.665\n", "",
                                                                                   tmp_path))
    decks = []

    def simulate(self, deck, name):
        decks.append((name, deck))
        return tmp_path, {}

    monkeypatch.setattr(bench.blocks.Setting, "simulate", simulate)
    monkeypatch.setattr(bench, "analyse", lambda folder, vdd, delay, symbol: {"placed": (vdd, delay, symbol)})
    figures = bench.run("ss")
    assert figures == {"placed": (0.665, DELAY, DATA_SYMBOL), "bias_code": 9}
    (name, deck), = decks
    assert name == "latency" and "rbias3 bias3 vdd 1k" in deck and "rbias0 bias0 vdd 1k" in deck
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(DELAY + DATA_SYMBOL * UI + (bench.LAST_WORDS + 1.5) * bench.WORD_PERIOD, rel=1e-6)
    # the marker's rising edge sits MARKER_LEAD symbols before the data on the probe's grid
    lines = deck.splitlines()
    first = lines.index("Vtx_p tx_source_p 0 PWL(")
    times = [float(line.split()[1]) for line in lines[first + 1:first + 5]]
    assert times[3] == pytest.approx(DELAY + (DATA_SYMBOL - bench.MARKER_LEAD) * UI - prbs.EDGE / 2)
