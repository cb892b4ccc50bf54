import importlib.util
import json
import types

import numpy as np
import pytest

from quoinrx import blocks, lane, measure, model, model_bench, prbs, spice, words


def table_figures(scale=3.5, compression=0.0, bracket=0.12):
    figures = {"dac_lsb_mv": scale, "bracket_worst_mv": bracket, "points_unbracketed": 0.0, "points_unfinished": 0.0,
               "unresolved_decisions": 0.0, "reversed_decisions": 0.0}
    for code in blocks.TABLE_CODES:
        name = f"{'m' if code < 0 else 'p'}{abs(code)}"
        figures[f"threshold_mv_{name}"] = scale * code - compression * code ** 3 / 63 ** 2
        figures[f"bracket_mv_{name}"] = bracket
    return figures


def test_threshold_table_reads_signed_codes_in_volts():
    figures = table_figures(compression=0.5)
    figures["threshold_mv_p41"] = 141.25
    figures["threshold_mv_m41"] = -139.5
    codes, thresholds = blocks.threshold_table(figures)
    assert list(codes) == sorted(blocks.TABLE_CODES)
    assert thresholds[list(codes).index(41)] == pytest.approx(0.14125, rel=1e-9)
    assert thresholds[list(codes).index(-41)] == pytest.approx(-0.1395, rel=1e-9)
    assert thresholds[list(codes).index(-8)] == pytest.approx(-0.028 + 0.5 * 8 ** 3 / 63 ** 2 * 1e-3, rel=1e-9)
    assert thresholds[list(codes).index(0)] == 0.0


def test_threshold_table_takes_a_bracket_at_the_limit():
    codes, _ = blocks.threshold_table(table_figures(bracket=blocks.BRACKET_LIMIT_MV))
    assert len(codes) == len(blocks.TABLE_CODES)


@pytest.mark.parametrize("width", [0.21, 0.4, 0.0, -0.1])
def test_threshold_table_refuses_an_unbracketed_point(width):
    figures = table_figures()
    figures["bracket_mv_m41"] = width
    with pytest.raises(ValueError, match="bracket"):
        blocks.threshold_table(figures)


@pytest.mark.parametrize("name", ["threshold_mv_p41", "bracket_mv_p41", "threshold_mv_m63", "bracket_mv_p0"])
def test_threshold_table_refuses_a_missing_point(name):
    figures = table_figures()
    del figures[name]
    with pytest.raises(ValueError, match="no threshold or no bracket"):
        blocks.threshold_table(figures)


def test_threshold_table_refuses_a_threshold_without_its_bracket():
    figures = table_figures()
    figures["threshold_mv_p9"] = 31.5
    with pytest.raises(ValueError, match="no threshold or no bracket"):
        blocks.threshold_table(figures)


@pytest.mark.parametrize("name, value", [("threshold_mv_p16", float("nan")), ("threshold_mv_m24", "-84.0.1"),
                                         ("bracket_mv_p8", float("inf")), ("threshold_mv_p32", None)])
def test_threshold_table_refuses_a_garbled_value(name, value):
    figures = table_figures()
    figures[name] = value
    with pytest.raises(ValueError, match="not a number"):
        blocks.threshold_table(figures)


def test_threshold_table_refuses_a_falling_table():
    figures = table_figures()
    figures["threshold_mv_p40"], figures["threshold_mv_p41"] = figures["threshold_mv_p41"], figures["threshold_mv_p40"]
    with pytest.raises(ValueError, match="rise"):
        blocks.threshold_table(figures)
    flipped = {name: (-value if name.startswith("threshold") else value) for name, value in table_figures().items()}
    with pytest.raises(ValueError, match="rise"):
        blocks.threshold_table(flipped)


def test_threshold_table_refuses_a_code_printed_twice():
    figures = table_figures()
    figures["threshold_mv_p08"] = figures["threshold_mv_p8"]
    with pytest.raises(ValueError, match="twice"):
        blocks.threshold_table(figures)


