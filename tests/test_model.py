import numpy as np
import pytest

from quoinrx import channel, model, prbs, spice

STEP = model.STEP
UI = prbs.UNIT_INTERVAL


def cursor_pulse(cursors, offset=100e-12):
    pulse = np.zeros(int(model.DURATION / STEP))
    for k, value in enumerate(cursors):
        pulse[int(round((offset + k * UI) / STEP))] = value
    return pulse


def test_symbol_samples_main_cursor_scales_levels():
    levels = np.array([-3, -1, 1, 3, 1])
    samples = model.symbol_samples(cursor_pulse([1.0]), levels, 100e-12)
    assert samples == pytest.approx(levels * prbs.SWING / 6)


def test_symbol_samples_post_cursor_adds_previous_symbol():
    levels = np.array([3, -1, 1, -3])
    samples = model.symbol_samples(cursor_pulse([1.0, 0.25]), levels, 100e-12)
    expected = (levels + 0.25 * np.roll(levels, 1)) * prbs.SWING / 6
    assert samples == pytest.approx(expected)


def test_symbol_samples_pre_cursor_adds_next_symbol():
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    # pre-cursor 0.2 at 100 ps, main cursor one UI later
    samples = model.symbol_samples(cursor_pulse([0.2, 1.0]), levels, 100e-12 + UI)
    expected = (levels + 0.2 * np.roll(levels, -1)) * prbs.SWING / 6
    assert samples == pytest.approx(expected, abs=1e-12)


def test_kickback_adds_the_sample_two_symbols_back():
    levels = np.array([3, -1, 1, -3, -1])
    samples = model.symbol_samples(cursor_pulse([1.0, 0.25]), levels, 100e-12, kickback=0.1)
    plain = (levels + 0.25 * np.roll(levels, 1)) * prbs.SWING / 6
    assert samples == pytest.approx(plain + 0.1 * np.roll(plain, 2))
    assert samples[0] == pytest.approx(plain[0] + 0.1 * plain[3])


def test_eye_counts_pre_and_post_cursors():
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    pulse = cursor_pulse([0.2, 1.0, -0.1])
    heights = model.eye_heights(model.symbol_samples(pulse, levels, 100e-12 + UI), levels)
    # every eye is 2 * 1.0 - 6 * (0.2 + 0.1) units of swing / 6, the worst neighbours being in the pattern
    assert heights == pytest.approx([0.2 * prbs.SWING / 6] * 3, abs=1e-12)


def test_cursors_reach_back_to_the_start_of_the_pulse():
    lags, values = model.cursors(cursor_pulse([0.2, 1.0, -0.1]), 100e-12 + 2 * UI)
    assert lags[0] == -int(np.floor((100e-12 + 2 * UI) / UI))
    assert lags[-1] == int(np.floor(((model.DURATION / STEP - 1) * STEP - 100e-12 - 2 * UI) / UI))
    assert dict(zip(lags, values))[-2] == pytest.approx(0.2)
    assert dict(zip(lags, values))[-1] == pytest.approx(1.0)
    assert dict(zip(lags, values))[0] == pytest.approx(-0.1)


def test_cursor_in_volts_a_unit_of_level():
    pulse = cursor_pulse([0.2, 1.0, -0.1, 0.05])
    offset = 100e-12 + UI
    assert model.cursor(pulse, offset, 2) == pytest.approx(0.05 * prbs.SWING / 6)
    assert model.cursor(pulse, offset, 1) == pytest.approx(-0.1 * prbs.SWING / 6)
    assert model.cursor(pulse, offset, -1) == pytest.approx(0.2 * prbs.SWING / 6)


def test_best_phase_moves_away_from_a_pre_cursor():
    time = np.arange(int(model.DURATION / STEP)) * STEP
    # main cursor flat at 1 from 100 to 130 ps, the symbol after it pulling 0.3 at 37.5 ps and nothing from 60 ps
    pulse = np.interp(time, [37.5e-12, 60e-12, 99.5e-12, 100e-12, 130e-12, 130.5e-12], [0.3, 0, 0, 1, 1, 0], left=0, right=0)
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    offset, height = model.best_phase(pulse, levels)
    # the scan runs from 68.75 ps in 1 ps steps, and 122.75 ps is its first offset free of the pre-cursor
    assert offset == pytest.approx(122.75e-12, abs=1e-15)
    assert height == pytest.approx(2 * prbs.SWING / 6, abs=1e-12)


def trapezoid_pulse(amplitude=0.6, centre=190e-12, flat=37.5e-12, ramp=25e-12):
    time = np.arange(int(model.DURATION / STEP)) * STEP
    return amplitude * np.clip((flat / 2 + ramp - np.abs(time - centre)) / ramp, 0, 1)


