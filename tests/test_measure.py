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


def crossfade(symbols, level_map, ramp):
    """Each symbol flat at its mapped level for UI - ramp around its middle, linear ramps between."""
    times, values = [], []
    for k, symbol in enumerate(symbols):
        middle = DELAY + (k + 0.5) * UI
        times += [middle - (UI - ramp) / 2, middle + (UI - ramp) / 2]
        values += [level_map[symbol]] * 2
    return np.array(times), np.array(values)


STEP_MAP = {-3: -0.12, -1: -0.04, 1: 0.04, 3: 0.12}


def test_eye_width_of_linear_crossfades():
    # the eyes open where the symbol's own share of a 37.5 ps ramp passes 3/4
    time, voltage = crossfade(SYMBOLS, STEP_MAP, 37.5e-12)
    width = measure.eye_width(time, voltage, UI, SYMBOLS, DELAY, 0.5)
    assert width == pytest.approx((UI - 37.5e-12 + 2 * 0.25 * 37.5e-12) / UI, abs=1e-9)
    assert measure.eye_width(time, voltage, UI, SYMBOLS, DELAY, 0.3) == pytest.approx(width, abs=1e-9)


@pytest.mark.parametrize("outer", [-3, 3])
def test_eye_width_follows_the_narrowest_eye(outer):
    # the outer level 20 mV inside makes its eye open only past a share of 5.5 / 7, the other two past 5.5 / 7.5
    level_map = dict(STEP_MAP)
    level_map[outer] -= np.sign(outer) * 0.02
    time, voltage = crossfade(SYMBOLS, level_map, 37.5e-12)
    width = measure.eye_width(time, voltage, UI, SYMBOLS, DELAY, 0.5)
    assert width == pytest.approx((UI - 37.5e-12 + 2 * (1 - 5.5 / 7) * 37.5e-12) / UI, abs=1e-9)


def test_eye_width_of_a_closed_eye_is_zero():
    time, voltage = crossfade(SYMBOLS, STEP_MAP, 37.5e-12)
    assert measure.eye_width(time, -voltage, UI, SYMBOLS, DELAY, 0.5) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_open_width_interpolates_both_crossings(order):
    phases = np.linspace(0, 1, 11)
    smallest = np.array([-3, -2, -1, 1, 3, 4, 2, 1, -1, -2, -3.0])[::order]
    # crossings at 0.25 and 0.75 whichever way round
    assert measure.open_width(phases, smallest) == pytest.approx(0.5)


def test_open_width_takes_the_run_of_the_largest_eye():
    phases = np.linspace(0, 1, 11)
    smallest = np.array([-1, 1, -1, -1, 1, 5, 1, -1, 1, 1, -1.0])
    assert measure.open_width(phases, smallest) == pytest.approx(0.3)


@pytest.mark.parametrize("phases, smallest", [
    (np.linspace(0, 1, 11), np.array([1, 2, 3, 2, 1, -1, -1, -1, -1, -1, -1.0])),
    (np.linspace(0, 1, 11), np.array([-1, 2, 3, 2, np.nan, -1, -1, -1, -1, -1, -1.0])),
    (np.linspace(1, 0, 11), np.array([-1, 2, 3, 2, 1, -1, -1, -1, -1, -1, -1.0])),
    (np.linspace(0, 1, 11), np.array([-1, 2, 3, -1.0])),
])
def test_open_width_refuses_a_clipped_or_garbled_scan(phases, smallest):
    with pytest.raises(measure.MeasurementError):
        measure.open_width(phases, smallest)


@pytest.mark.parametrize("order", [1, -1])
def test_open_span_gives_both_crossings(order):
    phases = np.linspace(0, 1, 11)
    smallest = np.array([-3, -2, -1, 1, 3, 4, 2, 1, -1, -2, -3.0])[::order]
    # crossings at 0.25 and 0.75 whichever way round, and at 0.25 and 0.4 + 0.1 * 2 / 3 for an uneven run
    assert measure.open_span(phases, smallest) == pytest.approx((0.25, 0.75))
    uneven = np.array([-3, -2, -1, 1, 2, -1, -2, -2, -2, -2, -3.0])[::order]
    assert measure.open_span(phases, uneven) == pytest.approx((0.25, 0.4 + 0.2 / 3) if order == 1 else (0.6 - 0.2 / 3, 0.75))


