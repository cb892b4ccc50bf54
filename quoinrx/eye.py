from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.signal import lfilter
from scipy.special import ndtr, ndtri

from quoinrx import measure, model, prbs

TARGET_RATE = 1e-12
INPUT_NOISE = 0.5e-3
JITTER_UI = 0.01
RESOLUTION = 0.25e-12
# the jitter quadrature ends 9 sigma out, where the tail is 1e-19
JITTER_REACH = 9.0
BISECTIONS = 40
# the bathtub's threshold search starts 40 sigma outside the clouds, where the rate is below 1e-300
THRESHOLD_REACH = 40.0
THRESHOLD_BISECTIONS = 50
UNIT_INTERVAL = prbs.UNIT_INTERVAL


@dataclass
class Eye:
    """A statistical eye at one sampling phase (seconds after the symbol start): the heights of the
    lower, middle and upper eye at the target rate before the offset, the residual offset, and the
    width in UI of the phases where the smallest net height is open."""
    phase: float
    heights: np.ndarray
    offset: float
    width: float

    @property
    def net_heights(self):
        return self.heights - 2 * self.offset

    @property
    def height(self):
        return float(self.net_heights.min())


def check_pulse(pulse):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2:
        raise ValueError("the pulse must be a 1-D array of at least two points")
    if not np.all(np.isfinite(pulse)) or not np.any(pulse):
        raise ValueError("the pulse holds NaN or infinite values or is all zero")
    return pulse


def check_levels(levels, every_level=True):
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("the symbol pattern is empty")
    if not np.all(np.isin(levels, measure.LEVELS)):
        raise ValueError(f"the pattern holds symbols outside the levels {measure.LEVELS}")
    if every_level and not all(np.any(levels == level) for level in measure.LEVELS):
        raise ValueError("a level has no symbol in the pattern")
    return levels.astype(float)


def check_conditions(noise, jitter, memory, kickback, allow_quiet=False):
    if not np.isfinite(noise) or noise < 0 or (noise == 0 and not allow_quiet):
        raise ValueError(f"an input noise of {noise} V rms is not allowed")
    if not np.isfinite(jitter) or jitter < 0:
        raise ValueError(f"a jitter of {jitter} UI rms is not allowed")
    if not np.isfinite(memory) or not 0 <= memory < 1:
        raise ValueError(f"a held-node memory of {memory} is not a fraction below 1")
    if not np.isfinite(kickback):
        raise ValueError(f"a kickback of {kickback} is not a number")


def held(samples, memory):
    """The slicer's samples for a periodic pattern, the hold node keeping memory of its own sample
    before, which in a half-rate path is the symbol 2 UI back: z[n] = (1 - m) x[n] + m z[n - 2],
    solved over the period as z[n] = (1 - m) / (1 - m^P) * sum over j < P of m^j x[n - 2 j]."""
    samples = np.asarray(samples, dtype=float)
    if memory == 0:
        return samples
    period = samples.shape[-1]
    total = np.zeros_like(samples)
    for j in range(period):
        total += memory ** j * np.roll(samples, 2 * j, axis=-1)
    return (1 - memory) / (1 - memory ** period) * total


def jitter_weights(sigma, resolution):
    """Phase offsets of the jitter quadrature on the scan's own grid and their Gaussian weights."""
    if sigma == 0:
        return np.zeros(1), np.ones(1)
    reach = int(np.ceil(JITTER_REACH * sigma / resolution))
    taps = resolution * np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (taps / sigma) ** 2)
    return taps, weights / weights.sum()


def edge_bounds(spread, weights, noise, rate):
    """Bounds on each sample's lower edge. A tap of weight w alone reaches the rate at
    y + noise ndtri(rate / w), which bounds the edge from above, and no tap passes rate / T (T taps)
    below y + noise ndtri(rate / (T w)), which bounds it from below."""
    with np.errstate(divide="ignore"):
        alone = np.where(weights > rate, ndtri(np.minimum(rate / weights, 1.0)), np.inf)
        shared = np.where(weights > rate / weights.size, ndtri(np.minimum(rate / (weights.size * weights), 1.0)), np.inf)
    return (spread + noise * shared).min(axis=-1), (spread + noise * alone).min(axis=-1)


def lower_edge(spread, weights, noise, rate, low, high):
    """Voltage below which each sample falls with probability rate, the sample being a mixture over
    the jitter taps (last axis) of Gaussians of the given noise, by bisection between low and high."""
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        below = ndtr((middle[..., np.newaxis] - spread) / noise) @ weights < rate
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return (low + high) / 2