@pytest.mark.parametrize("ramp, width", [(25e-12, 0.8), (37.5e-12, 0.7)])
def test_eye_width_of_linear_crossfades(ramp, width):
    # neighbours crossfade over ramp, and the eye stays open while the symbol's own share is above 3/4
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    pulse = trapezoid_pulse(flat=UI - ramp, ramp=ramp)
    assert model.eye_width(pulse, levels, 180e-12) == pytest.approx(width, abs=1e-9)
    assert model.eye_width(pulse, levels, 200e-12) == pytest.approx(width, abs=1e-9)


def test_eye_width_counts_a_pre_cursor():
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    pulse = trapezoid_pulse(flat=UI - 25e-12, ramp=25e-12)
    time = np.arange(pulse.size) * STEP
    # 0.015 from the symbol after, at phases 157.5 to 207.5 ps only, moves the opening from a share of
    # 3/4 at 165 ps to 0.76875 at 165.47 ps and leaves the closing at 215 ps
    pulse += np.interp(time, [95e-12, 100e-12, 140e-12, 145e-12], [0, 0.015, 0.015, 0], left=0, right=0)
    assert model.eye_width(pulse, levels, 190e-12) == pytest.approx((215e-12 - 165.46875e-12) / UI, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_eye_heights_picks_each_boundary(order):
    levels = np.array([-3, -1, 1, 3] * 2)
    samples = np.array([-0.30, -0.08, 0.10, 0.31, -0.28, -0.12, 0.06, 0.29])
    heights = model.eye_heights(samples * order, levels * order)
    # lowest of the upper level less highest of the lower one, mirrored when the signs swap
    assert heights == pytest.approx([0.16, 0.14, 0.19] if order == 1 else [0.19, 0.14, 0.16])


def test_eye_heights_rejects_garbled_input():
    with pytest.raises(ValueError):
        model.eye_heights([0.1, np.nan, 0.2, 0.3], [-3, -1, 1, 3])
    with pytest.raises(ValueError):
        model.eye_heights([0.1, 0.2], [-3, -1, 1, 3])
    with pytest.raises(ValueError):
        model.eye_heights([0.1, 0.2, 0.3], [-3, -1, 1])


def test_read_transfer(tmp_path):
    path = tmp_path / "ctle.txt"
    frequency = np.logspace(7, 10, 20)
    np.savetxt(path, np.column_stack([frequency, 2 * np.ones(20), -np.ones(20)]))
    read_frequency, transfer = model.read_transfer(path)
    assert read_frequency == pytest.approx(frequency)
    assert transfer == pytest.approx(2 - 1j)


def test_read_transfer_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_transfer(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((20, 2)))
    with pytest.raises(ValueError):
        model.read_transfer(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency real imaginary\n1 2 3\n")
    with pytest.raises(ValueError):
        model.read_transfer(garbled)


def test_resample_keeps_gain_and_delay():
    frequency = np.linspace(1e7, 40e9, 400)
    delay = 10e-12
    transfer = 2 * np.exp(-2j * np.pi * frequency * delay)
    grid = np.array([1e6, 5e9, 20e9, 80e9])
    resampled = model.resample(frequency, transfer, grid)
    assert np.abs(resampled[:3]) == pytest.approx(2, rel=1e-6)
    assert np.abs(resampled[3]) == pytest.approx(2 * (40e9 / 80e9) ** 2, rel=1e-3)
    assert np.angle(resampled[1] / transfer[0] * 2) == pytest.approx(np.angle(np.exp(-2j * np.pi * 5e9 * delay)), abs=0.02)


def test_flat_receiver_leaves_the_channel_pulse():
    frequency = np.logspace(6, 11, 200)
    _, plain = model.pulse_response()
    _, doubled = model.pulse_response((frequency, 2 * np.ones(200, dtype=complex)))
    assert doubled.max() == pytest.approx(2 * plain.max(), rel=0.02)
    _, reference = channel.pulse_response(step=STEP, duration=model.DURATION)
    assert plain.max() == pytest.approx(reference.max(), rel=0.01)


def curve_figures(pads=(5.0, 25.0, 50.0, 100.0), outputs=(7.5, 37.5, 72.0, 130.0)):
    figures = {"output_high": 0.2, "output_low": -0.2}
    for step, (pad, output) in enumerate(zip(pads, outputs)):
        figures[f"pad_mv_{step}"] = pad
        figures[f"output_mv_{step}"] = output
    return figures


def test_compression_curve_scales_the_pad_by_the_smallest_step():
    linear, actual = model.compression_curve(curve_figures())
    assert linear == pytest.approx([0, 0.0075, 0.0375, 0.075, 0.15])
    assert actual == pytest.approx([0, 0.0075, 0.0375, 0.072, 0.13])


def test_compression_curve_reads_the_bench_log():
    log = "pad_mv_0 = 4.585259e+00\noutput_mv_0 = 6.985876e+00\noutput_high         =  1.2e-01 at=  3.9e-09\n"
    log += "".join(f"pad_mv_{step} = {10.0 * step}\noutput_mv_{step} = {14.0 * step}\n" for step in (1, 2))
    linear, actual = model.compression_curve(spice.figures(log))
    assert linear[-1] == pytest.approx(0.02 * 6.985876 / 4.585259)
    assert actual[-1] == pytest.approx(0.028)


@pytest.mark.parametrize("change", [lambda figures: figures.clear(),
                                    lambda figures: figures.pop("output_mv_2"),
                                    lambda figures: figures.pop("pad_mv_0"),
                                    lambda figures: figures.update(pad_mv_5=200.0, output_mv_5=190.0),
                                    lambda figures: figures.update(output_mv_1="37.5.1"),
                                    lambda figures: figures.update(pad_mv_3=float("nan")),
                                    lambda figures: figures.update(output_mv_3=None),
                                    lambda figures: figures.update(output_mv_3=70.0),
                                    lambda figures: figures.update(pad_mv_0=0.0)])
def test_compression_curve_refuses_a_missing_or_garbled_bench_output(change):
    figures = curve_figures()
    change(figures)
    with pytest.raises(ValueError):
        model.compression_curve(figures)


def test_compress_is_odd_and_refuses_voltages_beyond_the_curve():
    curve = (np.array([0, 0.1, 0.3]), np.array([0, 0.1, 0.24]))
    assert model.compress([-0.2, -0.05, 0.0, 0.05, 0.2], curve) == pytest.approx([-0.17, -0.05, 0, 0.05, 0.17])
    with pytest.raises(ValueError, match="beyond"):
        model.compress([0.1, -0.31], curve)


def test_known_curve_on_a_known_pulse_gives_a_known_eye():
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    unit = prbs.SWING / 6
    # slope 1 up to 0.1 V and 0.7 beyond. With a post-cursor of 0.25 the +1 cloud spans 0.25 to 1.75
    # units (0.0167 to 0.1167 V) and the +3 cloud 2.25 to 3.75 units, so the upper eye of 0.5 units
    # lies on the 0.7 slope and the middle one of 0.5 units on the unit slope
    curve = (np.array([0, 0.1, 0.3]), np.array([0, 0.1, 0.24]))
    samples = model.symbol_samples(cursor_pulse([1.0, 0.25]), levels, 100e-12, curve=curve)
    assert model.eye_heights(samples, levels) == pytest.approx([0.35 * unit, 0.5 * unit, 0.35 * unit], abs=1e-12)
    assert samples[levels == 3].max() == pytest.approx(0.1 + 0.7 * (3.75 * unit - 0.1))


def test_kickback_adds_the_compressed_sample():
    levels = np.array([3, -1, 1, -3, -1])
    curve = (np.array([0, 0.1, 0.3]), np.array([0, 0.1, 0.24]))
    samples = model.symbol_samples(cursor_pulse([1.0]), levels, 100e-12, kickback=0.1, curve=curve)
    compressed = model.compress(levels * prbs.SWING / 6, curve)
    assert samples == pytest.approx(compressed + 0.1 * np.roll(compressed, 2))


def test_compression_shrinks_the_outer_eyes_and_not_the_middle_one():
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    frequency = np.logspace(6, 11, 200)
    _, pulse = model.pulse_response((frequency, 1.5 * np.ones(200, dtype=complex)))
    offset, _ = model.best_phase(pulse, levels)
    linear = model.symbol_samples(pulse, levels, offset)
    inner = np.abs(linear[np.abs(levels) == 1]).max()
    # unit slope over the inner clouds, half slope beyond
    top = np.abs(linear).max() * 1.01
    curve = (np.array([0, inner * 1.01, top]), np.array([0, inner * 1.01, inner * 1.01 + (top - inner * 1.01) / 2]))
    before = model.eye_heights(linear, levels)
    after = model.eye_heights(model.symbol_samples(pulse, levels, offset, curve=curve), levels)
    assert after[1] == pytest.approx(before[1], abs=1e-12)
    assert np.all(after[[0, 2]] < 0.8 * before[[0, 2]])
    assert model.eye_width(pulse, levels, offset, curve=curve) < model.eye_width(pulse, levels, offset)