def test_threshold_table_reads_a_search_that_reversed_and_confirmed():
    # as at tt, where one reversed decision reopened a bracket and every point was still confirmed
    figures = table_figures()
    figures.update(reversed_decisions=1.0, unresolved_decisions=2.0)
    codes, _ = blocks.threshold_table(figures)
    assert len(codes) == len(blocks.TABLE_CODES)


def test_threshold_table_refuses_a_point_left_unconfirmed_by_reversed_decisions():
    # the last reversal reopened a bracket that narrowed again but was not confirmed before the cycles ran out
    figures = table_figures()
    figures.update(reversed_decisions=3.0, points_unfinished=1.0)
    with pytest.raises(ValueError, match="points_unfinished = 1,"):
        blocks.threshold_table(figures)


def test_threshold_table_refuses_a_point_left_unbracketed_by_unresolved_decisions():
    # the count refuses the table by itself, even with every bracket printed
    figures = table_figures()
    figures.update(unresolved_decisions=6.0, points_unbracketed=1.0, points_unfinished=1.0)
    with pytest.raises(ValueError, match="points_unbracketed = 1,"):
        blocks.threshold_table(figures)


@pytest.mark.parametrize("name", blocks.DECISION_COUNTS)
@pytest.mark.parametrize("value", [None, -1.0, 0.5, float("nan"), "missing"])
def test_threshold_table_refuses_a_missing_or_garbled_count(name, value):
    figures = table_figures()
    if value == "missing":
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ValueError, match=name):
        blocks.threshold_table(figures)


def test_code_bits_magnitude_then_sign():
    assert lane.code_bits(5) == [0, 0, 0, 1, 0, 1, 1]
    assert lane.code_bits(-5) == [0, 0, 0, 1, 0, 1, 0]
    assert lane.code_bits(-63) == [1, 1, 1, 1, 1, 1, 0]


def test_sampling_instants_of_falling_edges():
    time = np.arange(0, 500e-12, 0.5e-12)
    falls = [100e-12, 225e-12, 350e-12]
    track = np.full(time.size, 0.7)
    for fall in falls:
        track[(time > fall) & (time < fall + 62.5e-12)] = 0.0
    track = np.convolve(track, np.ones(10) / 10, mode="same")
    instants = lane.sampling_instants(time, track)
    assert instants == pytest.approx(np.array(falls) + 0.5e-12, abs=1e-12)


def test_crossings_in_both_directions():
    time = np.arange(0, 100e-12, 1e-12)
    value = np.interp(time, [0, 20e-12, 30e-12, 60e-12, 70e-12], [0, 0, 0.7, 0.7, 0])
    instants, rising = lane.crossings(time, value, 0.35)
    assert instants == pytest.approx([25e-12, 65e-12], abs=1e-15)
    assert list(rising) == [True, False]


def replay_table(path, vdd=0.7):
    time = np.arange(0, 1000e-12, 5e-12)

    def step(edges, start=0.0):
        return np.interp(time, *zip(*([(0.0, start)] + edges)))

    high = np.full(time.size, vdd)
    low = np.zeros(time.size)
    vectors = {node: low for node in lane.REPLAY_NODES}
    vectors["rst_n"] = step([(100e-12, 0.0), (105e-12, vdd)])
    vectors["ck1"] = step([(200e-12, 0.0), (205e-12, vdd), (400e-12, vdd), (405e-12, 0.0), (600e-12, 0.0),
                           (605e-12, vdd)])
    vectors["a_q2"] = high
    vectors["a_q0"] = high
    columns = []
    for node in lane.REPLAY_NODES:
        columns += [time, vectors[node]]
    np.savetxt(path, np.column_stack(columns))


def test_replay_puts_each_demux_output_on_its_own_bit(tmp_path):
    if not lane.REPLAY.exists():
        pytest.fail(f"{lane.REPLAY} is not built; run make rtl")
    replay_table(tmp_path / "lane_outputs.txt")
    found = words.read_words(lane.replay_words(tmp_path, 0.7))
    # slot 0 of half a is the late half word's first symbol, msb on a_q2 and its error bit on a_q0
    assert [(word, error) for _, word, error in found] == [(0x00020000, 0x0100), (0x00020002, 0x0101)]
    assert found[0][0] == pytest.approx(202.5e-12, abs=0.1e-12)