def cloud_edge(spread, weights, noise, rate):
    """Lowest lower edge over the symbols of a cloud (second axis), at each phase. Only a symbol whose
    lower bound lies under every symbol's upper bound can hold the lowest edge, so only those are
    solved, each distinct one once."""
    low, high = edge_bounds(spread, weights, noise, rate)
    rows, columns = np.nonzero(low <= high.min(axis=-1, keepdims=True))
    distinct, first, inverse = np.unique(spread[rows, columns], axis=0, return_index=True, return_inverse=True)
    edges = lower_edge(distinct, weights, noise, rate, low[rows, columns][first], high[rows, columns][first])
    edges = edges[inverse.reshape(-1)]
    lowest = np.full(spread.shape[0], np.inf)
    np.minimum.at(lowest, rows, edges)
    return lowest


def scan(pulse, levels, first, count, noise=INPUT_NOISE, jitter=JITTER_UI, memory=0.0, kickback=0.0, curve=None,
         rate=TARGET_RATE, resolution=RESOLUTION, step=model.STEP, unit_interval=UNIT_INTERVAL):
    """Phases first + i * resolution for i < count, and the heights of the three eyes at each at the
    target error rate.

    The sample of each symbol of the periodic pattern is the CTLE output of model.symbol_samples,
    every cursor of the pulse included with the compression curve and the kickback, passed through
    the hold node's memory. Jitter is a Gaussian of jitter UI rms on the sampling instant, taken by
    quadrature over the phase grid, and the noise a Gaussian of noise volts rms at the input. Every
    symbol is held to the rate by itself, so a cloud's inner edge is its worst symbol's quantile and
    each height is the upper cloud's lower edge less the lower cloud's upper edge. With one cursor
    and no jitter that is the ISI-only height less 2 Q(rate) noise. The previous sample in the memory
    term is taken at the same jitter as the present one."""
    pulse = check_pulse(pulse)
    levels = check_levels(levels)
    check_conditions(noise, jitter, memory, kickback)
    if not 0 < rate < 0.5:
        raise ValueError(f"an error rate of {rate} is not a probability below one half")
    phases, spread, weights = jittered_samples(pulse, levels, first, count, jitter, memory, kickback, curve,
                                               resolution, step, unit_interval)
    heights = [cloud_edge(spread[:, levels == upper], weights, noise, rate)
               + cloud_edge(-spread[:, levels == lower], weights, noise, rate)
               for lower, upper in zip(measure.LEVELS[:-1], measure.LEVELS[1:])]
    return phases, np.column_stack(heights)


def jittered_samples(pulse, levels, first, count, jitter, memory, kickback, curve, resolution, step, unit_interval):
    """Phases first + i * resolution for i < count, the held sample of each symbol at each phase and
    its jitter taps (phase, symbol, tap), and the taps' weights."""
    if not count >= 1 or not resolution > 0:
        raise ValueError("a scan needs at least one phase and a positive resolution")
    taps, weights = jitter_weights(jitter * unit_interval, resolution)
    reach = taps.size // 2
    phases = first + resolution * np.arange(-reach, count + reach)
    samples = np.array([model.symbol_samples(pulse, levels, phase, step, unit_interval, kickback=kickback,
                                             curve=curve) for phase in phases])
    spread = sliding_window_view(held(samples, memory), taps.size, axis=0)
    return phases[reach:reach + count], spread, weights


def worst_share(distance, weights, noise):
    """Largest share over symbols (second axis) of a jitter mixture (last axis) of Gaussians that
    lies beyond distance, at each phase."""
    return (ndtr(distance / noise) @ weights).max(axis=-1)


def closing_rate(upper, lower, weights, noise, offset):
    """Error rate at which one eye closes at each phase: the smallest over thresholds of the larger
    of two rates, that of the worst upper symbol falling below the threshold plus the offset and that
    of the worst lower symbol rising above it less the offset. The two rates cross at that threshold,
    which is found by bisection. A rate below about 1e-300 reads as zero."""
    margin = offset + THRESHOLD_REACH * noise
    low = np.minimum(upper.min(axis=(1, 2)), lower.min(axis=(1, 2))) - margin
    high = np.maximum(upper.max(axis=(1, 2)), lower.max(axis=(1, 2))) + margin
    for _ in range(THRESHOLD_BISECTIONS):
        middle = (low + high) / 2
        threshold = middle[:, np.newaxis, np.newaxis]
        rising = worst_share(threshold + offset - upper, weights, noise) \
            < worst_share(lower - threshold + offset, weights, noise)
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    threshold = ((low + high) / 2)[:, np.newaxis, np.newaxis]
    return np.maximum(worst_share(threshold + offset - upper, weights, noise),
                      worst_share(lower - threshold + offset, weights, noise))


