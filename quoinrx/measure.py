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


@dataclass
class Comparison:
    lag: int
    compared: int
    errors: int
    positions: np.ndarray


def compare_symbols(sent, received, window=64, shortest=16, worst_fraction=0.1, levels=LEVELS):
    """Aligns received with sent (received[j] stands for sent[j + lag]) and counts symbol errors.

    Every lag from -window to window is tried, and the one with the fewest errors wins, the smaller
    lag on a tie. A stream whose best lag still errs on more than worst_fraction of the compared
    symbols, or overlaps fewer than shortest symbols, cannot be aligned and raises.
    """
    sent = _symbols(sent, levels)
    received = _symbols(received, levels)
    best = None
    for lag in sorted(range(-window, window + 1), key=abs):
        start = max(0, -lag)
        stop = min(received.size, sent.size - lag)
        if stop - start < shortest:
            continue
        wrong = np.flatnonzero(received[start:stop] != sent[start + lag:stop + lag]) + start
        if best is None or wrong.size < best.errors:
            best = Comparison(lag, stop - start, int(wrong.size), wrong)
    if best is None:
        raise MeasurementError(f"no lag within {window} overlaps {shortest} symbols")
    if best.errors > worst_fraction * best.compared:
        raise MeasurementError(f"cannot align, best lag {best.lag} has {best.errors} errors in {best.compared}")
    return best
