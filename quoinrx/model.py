from pathlib import Path

import numpy as np

from quoinrx import channel, measure, prbs

STEP = 0.5e-12
DURATION = 8e-9
SWING = prbs.SWING


def read_transfer(path):
    """Frequency and complex transfer from a wrdata file of frequency, real and imaginary parts."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise ValueError(f"{path} holds no transfer function of frequency, real and imaginary parts")
    frequency = data[:, 0]
    transfer = data[:, 1] + 1j * data[:, 2]
    if not np.all(np.isfinite(transfer)) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path} holds a garbled transfer function")
    return frequency, transfer


def resample(frequency, transfer, grid):
    """Magnitude and unwrapped phase interpolated onto grid, held below the first point. Above the
    last point the magnitude rolls off at 40 dB a decade and the phase keeps its last slope."""
    phase = np.unwrap(np.angle(transfer))
    delay = (phase[-1] - phase[-2]) / (frequency[-1] - frequency[-2])
    magnitude = np.interp(grid, frequency, np.abs(transfer))
    above = grid > frequency[-1]
    magnitude[above] *= (frequency[-1] / grid[above]) ** 2
    resampled_phase = np.interp(grid, frequency, phase)
    resampled_phase[above] = phase[-1] + delay * (grid[above] - frequency[-1])
    return magnitude * np.exp(1j * resampled_phase)


def pulse_response(receiver=None, step=STEP, duration=DURATION, unit_interval=prbs.UNIT_INTERVAL, edge=prbs.EDGE):
    """Differential response to a 1 V symbol-wide pulse into a matched load, at the channel's far
    pad, or behind the receiver transfer (frequency, complex) where one is given."""
    points = int(round(duration / step))
    grid = np.fft.rfftfreq(points, step)
    spectrum = unit_interval * np.sinc(grid * unit_interval) * np.sinc(grid * edge)
    spectrum = spectrum * np.exp(-1j * np.pi * grid * unit_interval) * channel.transmission(grid)
    if receiver is not None:
        spectrum = spectrum * resample(*receiver, grid)
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def symbol_samples(pulse, levels, offset, step=STEP, unit_interval=prbs.UNIT_INTERVAL, swing=SWING):
    """Voltage at each symbol's sampling instant for a periodic level sequence, offset seconds after
    the start of the symbol, by superposition of the pulse response."""
    levels = np.asarray(levels, dtype=float)
    count = levels.size
    per_symbol = unit_interval / step
    taps = int(len(pulse) / per_symbol)
    cursors = np.array([np.interp(offset + k * unit_interval, np.arange(len(pulse)) * step, pulse)
                        for k in range(taps)])
    samples = np.zeros(count)
    for k, cursor in enumerate(cursors):
        samples += cursor * np.roll(levels, k)
    return samples * swing / 6.0


def eye_heights(samples, levels):
    """Lower, middle and upper eye heights from samples grouped by the level sent."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.shape != levels.shape or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("samples and levels must be finite and of equal length")
    clouds = [samples[levels == level] for level in measure.LEVELS]
    if any(cloud.size == 0 for cloud in clouds):
        raise ValueError("a level has no symbol")
    return np.array(measure.cloud_heights(clouds))


def best_phase(pulse, levels, step=STEP, unit_interval=prbs.UNIT_INTERVAL, resolution=1e-12):
    """Offset after the symbol start that maximises the smallest eye, searched within one symbol
    either side of the pulse peak."""
    peak = np.argmax(pulse) * step
    offsets = np.arange(peak - unit_interval / 2, peak + unit_interval / 2, resolution)
    smallest = [eye_heights(symbol_samples(pulse, levels, offset), levels).min() for offset in offsets]
    index = int(np.argmax(smallest))
    return offsets[index], smallest[index]
