import numpy as np
import pytest

from quoinrx import channel, model, prbs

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