def test_replay_refuses_a_missing_or_short_table(tmp_path):
    with pytest.raises(OSError):
        lane.replay_words(tmp_path, 0.7)
    (tmp_path / "lane_outputs.txt").write_text("0 0.7 0 0.7\n")
    with pytest.raises(measure.MeasurementError):
        lane.replay_words(tmp_path, 0.7)


def test_set_parameter_sets_the_peak_and_bias_codes():
    deck = blocks.set_parameter("ctle_compression", "peak_code", 5)
    assert ".param peak_code=5\n" in deck
    assert ".param peak_code=0\n" not in deck
    deck = blocks.set_parameter("slicer_dac", "bias_code", 6)
    assert ".param bias_code=6\n" in deck
    assert ".param bias_code=8\n" not in deck


def test_set_parameter_refuses_a_bench_without_the_line(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "ctle_compression.sp").write_text("title\n.param peak_code = 0\n.end\n")
    monkeypatch.setattr(lane.spice, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="peak_code"):
        blocks.set_parameter("ctle_compression", "peak_code", 3)
    (tmp_path / "benches" / "ctle_compression.sp").write_text("title\n.param peak_code=0\n.param peak_code=1\n.end\n")
    with pytest.raises(ValueError, match="peak_code"):
        blocks.set_parameter("ctle_compression", "peak_code", 3)
    (tmp_path / "benches" / "ctle_compression.sp").unlink()
    with pytest.raises(OSError):
        blocks.set_parameter("ctle_compression", "peak_code", 3)


class Calibration:
    def __init__(self, figures):
        self.figures = figures

    def bench(self, name):
        assert name == "bias_calibration"
        return None, self.figures


def test_bias_code_reads_the_calibration():
    assert blocks.bias_code(Calibration({"bias_code": 6.0, "end_cm_error_mv": 5.1})) == 6


@pytest.mark.parametrize("figures", [{}, {"bias_code": 16.0}, {"bias_code": -1.0}, {"bias_code": 4.5}])
def test_bias_code_refuses_a_missing_or_impossible_code(figures):
    with pytest.raises(lane.spice.SimulationError):
        blocks.bias_code(Calibration(figures))


def test_compression_fails_on_a_bench_that_printed_no_curve():
    class Quiet:
        def simulate(self, deck, name):
            return None, {"output_high": 0.1, "output_low": -0.1}

    with pytest.raises(ValueError, match="no pad or no output"):
        blocks.compression(Quiet(), 1)


FREQUENCY = np.linspace(1e6, 200e9, 4000)
PATTERN = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
FLAT = (1.0, 0.0)
ECHO = (0.9, 0.15)


def transfer(gain, echo=0.0):
    """Flat gain less echo times the same signal 2 UI later."""
    return FREQUENCY, gain * (1 - echo * np.exp(-2j * np.pi * FREQUENCY * 2 * lane.Timing(16).unit_interval))



def test_lane_deck_takes_each_half_its_own_codes():
    codes = {(half, slicer): 0 for half in "ab" for slicer in lane.SLICERS}
    codes[("a", "low")] = -5
    codes[("b", "low")] = 63
    codes[("b", "error")] = 40
    ports = lane_ports(lane.lane_deck(PATTERN[:8], 5, 6, codes, 1e-9, supply=0.7))
    levels = {"vdd": 1, "0": 0}

    def bits(prefix):
        return [levels[ports[f"{prefix}_mag{bit}"]] for bit in range(5, -1, -1)] + [levels[ports[f"{prefix}_sign"]]]

    assert [levels[ports[f"peak{bit}"]] for bit in (2, 1, 0)] == [1, 0, 1]
    assert [levels[ports[f"code{bit}"]] for bit in (3, 2, 1, 0)] == [0, 1, 1, 0]
    assert bits("a_low") == lane.code_bits(-5)
    assert bits("b_low") == lane.code_bits(63)
    assert bits("b_error") == lane.code_bits(40)
    assert bits("a_error") == lane.code_bits(0)
    assert ports["a_q11"] == "a_q11"