def test_open_span_of_a_closed_scan_is_none():
    assert measure.open_span(np.linspace(0, 1, 11), -np.ones(11)) is None


# each level's samples spread by A |phase - centre| / 0.25 either way about its own centre, so the eye between
# levels a and a + 2 opens for 0.5 UI around the mean of their centres
LEVEL_CENTRES = {-3: 0.40, -1: 0.50, 1: 0.46, 3: 0.60}


def v_shaped(symbols, amplitude=0.05, reach=0.25, step=0.125e-12):
    time = np.arange(0, DELAY + (len(symbols) + 2) * UI, step)
    slot = np.floor((time - DELAY) / UI).astype(int)
    phase = (time - DELAY) / UI - slot
    inside = (slot >= 0) & (slot < len(symbols))
    levels = np.zeros(time.size)
    levels[inside] = np.asarray(symbols)[slot[inside]]
    # alternate the sign of the spread on successive symbols of the same level
    order = np.zeros(len(symbols), dtype=int)
    for level in CENTRE:
        where = np.flatnonzero(np.asarray(symbols) == level)
        order[where] = np.arange(where.size) % 2
    sign = np.where(inside, 1 - 2 * order[np.clip(slot, 0, len(symbols) - 1)], 0)
    centre = np.vectorize(lambda level: LEVEL_CENTRES.get(level, 0.5))(levels)
    voltage = amplitude * levels + sign * amplitude * np.abs(phase - centre) / reach
    return time, np.where(inside, voltage, 0.0)


def test_eye_centres_of_unequal_eyes():
    time, voltage = v_shaped(SYMBOLS)
    centres = measure.eye_centres(time, voltage, UI, SYMBOLS, DELAY, 0.5)
    assert centres == pytest.approx((0.45, 0.48, 0.53), abs=1e-9)


def test_eye_centres_in_the_mirrored_order():
    time, voltage = v_shaped(-SYMBOLS)
    centres = measure.eye_centres(time, -voltage, UI, SYMBOLS, DELAY, 0.5)
    assert centres == pytest.approx((0.53, 0.48, 0.45), abs=1e-9)


def test_eye_centres_of_closed_eyes_are_none():
    time, voltage = v_shaped(SYMBOLS)
    assert measure.eye_centres(time, -voltage, UI, SYMBOLS, DELAY, 0.5) == (None, None, None)


