import importlib.util
from pathlib import Path

import numpy as np
import pytest

from quoinrx import channel, lane, measure, spice

CASES = Path(__file__).parent / "cases"
GENERATOR = importlib.util.spec_from_file_location("synthetic_lane", CASES / "synthetic_lane.py")
synthetic = importlib.util.module_from_spec(GENERATOR)
GENERATOR.loader.exec_module(synthetic)

# the synthetic lane's figures, worked out by hand from its waveforms
KNOWN = {
    # track falls 0.4 ps either side of 192 ps, half a late and half b early
    "sampling_phase_ps": (192.0, 1e-6),
    "symbols": (256, 0),
    "symbol_errors": (0, 0),
    # the first word holds fill, the second starts with symbol 30
    "lag_symbols": (14, 0),
    # each strobe 2.4 ns after its first symbol's pulse peaks at the pads
    "latency_ns": (2.4, 1e-6),
    # steps of 40 mV, v - 6.25 v^3 + 0.25 v^2 and 2 mV from the symbol 2 UI back:
    # 80 - 10.4 - 3.2 - 12 = 54.4 (lower), 80 - 0.8 - 12 = 67.2 (middle), 80 - 10.4 + 3.2 - 12 = 60.8 (upper)
    "eye_ctle_mv": (54.4, 1e-6),
    # steps of 40 mV less 6 times the -1 mV cursor 2 UI back
    "model_eye_ctle_mv": (74.0, 1e-6),
    "model_error_pct": ((74.0 - 54.4) / 54.4 * 100, 1e-6),
    # crossfades of 37.5 ps open at an own share of 3/4, so 25 + 2 * 9.375 ps of 62.5; the compression bends
    # the height between scan points, and 1e-3 UI is 0.06 ps
    "eye_width_ctle_ui": (0.7, 1e-3),
    # crossfades of 25 ps, 37.5 + 2 * 6.25 ps
    "model_eye_width_ctle_ui": (0.8, 1e-6),
    # the compression leaks a few microvolts into the regression
    "cursor_2ui_back_mv": (2.0, 0.02),
    "cursor_2ui_back_early_mv": (5.0, 0.02),
    "model_cursor_2ui_back_mv": (-1.0, 1e-6),
    "model_cursor_2ui_back_early_mv": (-0.5, 1e-6),
    # 20 mA from 0.7 V at 32 Gb/s
    "energy_pj_per_bit": (0.4375, 1e-9),
    # every eye opens at an own share of 3/4 either side of the crossfades' middle, 190 ps, where neither
    # the cursor 2 UI back nor the compression reaches, and the model's 4 ps later
    **{f"eye_centre_{name}_ctle_ui": (190 / 62.5, 1e-4) for name in lane.EYES},
    **{f"model_eye_centre_{name}_ctle_ui": (194 / 62.5, 1e-6) for name in lane.EYES},
    "eye_centre_error_ui": (4 / 62.5, 1e-4),
}


@pytest.fixture(scope="module", params=[0.25, -0.25], ids=["lower_smallest", "upper_smallest"])
def clean(request, tmp_path_factory):
    arguments = synthetic.write(tmp_path_factory.mktemp("lane"), square=request.param)
    return arguments, lane.analyse(**arguments)


@pytest.mark.parametrize("name", KNOWN)
def test_known_figure(clean, name):
    value, tolerance = KNOWN[name]
    assert clean[1][name] == pytest.approx(value, abs=tolerance)


def test_no_other_figure(clean):
    assert sorted(clean[1]) == sorted(KNOWN)


def test_generated_files_say_so(clean):
    folder = clean[0]["folder"]
    assert "generated" in (folder / "lane_analog.txt").read_text().split("\n")[0]
    assert "generated" in (folder / "words.vcd").read_text().split("\n")[0]


def test_printed_names_that_signoff_reads(clean, capsys):
    lane.print_figures(clean[1])
    printed = spice.figures(capsys.readouterr().out)
    for name in ("symbols", "symbol_errors", "eye_ctle_mv", "energy_pj_per_bit", "model_error_pct", "lag_symbols",
                 "latency_ns", "eye_width_ctle_ui", "model_eye_width_ctle_ui", "cursor_2ui_back_mv"):
        assert printed[name] == pytest.approx(clean[1][name], abs=1e-2), name