def lane_ports(deck):
    """Nodes of the deck's Xrx line with the rx_top ports that they meet, from spice/rx_top.sp."""
    def joined(text, start):
        lines = text.splitlines()
        first = next(index for index, line in enumerate(lines) if line.startswith(start))
        words_list = lines[first].split()
        for line in lines[first + 1:]:
            if not line.startswith("+"):
                break
            words_list += line[1:].split()
        return words_list

    ports = joined((lane.spice.ROOT / "spice" / "rx_top.sp").read_text(), ".subckt rx_top")[2:]
    nodes = joined(deck, "Xrx")[1:-1]
    assert len(nodes) == len(ports)
    return dict(zip(ports, nodes))


def test_lane_deck_ties_chop_low_and_leaves_the_decision_open():
    codes = {(half, slicer): code for half in "ab" for slicer, code in zip(lane.SLICERS, (-30, 2, 29, 44))}
    deck = lane.lane_deck(lane.prbs.prbs7_levels(lane.SYMBOLS), 5, 6, codes, 3e-9, supply=0.7)
    ports = lane_ports(deck)
    assert ports["chop"] == "0"
    assert ports["replica_decision"] == "replica_decision"
    assert deck.count("replica_decision") == 1
    assert [ports[f"code{bit}"] for bit in (3, 2, 1, 0)] == ["0", "vdd", "vdd", "0"]
    assert [ports[f"peak{bit}"] for bit in (2, 1, 0)] == ["vdd", "0", "vdd"]
    assert ports["b_error_sign"] == "vdd" and ports["a_low_sign"] == "0" and ports["a_low_mag4"] == "vdd"
    assert ports["ck1"] == "ck1" and ports["b_q0"] == "b_q0" and ports["vss"] == "0"
    assert ".include $ROOT/spice/replica.sp" in deck


ZERO_CODES = {(half, slicer): 0 for half in "ab" for slicer in lane.SLICERS}


