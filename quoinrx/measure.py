from dataclasses import dataclass

import numpy as np

LEVELS = (-3, -1, 1, 3)


class MeasurementError(ValueError):
    pass


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1 or time.size < 2:
        raise MeasurementError("time and voltage must be 1-D with at least two points")
    if time.size != voltage.size:
        raise MeasurementError(f"time has {time.size} points and voltage {voltage.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if np.ptp(voltage) == 0:
        raise MeasurementError("waveform is a flat line")
    return time, voltage


def _symbols(symbols, levels):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or symbols.size == 0:
        raise MeasurementError("symbol sequence is empty")
    if not np.all(np.isin(symbols, levels)):
        raise MeasurementError(f"symbols outside the levels {tuple(levels)}")
    return symbols


def sample_clouds(time, differential_voltage, ui, phase, symbols, delay, levels=LEVELS):
    """Samples of each sent level at delay + (k + phase) * ui, the symbols inside the waveform only."""
    time, voltage = _waveform(time, differential_voltage)
    symbols = _symbols(symbols, levels)
    if ui <= 0:
        raise MeasurementError("ui must be positive")
    instants = delay + (np.arange(symbols.size) + phase) * ui
    inside = (instants >= time[0]) & (instants <= time[-1])
    samples = np.interp(instants[inside], time, voltage)
    clouds = [samples[symbols[inside] == level] for level in levels]
    if any(cloud.size == 0 for cloud in clouds):
        raise MeasurementError("a level has no sample inside the waveform")
    return clouds


def eye_heights(time, differential_voltage, ui, phase, symbols, delay, levels=LEVELS):
    """Heights of the lower, middle and upper eye at one phase (in UI), negative where closed.

    Each height is the lowest sample of the upper level less the highest sample of the lower one.
    """
    return cloud_heights(sample_clouds(time, differential_voltage, ui, phase, symbols, delay, levels))


def cloud_heights(clouds):
    """Lowest sample of each level less the highest of the level below it."""
    return tuple(float(upper.min() - lower.max()) for lower, upper in zip(clouds[:-1], clouds[1:]))


def smallest_eye(time, differential_voltage, ui, phase, symbols, delay, levels=LEVELS):
    return min(eye_heights(time, differential_voltage, ui, phase, symbols, delay, levels))


def best_phase(time, differential_voltage, ui, symbols, delay, phases=None, levels=LEVELS):
    """The phase of the sweep with the largest smallest eye, and the eye heights there."""
    phases = np.linspace(0, 1, 64, endpoint=False) if phases is None else np.asarray(phases, dtype=float)
    if phases.size == 0:
        raise MeasurementError("no phase to sweep")
    heights = [eye_heights(time, differential_voltage, ui, phase, symbols, delay, levels) for phase in phases]
    best = int(np.argmax([min(height) for height in heights]))
    return float(phases[best]), heights[best]


def open_span(phases, heights):
    """First and last phase of the open run (height above zero) that holds the scan's largest
    height, each end interpolated to its zero crossing, in the units of phases. None where no phase
    is open."""
    phases = np.asarray(phases, dtype=float)
    heights = np.asarray(heights, dtype=float)
    if phases.ndim != 1 or phases.shape != heights.shape or phases.size < 3:
        raise MeasurementError("a phase scan needs at least three phases and one height each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(heights))) or np.any(np.diff(phases) <= 0):
        raise MeasurementError("the phase scan is garbled")
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return None
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == heights.size - 1:
        raise MeasurementError("the eye is still open at an end of the phase scan")

    def crossing(before, after):
        return phases[before] - heights[before] * (phases[after] - phases[before]) / (heights[after] - heights[before])

    return float(crossing(left - 1, left)), float(crossing(right, right + 1))


def open_width(phases, smallest):
    """Span of the open run (smallest eye above zero) that holds the scan's largest eye, each end
    interpolated to its zero crossing, in the units of phases. Zero where no phase is open."""
    span = open_span(phases, smallest)
    return 0.0 if span is None else span[1] - span[0]


def eye_width(time, differential_voltage, ui, symbols, delay, centre, resolution=1 / 250, levels=LEVELS):
    """Width in UI of the phases around centre (in UI) at which the smallest eye is open, from a
    scan one UI either side."""
    phases = centre + np.arange(-1, 1, resolution)
    smallest = [smallest_eye(time, differential_voltage, ui, phase, symbols, delay, levels) for phase in phases]
    return open_width(phases, smallest)


def eye_centres(time, differential_voltage, ui, symbols, delay, centre, resolution=1 / 250, levels=LEVELS):
    """Middle of the open phases of the lower, middle and upper eye, each from its own height, in UI
    from a symbol's start at delay, from a scan one UI either side of centre. None for a closed eye."""
    phases = centre + np.arange(-1, 1, resolution)
    heights = np.array([eye_heights(time, differential_voltage, ui, phase, symbols, delay, levels) for phase in phases])
    spans = [open_span(phases, heights[:, eye]) for eye in range(heights.shape[1])]
    return tuple(None if span is None else (span[0] + span[1]) / 2 for span in spans)


def cursors(time, differential_voltage, ui, phase, symbols, delay, rows, lags, levels=LEVELS):
    """Least-squares cursors at one phase, in volts for one unit of level.

    The sample of symbol n, at delay + (n + phase) * ui, is regressed on the symbols n - lag for
    every lag (positive lags are symbols sent earlier) and a constant, over the symbols in rows.
    """
    time, voltage = _waveform(time, differential_voltage)
    symbols = _symbols(symbols, levels).astype(float)
    rows = np.asarray(rows, dtype=int)
    lags = np.asarray(lags, dtype=int)
    if rows.ndim != 1 or lags.ndim != 1 or rows.size == 0 or lags.size == 0:
        raise MeasurementError("no rows or no lags to regress")
    if rows.min() - lags.max() < 0 or rows.max() - lags.min() >= symbols.size:
        raise MeasurementError("the regression reaches past the symbols sent")
    instants = delay + (rows + phase) * ui
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant of the regression lies outside the waveform")
    samples = np.interp(instants, time, voltage)
    design = np.column_stack([symbols[rows - lag] for lag in lags] + [np.ones(rows.size)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the symbols sent cannot separate the cursors")
    solution, *_ = np.linalg.lstsq(design, samples, rcond=None)
    return solution[:-1]


@dataclass
class Comparison:
    lag: int
    compared: int
    errors: int
    positions: np.ndarray


def compare_symbols(sent, received, window=63, shortest=16, worst_fraction=0.1, levels=LEVELS):
    """Aligns received with sent (received[j] stands for sent[j + lag]) and counts symbol errors.

    Every lag from -window to window with at least shortest symbols in common is tried. The lag with
    the smallest fraction of errors wins, then the one comparing more symbols, then the smaller lag
    in size. A window of 63 holds the 127 distinct lags of a PRBS7 pattern once each. A stream whose
    best lag still errs on more than worst_fraction of the compared symbols cannot be aligned and
    raises.
    """
    sent = _symbols(sent, levels)
    received = _symbols(received, levels)
    best, best_rank = None, None
    for lag in range(-window, window + 1):
        start = max(0, -lag)
        stop = min(received.size, sent.size - lag)
        if stop - start < shortest:
            continue
        wrong = np.flatnonzero(received[start:stop] != sent[start + lag:stop + lag]) + start
        rank = (wrong.size / (stop - start), -(stop - start), abs(lag), lag)
        if best is None or rank < best_rank:
            best, best_rank = Comparison(lag, stop - start, int(wrong.size), wrong), rank
    if best is None:
        raise MeasurementError(f"no lag within {window} overlaps {shortest} symbols")
    if best.errors > worst_fraction * best.compared:
        raise MeasurementError(f"cannot align, best lag {best.lag} has {best.errors} errors in {best.compared}")
    return best
