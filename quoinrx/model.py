import re
from pathlib import Path

import numpy as np

from quoinrx import channel, measure, prbs, spice

STEP = 0.5e-12
DURATION = 8e-9
SWING = prbs.SWING
CURVE_NAME = re.compile(r"(pad|output)_mv_(\d+)$")
CURVE_STEPS = 3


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


def compression_curve(figures):
    """The CTLE's large-signal curve in volts from its bench figures: the linear output, the smallest
    step's gain times each pad amplitude, against the output amplitude measured at that step, from
    (0, 0). Every step from 0 up must give both amplitudes, and both must rise with the step."""
    columns = {"pad": {}, "output": {}}
    for name, value in figures.items():
        found = CURVE_NAME.match(name)
        if not found:
            continue
        columns[found.group(1)][int(found.group(2))] = spice.number("compression", name, value)
    steps = max([CURVE_STEPS - 1] + [step for column in columns.values() for step in column]) + 1
    missing = [step for step in range(steps) if any(step not in column for column in columns.values())]
    if missing:
        raise ValueError(f"the compression bench printed no pad or no output amplitude at steps {missing}")
    pad = np.array([columns["pad"][step] for step in range(steps)]) * 1e-3
    output = np.array([columns["output"][step] for step in range(steps)]) * 1e-3
    if pad[0] <= 0 or output[0] <= 0 or np.any(np.diff(pad) <= 0) or np.any(np.diff(output) <= 0):
        raise ValueError("the compression bench's amplitudes do not rise with the step")
    return np.concatenate([[0.0], output[0] / pad[0] * pad]), np.concatenate([[0.0], output])


def compress(linear, curve):
    """The curve applied to linear output voltages, odd about zero and interpolated between its points."""
    linear = np.asarray(linear, dtype=float)
    points, values = curve
    if np.max(np.abs(linear), initial=0.0) > points[-1]:
        raise ValueError(f"a linear output of {np.max(np.abs(linear)) * 1e3:.1f} mV lies beyond the "
                         f"compression curve's {points[-1] * 1e3:.1f} mV")
    return np.sign(linear) * np.interp(np.abs(linear), points, values)


def pulse_response(receiver=None, termination=channel.MATCHED, step=STEP, duration=DURATION,
                   unit_interval=prbs.UNIT_INTERVAL, edge=prbs.EDGE, length=channel.LENGTH):
    """Differential response to a symbol-wide pulse that would give 1 V in a matched load, at the
    far pads of a channel of length metres ended in termination ohms differential, or behind the
    receiver transfer (frequency, complex, from the pads) where one is given."""
    points = int(round(duration / step))
    grid = np.fft.rfftfreq(points, step)
    spectrum = unit_interval * np.sinc(grid * unit_interval) * np.sinc(grid * edge)
    spectrum = spectrum * np.exp(-1j * np.pi * grid * unit_interval) * channel.received(grid, termination, length)
    if receiver is not None:
        spectrum = spectrum * resample(*receiver, grid)
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def cursors(pulse, offset, step=STEP, unit_interval=prbs.UNIT_INTERVAL):
    """Lags k and the pulse at offset + k UI for every k the array holds. A negative k is a
    pre-cursor, the pull of the symbol sent k UI later."""
    end = (len(pulse) - 1) * step
    first = int(np.ceil(-offset / unit_interval - 1e-9))
    last = int(np.floor((end - offset) / unit_interval + 1e-9))
    lags = np.arange(first, last + 1)
    return lags, np.interp(offset + lags * unit_interval, np.arange(len(pulse)) * step, pulse)


def cursor(pulse, offset, lag, step=STEP, unit_interval=prbs.UNIT_INTERVAL, swing=SWING):
    """Volts that one unit of level of the symbol lag UI back adds at offset, lag < 0 ahead."""
    return float(np.interp(offset + lag * unit_interval, np.arange(len(pulse)) * step, pulse)) * swing / 6.0


def symbol_samples(pulse, levels, offset, step=STEP, unit_interval=prbs.UNIT_INTERVAL, swing=SWING, kickback=0.0,
                   curve=None):
    """Voltage at each symbol's sampling instant for a periodic level sequence, offset seconds after
    the start of the symbol: y[n] = c(swing / 6 * sum over k of h(offset + k UI) a[n - k]), every
    pre-cursor (k < 0) and post-cursor of the pulse included, where c is the CTLE's large-signal
    curve (none where curve is None). kickback is the fraction of its held voltage that a half's hold
    capacitors return to the CTLE output when they reconnect, so each sample also carries
    kickback * y[n - 2]."""
    levels = np.asarray(levels, dtype=float)
    lags, values = cursors(pulse, offset, step, unit_interval)
    symbol = np.arange(levels.size)[:, np.newaxis]
    samples = levels[(symbol - lags) % levels.size] @ values * swing / 6.0
    if curve is not None:
        samples = compress(samples, curve)
    return samples + kickback * np.roll(samples, 2)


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


def best_phase(pulse, levels, step=STEP, unit_interval=prbs.UNIT_INTERVAL, resolution=1e-12, kickback=0.0,
               curve=None):
    """Offset after the symbol start that maximises the smallest eye, pre-cursors included,
    searched half a symbol either side of the pulse peak."""
    peak = np.argmax(pulse) * step
    offsets = np.arange(peak - unit_interval / 2, peak + unit_interval / 2, resolution)
    smallest = [eye_heights(symbol_samples(pulse, levels, offset, step, unit_interval, kickback=kickback, curve=curve),
                            levels).min()
                for offset in offsets]
    index = int(np.argmax(smallest))
    return offsets[index], smallest[index]


def eye_width(pulse, levels, centre, step=STEP, unit_interval=prbs.UNIT_INTERVAL, resolution=0.25e-12, kickback=0.0,
              curve=None):
    """Width in UI of the phases around centre at which the smallest ISI-only eye is open, scanned
    one UI either side."""
    offsets = centre + np.arange(-unit_interval, unit_interval, resolution)
    smallest = [eye_heights(symbol_samples(pulse, levels, offset, step, unit_interval, kickback=kickback, curve=curve),
                            levels).min()
                for offset in offsets]
    return measure.open_width(offsets, smallest) / unit_interval