def bathtub(pulse, levels, first, count, offset=0.0, noise=INPUT_NOISE, jitter=JITTER_UI, memory=0.0, kickback=0.0,
            curve=None, resolution=RESOLUTION, step=model.STEP, unit_interval=UNIT_INTERVAL):
    """Phases first + i * resolution for i < count, and at each the error rate at which each of the
    three eyes, net of twice the offset, closes. An eye that scan finds open at a rate is open at
    every phase where its rate here lies below that rate, because the samples, noise and jitter are
    those of scan and each symbol is held to the rate by itself."""
    pulse = check_pulse(pulse)
    levels = check_levels(levels)
    check_conditions(noise, jitter, memory, kickback)
    if not np.isfinite(offset) or offset < 0:
        raise ValueError(f"a residual offset of {offset} V is not allowed")
    phases, spread, weights = jittered_samples(pulse, levels, first, count, jitter, memory, kickback, curve,
                                               resolution, step, unit_interval)
    rates = [closing_rate(spread[:, levels == upper], spread[:, levels == lower], weights, noise, offset)
             for lower, upper in zip(measure.LEVELS[:-1], measure.LEVELS[1:])]
    return phases, np.column_stack(rates)


def bathtub_width(phases, rates, rate=TARGET_RATE):
    """Width, in the units of phases, of the open run of the worst eye at rate that holds the
    lowest rate, each end interpolated on the logarithm of the rate."""
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if rates.ndim != 2 or rates.shape[0] != phases.size or phases.size < 2 or not 0 < rate < 0.5:
        raise ValueError("a bathtub needs a rate for each eye at every phase and a target rate below one half")
    if np.any(~np.isfinite(rates)) or np.any(rates < 0) or np.any(rates > 1) or np.any(np.diff(phases) <= 0):
        raise ValueError("the bathtub's rates are not probabilities or its phases do not rise")
    worst = np.maximum(rates.max(axis=1), np.finfo(float).tiny)
    return measure.open_width(phases, np.log(rate) - np.log(worst))


def heights_at(pulse, levels, phase, **conditions):
    """Heights of the three eyes at the target rate at one phase."""
    return scan(pulse, levels, phase, 1, **conditions)[1][0]


def best_phase(pulse, levels, step=model.STEP, unit_interval=UNIT_INTERVAL, resolution=RESOLUTION, **conditions):
    """Phase of the largest smallest height at the target rate, searched half a symbol either side
    of the pulse peak, the earliest of equal ones."""
    pulse = check_pulse(pulse)
    first = np.argmax(pulse) * step - unit_interval / 2
    count = int(round(unit_interval / resolution))
    phases, heights = scan(pulse, levels, first, count, resolution=resolution, step=step, unit_interval=unit_interval,
                           **conditions)
    index = int(np.argmax(heights.min(axis=1)))
    return float(phases[index]), heights[index]


def width(pulse, levels, centre, offset=0.0, resolution=RESOLUTION, unit_interval=UNIT_INTERVAL, **conditions):
    """Width in UI of the phases around centre where the smallest height at the target rate, net
    of twice the offset, is open, scanned one UI either side."""
    count = int(round(2 * unit_interval / resolution))
    phases, heights = scan(pulse, levels, centre - unit_interval, count, resolution=resolution,
                           unit_interval=unit_interval, **conditions)
    return measure.open_width(phases, heights.min(axis=1) - 2 * offset) / unit_interval


def evaluate(pulse, levels, phase=None, offset=0.0, **conditions):
    """The statistical eye at phase, or at the best phase where none is given, net of offset."""
    if not np.isfinite(offset) or offset < 0:
        raise ValueError(f"a residual offset of {offset} V is not allowed")
    if phase is None:
        phase, heights = best_phase(pulse, levels, **conditions)
    else:
        heights = heights_at(pulse, levels, phase, **conditions)
    return Eye(phase, heights, offset, width(pulse, levels, phase, offset, **conditions))