def test_eye_centres_refuse_a_garbled_waveform():
    time, voltage = v_shaped(SYMBOLS)
    voltage[1000] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.eye_centres(time, voltage, UI, SYMBOLS, DELAY, 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.eye_centres(time, voltage[:-1], UI, SYMBOLS, DELAY, 0.5)


# pulse in volts a unit of level at the knots 25 ps + k UI for k = -2 to 3, zero beyond
KNOTS = {-2: 0.0, -1: 3e-3, 0: 40e-3, 1: -6e-3, 2: 2.5e-3, 3: 0.0}


def superposed(symbols, step=0.5e-12):
    time = np.arange(0, DELAY + (len(symbols) + 4) * UI, step)
    where = [25e-12 + k * UI for k in KNOTS]
    voltage = np.zeros(time.size)
    for k, symbol in enumerate(symbols):
        voltage += symbol * np.interp(time - DELAY - k * UI, where, list(KNOTS.values()), left=0, right=0)
    return time, voltage


def test_cursors_of_a_known_pulse():
    symbols = prbs.prbs7_levels(300)
    time, voltage = superposed(symbols)
    lags = np.arange(-3, 7)
    rows = np.arange(20, 276)
    found = measure.cursors(time, voltage, UI, 0.4, symbols, DELAY, rows, lags)
    assert dict(zip(lags, found)) == pytest.approx({lag: KNOTS.get(lag, 0.0) for lag in lags}, abs=1e-9)
    # 9 ps earlier every cursor is 9/62.5 of the way to the one of the next lag down
    early = measure.cursors(time, voltage, UI, 0.4 - 9e-12 / UI, symbols, DELAY, rows, lags)
    expected = {lag: KNOTS.get(lag, 0.0) + (KNOTS.get(lag - 1, 0.0) - KNOTS.get(lag, 0.0)) * 9 / 62.5 for lag in lags}
    assert dict(zip(lags, early)) == pytest.approx(expected, abs=1e-9)


def test_cursors_refuse_garbled_input():
    symbols = prbs.prbs7_levels(300)
    time, voltage = superposed(symbols)
    lags = np.arange(-3, 7)
    with pytest.raises(measure.MeasurementError):
        measure.cursors(time, voltage, UI, 0.4, symbols, DELAY, np.arange(2, 200), lags)
    with pytest.raises(measure.MeasurementError):
        measure.cursors(time, voltage, UI, 0.4, symbols, DELAY, np.arange(100, 298), lags)
    with pytest.raises(measure.MeasurementError):
        measure.cursors(time, voltage, UI, 0.4, np.full(300, 3), DELAY, np.arange(20, 276), lags)
    voltage[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.cursors(time, voltage, UI, 0.4, symbols, DELAY, np.arange(20, 276), lags)
    with pytest.raises(measure.MeasurementError):
        measure.cursors(time[:4000], voltage[:4000], UI, 0.4, symbols, DELAY, np.arange(20, 276), lags)


@pytest.mark.parametrize("lag", [63, -63])
def test_compare_reaches_63_either_way(lag):
    sent = prbs.prbs7_levels(400)
    received = sent[100 + lag:100 + lag + 256]
    result = measure.compare_symbols(sent[100:], received)
    assert (result.lag, result.errors) == (lag, 0)


def test_compare_window_holds_each_lag_of_the_pattern_once():
    # a lag of 64 is the lag of -63 a pattern later, so it is found as -63 on the symbols that overlap
    sent = prbs.prbs7_levels(400)
    result = measure.compare_symbols(sent, sent[64:64 + 256])
    assert (result.lag, result.compared, result.errors) == (-63, 256 - 63, 0)


def test_compare_keeps_the_right_lag_among_many_errors():
    sent = prbs.prbs7_levels(320)
    received = sent[5:5 + 256].copy()
    positions = np.arange(3, 256, 13)[:20]
    received[positions] = np.where(received[positions] == 3, 1, 3)
    result = measure.compare_symbols(sent, received)
    assert (result.lag, result.compared, result.errors) == (5, 256, 20)
    assert list(result.positions) == list(positions)


def test_compare_weighs_errors_by_the_symbols_compared():
    # 20 errors in 75 at the right lag beat about 13 in the 17 that a lag of -63 compares
    sent = prbs.prbs7_levels(200)[:80]
    received = prbs.prbs7_levels(200)[5:85].copy()
    positions = np.arange(0, 75, 3)[:20]
    received[positions] = np.where(received[positions] == 3, 1, 3)
    result = measure.compare_symbols(sent, received, worst_fraction=0.5)
    assert (result.lag, result.compared, result.errors) == (5, 75, 20)


@pytest.mark.parametrize("major, minor", [(25, 13), (13, 25)])
@pytest.mark.parametrize("major_first", [True, False])
def test_compare_takes_the_lag_of_the_larger_share(major, minor, major_first):
    # 150 symbols at one lag and 106 at the other, in either order
    sent = prbs.prbs7_levels(400)
    if major_first:
        received = np.concatenate([sent[major:150 + major], sent[150 + minor:256 + minor]])
    else:
        received = np.concatenate([sent[minor:106 + minor], sent[106 + major:256 + major]])
    result = measure.compare_symbols(sent, received, worst_fraction=1.0)
    assert result.lag == major
    assert result.errors <= 106