def test_errors_are_counted_and_give_no_latency(tmp_path):
    # stream positions 30 and 200 carry sent symbols 44 and 214, both compared
    figures = lane.analyse(**synthetic.write(tmp_path, wrong=(30, 200)))
    assert figures["symbol_errors"] == 2
    assert figures["lag_symbols"] == 14
    assert "latency_ns" not in figures


def test_errors_outside_the_compare_are_not_counted(tmp_path):
    # stream position 20 carries symbol 34, sent before the compared ones
    figures = lane.analyse(**synthetic.write(tmp_path, wrong=(20,)))
    assert figures["symbol_errors"] == 0
    assert figures["latency_ns"] == pytest.approx(2.4, abs=1e-6)


def test_missing_or_garbled_output_fails(tmp_path):
    arguments = synthetic.write(tmp_path)
    table = tmp_path / "lane_analog.txt"
    good = table.read_text()
    table.write_text("\n".join(line.rsplit(" ", 2)[0] for line in good.split("\n")))
    with pytest.raises(measure.MeasurementError):
        lane.analyse(**arguments)
    lines = good.split("\n")
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    table.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        lane.analyse(**arguments)
    table.write_text(good.replace("\n2.000000000e-12 ", "\n2.500000000e-12 ", 1))
    with pytest.raises(measure.MeasurementError):
        lane.analyse(**arguments)
    table.unlink()
    with pytest.raises(OSError):
        lane.analyse(**arguments)


def test_missing_words_fail(tmp_path):
    arguments = synthetic.write(tmp_path)
    (tmp_path / "words.vcd").unlink()
    with pytest.raises(OSError):
        lane.analyse(**arguments)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    arguments = synthetic.write(tmp_path)
    arguments["supply_current"] = -arguments["supply_current"]
    with pytest.raises(measure.MeasurementError):
        lane.analyse(**arguments)


def test_pad_arrival_is_the_flight_time_and_half_a_symbol():
    flight = channel.LENGTH * np.sqrt(channel.PERMITTIVITY) / channel.SPEED_OF_LIGHT
    arrival = lane.pad_arrival()
    # the pad capacitance and the loss delay the peak a little more
    assert flight + lane.Timing(16).unit_interval / 2 < arrival < flight + lane.Timing(16).unit_interval / 2 + 40e-12


def test_lag_at_the_edge_of_the_window(tmp_path):
    # the compared symbols start 63 stream positions after the first word
    figures = lane.analyse(**synthetic.write(tmp_path, lag=-23))
    assert (figures["lag_symbols"], figures["symbols"], figures["symbol_errors"]) == (-23, 256, 0)
    assert figures["latency_ns"] == pytest.approx(2.4, abs=1e-6)


def test_lag_beyond_the_window_fails(tmp_path):
    # 64 positions is read as a lag of 63 a pattern off, which compares the fill and puts each word 7.9 ns
    # before its symbols
    with pytest.raises(measure.MeasurementError):
        lane.analyse(**synthetic.write(tmp_path, lag=-24))


def test_lag_a_pattern_off_gives_no_latency(tmp_path):
    # a fill that continues the pattern backwards lets a lag of -64 pass as 63 with no error
    levels = synthetic.write(tmp_path)["levels"]
    arguments = synthetic.write(tmp_path, lag=-24, fill=lambda symbol: levels[symbol + 127])
    with pytest.raises(measure.MeasurementError, match="pattern off"):
        lane.analyse(**arguments)


def test_model_eye_is_the_smallest_of_three_unequal_ones(tmp_path):
    arguments = synthetic.write(tmp_path)
    time = np.arange(arguments["pulse"].size) * synthetic.STEP
    # cursors over six symbols, whose worst patterns PRBS7 does not all hold, make the model's eyes unequal
    where = [192e-12 + k * lane.Timing(16).unit_interval for k in range(-2, 5)]
    pulse = np.interp(time, where, [0.0, 0.07, 0.6, 0.1, -0.05, 0.08, 0.0], left=0, right=0)
    arguments["pulse"] = pulse
    figures = lane.analyse(**arguments)

    # the pattern's samples from a time-domain superposition over three periods
    pattern = arguments["levels"][:127]
    train = np.zeros(time.size + 3 * 127 * 125)
    for n, level in enumerate(np.tile(pattern, 3)):
        train[n * 125:n * 125 + time.size] += level * pulse
    samples = train[127 * 125 + np.arange(127) * 125 + 384] * 0.4 / 6
    clouds = [samples[pattern == level] for level in (-3, -1, 1, 3)]
    heights = [upper.min() - lower.max() for lower, upper in zip(clouds[:-1], clouds[1:])]
    assert max(heights) - min(heights) > 1e-3
    assert figures["model_eye_ctle_mv"] == pytest.approx(min(heights) * 1e3, abs=1e-6)
    assert figures["model_error_pct"] == pytest.approx(abs(min(heights) * 1e3 - 54.4) / 54.4 * 100, abs=1e-4)