def choose(pulses, levels, **conditions):
    """Peaking code whose best phase gives the largest smallest height at the target rate, the
    lowest of equal ones, and that phase."""
    if len(pulses) == 0:
        raise ValueError("no pulse to choose from")
    best = [best_phase(pulse, levels, **conditions) for pulse in pulses]
    code = int(np.argmax([heights.min() for _, heights in best]))
    return code, best[code][0]


def ctle_centres(pulse, levels, centre, kickback=0.0, curve=None, resolution=RESOLUTION, step=model.STEP,
                 unit_interval=UNIT_INTERVAL):
    """Middle of the open phases of each of the three ISI-only eyes at the CTLE output, in seconds
    after the symbol start, scanned one UI either side of centre. None for a closed eye."""
    pulse = check_pulse(pulse)
    phases = centre + np.arange(-unit_interval, unit_interval, resolution)
    heights = np.array([model.eye_heights(model.symbol_samples(pulse, levels, phase, step, unit_interval,
                                                               kickback=kickback, curve=curve), levels)
                        for phase in phases])
    spans = [measure.open_span(phases, heights[:, eye]) for eye in range(3)]
    return [None if span is None else (span[0] + span[1]) / 2 for span in spans]


def decisions(levels, pulse, phase, memory, kickback, table, code, offset, seed, noise=INPUT_NOISE,
              jitter=JITTER_UI, curve=None, step=model.STEP, unit_interval=UNIT_INTERVAL):
    """Decisions of one slicer, 1 where its input lies above the threshold of its signed DAC code,
    for each symbol of a sequence that starts from a silent line.

    The input is the CTLE output of the pulse at phase plus a Gaussian jitter, summed over every
    cursor with the symbols before the first and after the last taken as 0, then the compression
    curve and the kickback of the sample 2 UI back, then the hold node's memory from a node at 0,
    z[n] = (1 - m) x[n] + m z[n - 2], then the slicer's offset and a Gaussian input noise. table is
    the code-to-threshold table (codes and thresholds in volts, each rising), interpolated at code,
    which is one code or one for each symbol. Jitter and noise come from seed, drawn the same for
    every code, so a fixed seed gives the same decisions."""
    levels = check_levels(levels, every_level=False)
    pulse = check_pulse(pulse)
    check_conditions(noise, jitter, memory, kickback, allow_quiet=True)
    codes, thresholds = (np.asarray(part, dtype=float) for part in table)
    if codes.ndim != 1 or codes.shape != thresholds.shape or codes.size < 2:
        raise ValueError("the code-to-threshold table needs codes and thresholds of equal length")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(thresholds))) or np.any(np.diff(codes) <= 0) \
            or np.any(np.diff(thresholds) <= 0):
        raise ValueError("the code-to-threshold table is garbled or does not rise")
    code = np.broadcast_to(np.asarray(code), levels.shape) if np.ndim(code) == 0 else np.asarray(code)
    if code.shape != levels.shape:
        raise ValueError(f"{code.size} codes for {levels.size} symbols")
    if np.any(code != np.round(code)) or np.any(code < codes[0]) or np.any(code > codes[-1]):
        raise ValueError(f"a code lies off the table's whole codes {codes[0]:.0f} to {codes[-1]:.0f}")
    if not np.isfinite(offset):
        raise ValueError(f"an offset of {offset} V is not a number")

    # random draws
    generator = np.random.default_rng(seed)
    instants = phase + generator.normal(0.0, jitter * unit_interval, levels.size)
    input_noise = generator.normal(0.0, noise, levels.size)

    # ctle output
    lags, _ = model.cursors(pulse, phase, step, unit_interval)
    grid = np.arange(pulse.size) * step
    linear = np.zeros(levels.size)
    for lag in lags[np.abs(lags) < levels.size]:
        shifted = np.zeros(levels.size)
        if lag >= 0:
            shifted[lag:] = levels[:levels.size - lag]
        else:
            shifted[:lag] = levels[-lag:]
        linear += np.interp(instants + lag * unit_interval, grid, pulse, left=0.0, right=0.0) * shifted
    output = linear * prbs.SWING / 6.0
    if curve is not None:
        output = model.compress(output, curve)
    output = output + kickback * np.concatenate([np.zeros(2), output[:-2]])[:levels.size]

    # hold node and slicer
    sample = lfilter([1 - memory], [1, 0, -memory], output)
    return (sample + offset + input_noise > np.interp(code, codes, thresholds)).astype(int)
