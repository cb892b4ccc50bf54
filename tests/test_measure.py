import numpy as np
import pytest

from quoinrx import measure, prbs

UI = 62.5e-12
DELAY = 300e-12
CENTRE = {-3: -0.30, -1: -0.10, 1: 0.10, 3: 0.30}


def staircase(symbols, spread):
    """Flat from 0.25 to 0.75 UI of each symbol, every level alternating by its own spread."""
    times, values = [0.0], [0.0]
    count = {level: 0 for level in CENTRE}
    for k, symbol in enumerate(symbols):
        value = CENTRE[symbol] + spread[symbol] * (1 if count[symbol] % 2 else -1)
        count[symbol] += 1
        times += [DELAY + (k + 0.25) * UI, DELAY + (k + 0.75) * UI]
        values += [value, value]
    times.append(DELAY + (len(symbols) + 1) * UI)
    values.append(0.0)
    return np.array(times), np.array(values)


SYMBOLS = prbs.prbs7_levels(127)
SPREAD = {-3: 0.04, -1: 0.01, 1: 0.01, 3: 0.005}
# lower 0.20 - 0.01 - 0.04 = 0.15, middle 0.20 - 0.02 = 0.18, upper 0.20 - 0.005 - 0.01 = 0.185
EXPECTED = (0.15, 0.18, 0.185)


def test_known_eye_heights():
    time, voltage = staircase(SYMBOLS, SPREAD)
    heights = measure.eye_heights(time, voltage, UI, 0.5, SYMBOLS, DELAY)
    assert heights == pytest.approx(EXPECTED, abs=1e-9)
    assert measure.smallest_eye(time, voltage, UI, 0.5, SYMBOLS, DELAY) == pytest.approx(0.15, abs=1e-9)


def test_smallest_eye_in_the_other_order():
    mirrored = {level: SPREAD[-level] for level in SPREAD}
    time, voltage = staircase(SYMBOLS, mirrored)
    heights = measure.eye_heights(time, voltage, UI, 0.5, SYMBOLS, DELAY)
    assert heights == pytest.approx(EXPECTED[::-1], abs=1e-9)
    assert measure.smallest_eye(time, voltage, UI, 0.5, SYMBOLS, DELAY) == pytest.approx(0.15, abs=1e-9)


def test_swapped_sign_closes_the_eyes():
    time, voltage = staircase(SYMBOLS, SPREAD)
    heights = measure.eye_heights(time, -voltage, UI, 0.5, SYMBOLS, DELAY)
    assert all(height < -0.1 for height in heights)


def test_wrong_delay_closes_the_eyes():
    time, voltage = staircase(SYMBOLS, SPREAD)
    assert measure.smallest_eye(time, voltage, UI, 0.5, SYMBOLS, DELAY + UI) < 0


def test_eye_shrinks_on_the_edges_and_best_phase_is_flat_top():
    time, voltage = staircase(SYMBOLS, SPREAD)
    assert measure.smallest_eye(time, voltage, UI, 0.05, SYMBOLS, DELAY) < 0.1
    phase, heights = measure.best_phase(time, voltage, UI, SYMBOLS, DELAY)
    assert 0.25 <= phase <= 0.75
    assert heights == pytest.approx(EXPECTED, abs=1e-9)


@pytest.mark.parametrize("time, voltage", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-8, 100), np.full(100, np.nan)),
    (np.linspace(0, 1e-8, 100), np.full(100, 0.2)),
    (np.linspace(0, 1e-8, 100), np.linspace(0, 1, 99)),
    (np.linspace(1e-8, 0, 100), np.linspace(0, 1, 100)),
])
def test_garbled_waveform_raises(time, voltage):
    with pytest.raises(measure.MeasurementError):
        measure.eye_heights(time, voltage, UI, 0.5, SYMBOLS, 0.0)


def test_waveform_nan_in_one_point_raises():
    time, voltage = staircase(SYMBOLS, SPREAD)
    voltage[40] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.eye_heights(time, voltage, UI, 0.5, SYMBOLS, DELAY)


def test_symbols_outside_waveform_raise():
    time, voltage = staircase(SYMBOLS, SPREAD)
    with pytest.raises(measure.MeasurementError):
        measure.eye_heights(time, voltage, UI, 0.5, SYMBOLS, DELAY + 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.eye_heights(time, voltage, UI, 0.5, [2] * 10, DELAY)


def test_compare_with_known_lag_and_errors():
    sent = prbs.prbs7_levels(320)
    received = sent[5:5 + 256].copy()
    for position in (10, 100, 200):
        received[position] = -received[position]
    result = measure.compare_symbols(sent, received)
    assert result.lag == 5
    assert result.compared == 256
    assert result.errors == 3
    assert list(result.positions) == [10, 100, 200]


def test_compare_negative_lag_skips_the_head():
    sent = prbs.prbs7_levels(300)
    received = np.concatenate([[3, 3, 3], sent[:200]])
    result = measure.compare_symbols(sent, received)
    assert (result.lag, result.compared, result.errors) == (-3, 200, 0)


def test_clean_stream_has_no_errors():
    sent = prbs.prbs7_levels(300)
    result = measure.compare_symbols(sent, sent[40:296])
    assert (result.lag, result.errors, result.compared) == (40, 0, 256)


@pytest.mark.parametrize("received", [
    np.random.default_rng(1).choice([-3, -1, 1, 3], 256),
    np.full(256, 3),
    np.array([]),
    np.array([1, 3, np.nan, -1] * 64),
    np.array([1, 3, 2, -1] * 64),
    prbs.prbs7_levels(10),
])
def test_unaligned_or_garbled_stream_raises(received):
    with pytest.raises(measure.MeasurementError):
        measure.compare_symbols(prbs.prbs7_levels(320), received)