def clock_level(deck, name, instant, vdd=0.7):
    """The bench clock source's voltage at an instant, from its pulse line."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    first, second, delay, rise, fall, width, period = line.split("pulse(")[1].rstrip(")").split()
    first, second = (vdd if value == "{vdd}" else float(value) for value in (first, second))
    delay, rise, fall, width, period = map(float, (delay, rise, fall, width, period))
    if instant < delay:
        return first
    phase = (instant - delay) % period
    if phase < rise:
        return first + (second - first) * phase / rise
    if phase < rise + width:
        return second
    if phase < rise + width + fall:
        return second + (first - second) * (phase - rise - width) / fall
    return first


@pytest.mark.parametrize("rate, period", [(16, 125e-12), (8, 250e-12)])
def test_transient_clock_rests_high_on_both_sides_and_ckp_falls_at_the_chosen_instant(rate, period):
    clock_fall = 1.152e-9
    deck = lane.lane_deck(PATTERN[:8], 5, 6, ZERO_CODES, clock_fall, nodesets=[".nodeset v(vdd)=0.7"], rate=rate)
    assert clock_level(deck, "vck_p", 0.0) == 0.7 and clock_level(deck, "vck_n", 0.0) == 0.7
    assert clock_level(deck, "vck_p", clock_fall) == pytest.approx(0.35)
    assert clock_level(deck, "vck_p", clock_fall + 5e-12) < 0.35 < clock_level(deck, "vck_n", clock_fall + 5e-12)
    # ckn leaves its rest one half period earlier, and both then swap every half period
    assert lane.Timing(rate).clock_period == pytest.approx(period)
    half_period = period / 2
    assert clock_level(deck, "vck_n", clock_fall - half_period) == pytest.approx(0.35)
    assert clock_level(deck, "vck_n", clock_fall - half_period + 10e-12) < 0.1
    for periods in (1, 7):
        later = clock_fall + periods * period
        assert clock_level(deck, "vck_p", later) == pytest.approx(0.35)
        assert clock_level(deck, "vck_p", later - 20e-12) == 0.7 and clock_level(deck, "vck_n", later - 20e-12) == 0.0
    assert "tran 1p" in deck and "dc vdd" not in deck


def test_operating_point_ramps_the_supply_with_the_resting_clock_and_the_reference():
    deck = lane.lane_deck(PATTERN[:8], 5, 6, ZERO_CODES, 1.152e-9, supply=0.665)
    lines = deck.splitlines()
    assert "eck_p ck_source_p 0 vdd 0 1" in lines and "eck_n ck_source_n 0 vdd 0 1" in lines
    assert "giref vdd iref vdd 0 {20u/vdd}" in lines
    assert not any(line.startswith(("vck_", "iref ")) for line in lines)
    sweep = next(line for line in lines if line.startswith("dc vdd"))
    start, stop, step = map(float, sweep.split()[2:])
    assert stop == 0.665 and 0 < start < 0.3 and 0 < step <= 0.005
    assert lines[lines.index(sweep) + 1] == "wrnodev nodes.txt"
    assert "tran 1p" not in deck


def test_operating_point_deck_needs_the_supply():
    with pytest.raises(ValueError, match="supply"):
        lane.lane_deck(PATTERN[:8], 5, 6, ZERO_CODES, 1.152e-9)


TRAINED = {f"code_{half}_{slicer}": code for half, offset in (("a", 0), ("b", 1))
           for slicer, code in zip(lane.SLICERS, (-25 + offset, offset, 23 + offset, 35))}


@pytest.mark.parametrize("rate, period", [(16, 125e-12), (8, 250e-12)])
def test_run_puts_the_trained_codes_and_the_model_phase_on_the_deck(monkeypatch, tmp_path, rate, period):
    walked = types.SimpleNamespace(peak=3, bias=6, phase=186e-12, delay=37.4e-12, kick=0.015, load=115.0, curve=None,
                                   pulse=model.pulse_response(transfer(1.0))[1], trained=TRAINED)
    rates = []
    monkeypatch.setattr(model_bench, "walk", lambda setting, rate: rates.append((setting.folder, rate)) or walked)
    monkeypatch.setattr(blocks.Setting, "from_environment",
                        classmethod(lambda cls, corner: blocks.Setting(corner, ".param vdd=0.665\n", "", tmp_path)))
    decks = []

    def deck(levels, peak, bias, codes, clock_fall, nodesets=None, options=None, supply=None, rate=16):
        decks.append((peak, bias, codes, clock_fall, rate))
        raise spice.SimulationError("the deck is not run here")

    monkeypatch.setattr(lane, "lane_deck", deck)
    with pytest.raises(spice.SimulationError):
        lane.run("ss", rate)
    peak, bias, codes, clock_fall, deck_rate = decks[-1]
    assert (peak, bias, deck_rate) == (3, 6, rate)
    assert rates == [(tmp_path if rate == 16 else tmp_path.with_name(f"{tmp_path.name}_8gbd"), rate)]
    assert codes == {(half, slicer): TRAINED[f"code_{half}_{slicer}"] for half in "ab" for slicer in lane.SLICERS}
    # half a samples at the model's phase, whole clock periods after the symbols start
    sample = clock_fall + 37.4e-12
    periods = (sample - lane.TRANSMIT_DELAY - 186e-12) / period
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert sample - 37.4e-12 >= lane.RESET_RELEASE + 2 * period


GENERATOR = importlib.util.spec_from_file_location("lane_deck_16gbd", spice.ROOT / "tests" / "cases" / "lane_deck_16gbd.py")
golden = importlib.util.module_from_spec(GENERATOR)
GENERATOR.loader.exec_module(golden)
GOLDEN = json.loads(golden.PATH.read_text())


def golden_decks(rate=None):
    options = {} if rate is None else {"rate": rate}
    levels = prbs.prbs7_levels(golden.LEVELS)
    codes = {tuple(name.split("_")): code for name, code in golden.CODES.items()}
    return {"operating_point": lane.lane_deck(levels, golden.PEAK, golden.BIAS, codes, golden.CLOCK_FALL,
                                              supply=golden.SUPPLY, **options),
            "transient": lane.lane_deck(levels, golden.PEAK, golden.BIAS, codes, golden.CLOCK_FALL,
                                        nodesets=golden.NODESETS, **options)}


@pytest.mark.parametrize("rate", [None, 16])
@pytest.mark.parametrize("kind", ["operating_point", "transient"])
def test_lane_deck_at_16_gbd_is_the_deck_before_the_rate_came_in(rate, kind):
    assert golden_decks(rate)[kind] == GOLDEN[kind]


def test_lane_deck_at_8_gbd_differs_from_16_in_its_timing_and_rate_pin_alone():
    decks = golden_decks(8)
    for kind in ("operating_point", "transient"):
        ports = lane_ports(decks[kind])
        assert ports["rate"] == "vdd" and lane_ports(GOLDEN[kind])["rate"] == "0"
        assert decks[kind].splitlines()[0] == GOLDEN[kind].splitlines()[0].replace("16 GBd", "8 GBd")

    # every symbol of the transmitter lasts 125 ps, and the supply is averaged over twice the time
    lines = decks["transient"].splitlines()
    first = lines.index("Vtx_p tx_source_p 0 PWL(")
    corners = [float(line.split()[1]) for line in lines[first + 1:lines.index("+ )", first)]]
    levels = prbs.prbs7_levels(golden.LEVELS)
    changes = np.concatenate([[0], np.flatnonzero(np.diff(levels)) + 1])
    starts = np.array(corners[1::2]) + prbs.EDGE / 2
    assert starts == pytest.approx(lane.TRANSMIT_DELAY + changes * 125e-12, abs=1e-15)
    measure_line = next(line for line in lines if line.startswith("meas tran supply_current"))
    assert "from=6.000000e-09" in measure_line and "to=3.800000e-08" in measure_line
    assert f"tran 1p {lane.TRANSMIT_DELAY + (golden.LEVELS + 2) * 125e-12:.6e} 0 2.0e-12" in lines


@pytest.mark.parametrize("rate, unit_interval, clock_period, bit_rate, pin",
                         [(16, 62.5e-12, 125e-12, 32e9, "0"), (8, 125e-12, 250e-12, 16e9, "vdd")])
def test_timing_of_each_rate(rate, unit_interval, clock_period, bit_rate, pin):
    timing = lane.Timing(rate)
    assert (timing.unit_interval, timing.clock_period, timing.bit_rate, timing.rate_pin) == (
        pytest.approx(unit_interval), pytest.approx(clock_period), pytest.approx(bit_rate), pin)


@pytest.mark.parametrize("rate", [4, 32, "8", None])
def test_timing_refuses_a_rate_the_lane_has_not(rate):
    with pytest.raises(ValueError, match="16 or 8 GBd"):
        lane.Timing(rate)
    with pytest.raises(ValueError, match="16 or 8 GBd"):
        lane.lane_deck(PATTERN[:8], 5, 6, ZERO_CODES, 1.152e-9, supply=0.7, rate=rate)


def test_pad_arrival_at_8_gbd_is_the_flight_time_and_half_its_longer_symbol():
    flight = lane.channel.LENGTH * np.sqrt(lane.channel.PERMITTIVITY) / lane.channel.SPEED_OF_LIGHT
    arrival = lane.pad_arrival(rate=8)
    # the loss delays the longer symbol's peak further than the shorter one's
    assert flight + 62.5e-12 < arrival < flight + 62.5e-12 + 80e-12
    assert arrival > lane.pad_arrival() + 31.25e-12


@pytest.mark.parametrize("argument", [["--rate", "4"], ["--rate", "eight"], ["--corner", "nokit"]])
def test_lane_refuses_a_wrong_rate_or_corner_before_it_runs(monkeypatch, argument):
    monkeypatch.setattr(lane, "run", lambda corner, rate: pytest.fail("the lane ran"))
    monkeypatch.setattr("sys.argv", ["lane", *argument])
    with pytest.raises(SystemExit) as stop:
        lane.main()
    assert stop.value.code == 2