def test_model_eye_passes_through_the_compression_curve(tmp_path):
    arguments = synthetic.write(tmp_path)
    # unit slope to 100 mV, half slope beyond. The +3 cloud's lowest sample, 117 mV with the -1 mV cursor
    # 2 UI back, reads 108.5 mV, the +1 cloud's highest 43 mV stays, and the middle eye stays at 74 mV
    figures = lane.analyse(**arguments, curve=(np.array([0, 0.1, 0.2]), np.array([0, 0.1, 0.15])))
    assert figures["model_eye_ctle_mv"] == pytest.approx(65.5, abs=1e-6)
    assert figures["model_error_pct"] == pytest.approx((65.5 - 54.4) / 54.4 * 100, abs=1e-6)
    # the eye closes below the bend, so its width stays
    assert figures["model_eye_width_ctle_ui"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("word", [2, 17], ids=["first_compared_word", "last_compared_word"])
def test_latency_is_the_latest_word(tmp_path, word):
    # words 2 to 17 start with compared symbols, one of them strobed 0.3 ns late and word 9 0.2 ns early
    figures = lane.analyse(**synthetic.write(tmp_path, strobe_shifts={word: 0.3e-9, 9: -0.2e-9}))
    assert figures["latency_ns"] == pytest.approx(2.7, abs=1e-6)


def test_latency_of_an_early_word_alone_stays(tmp_path):
    figures = lane.analyse(**synthetic.write(tmp_path, strobe_shifts={9: -0.2e-9}))
    assert figures["latency_ns"] == pytest.approx(2.4, abs=1e-6)


KICKBACK = 0.05


@pytest.fixture(scope="module")
def kicked(tmp_path_factory):
    arguments = synthetic.write(tmp_path_factory.mktemp("kicked"))
    return lane.analyse(**arguments, kick=KICKBACK)


@pytest.mark.parametrize("name, value", [
    # the 40 mV main cursor returned 2 UI later at 5% turns the -1 mV cursor 2 UI back into +1 mV and adds
    # -0.05 mV 4 UI back, and PRBS7 holds every pattern of the three: 80 - 6 * (1 + 0.05)
    ("model_eye_ctle_mv", 73.7),
    ("model_error_pct", (73.7 - 54.4) / 54.4 * 100),
    ("model_cursor_2ui_back_mv", 1.0),
    # -0.5 mV of the pulse 9 ps early, and the main cursor is still on its flat top there
    ("model_cursor_2ui_back_early_mv", 1.5),
    ("eye_ctle_mv", 54.4),
    ("cursor_2ui_back_mv", 2.0),
])
def test_kickback_enters_the_model_alone(kicked, name, value):
    tolerance = 0.02 if name == "cursor_2ui_back_mv" else 1e-6
    assert kicked[name] == pytest.approx(value, abs=tolerance)


def test_kickback_narrows_the_model_eye(kicked):
    # 165.94 to 214.06 ps, 0.77 UI, if the pattern held every worst case of four symbols; PRBS7 does not
    assert 0.77 <= kicked["model_eye_width_ctle_ui"] < 0.78


@pytest.mark.parametrize("offset", [186e-12, 200e-12], ids=["sampled_after_offset", "sampled_before_offset"])
def test_sampled_symbol_is_the_nearest(tmp_path, offset):
    # the track clocks sample 192 ps after each symbol starts, 6 ps after or 8 ps before the offset
    arguments = synthetic.write(tmp_path)
    arguments["offset"] = offset
    figures = lane.analyse(**arguments)
    assert figures["sampling_phase_ps"] == pytest.approx(192.0, abs=1e-6)
    assert figures["eye_ctle_mv"] == pytest.approx(54.4, abs=1e-6)


def test_half_the_compared_symbols_sampled_is_enough(tmp_path):
    # symbols 40 to 167 are 128, half of the compared ones
    figures = lane.analyse(**synthetic.write(tmp_path, sampled=lane.START_SYMBOLS + lane.COMPARED_SYMBOLS // 2))
    assert figures["sampling_phase_ps"] == pytest.approx(192.0, abs=1e-6)


def test_too_few_sampled_symbols_fail(tmp_path):
    arguments = synthetic.write(tmp_path, sampled=lane.START_SYMBOLS + lane.COMPARED_SYMBOLS // 2 - 1)
    with pytest.raises(measure.MeasurementError, match="too few"):
        lane.analyse(**arguments)


@pytest.mark.parametrize("order", [1, -1])
def test_centre_error_is_the_largest_difference_either_way(order):
    centres = [3.0, 3.1, 3.2][::order]
    model_centres = [3.05, 3.1, 3.0][::order]
    assert lane.centre_error(centres, model_centres) == pytest.approx(0.2)
    assert lane.centre_error(model_centres, centres) == pytest.approx(0.2)


def test_centre_error_takes_the_size_of_a_negative_difference():
    assert lane.centre_error([3.0, 3.1, 3.1], [3.05, 3.1, 3.3]) == pytest.approx(0.2)


def test_centre_error_refuses_a_missing_eye():
    with pytest.raises(measure.MeasurementError):
        lane.centre_error([3.0, 3.1], [3.0, 3.1, 3.2])


def test_closed_model_eyes_give_no_centre(tmp_path):
    arguments = synthetic.write(tmp_path)
    arguments["pulse"] = -arguments["pulse"]
    figures = lane.analyse(**arguments)
    assert not [name for name in figures if "centre" in name]


def stretched(folder):
    """The synthetic lane at 8 GBd, every instant of its waveforms and strobes twice as far from the
    transmitter's start and its pulse twice as long."""
    arguments = synthetic.write(folder)
    table = folder / "lane_analog.txt"
    header = table.read_text().split("\n")[0].lstrip("# ")
    columns = np.loadtxt(table)
    columns[:, 0::2] = 2 * columns[:, 0::2] - lane.TRANSMIT_DELAY
    np.savetxt(table, columns, fmt="%.9e", header=header)
    vcd = folder / "words.vcd"
    shift = int(round(lane.TRANSMIT_DELAY / 1e-15))
    vcd.write_text("".join(f"#{2 * int(line[1:]) - shift}\n" if line.startswith("#") else line + "\n"
                           for line in vcd.read_text().splitlines()))
    time = np.arange(arguments["pulse"].size) * synthetic.STEP
    arguments["pulse"] = np.interp(time / 2, time, arguments["pulse"])
    arguments.update(offset=2 * arguments["offset"], arrival=2 * arguments["arrival"], rate=8)
    return arguments


# the figures in UI and in mV stay and every time doubles, but for the early cursors, read 9 ps early on
# ramps twice as slow: the lane's 2 mV rising by 3 mV over 9 ps and the model's -1 mV falling to 0 over 18 ps
STRETCHED = {**KNOWN,
             "sampling_phase_ps": (384.0, 1e-6),
             "latency_ns": (4.8, 1e-6),
             "cursor_2ui_back_early_mv": (3.5, 0.02),
             "model_cursor_2ui_back_early_mv": (-0.75, 1e-6),
             # 20 mA from 0.7 V at 16 Gb/s
             "energy_pj_per_bit": (0.875, 1e-9)}


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    return lane.analyse(**stretched(tmp_path_factory.mktemp("slow")))


@pytest.mark.parametrize("name", STRETCHED)
def test_known_figure_at_8_gbd(slow, name):
    value, tolerance = STRETCHED[name]
    assert slow[name] == pytest.approx(value, abs=max(tolerance, 1e-4 if name.endswith("_ui") else 0))


def test_no_other_figure_at_8_gbd(slow):
    assert sorted(slow) == sorted(STRETCHED)


@pytest.mark.parametrize("rate", [4, 32, None])
def test_analyse_refuses_a_rate_it_has_no_timing_for(tmp_path, rate):
    with pytest.raises(ValueError, match="GBd"):
        lane.analyse(**dict(synthetic.write(tmp_path), rate=rate))
