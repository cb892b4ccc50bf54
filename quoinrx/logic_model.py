import json

import numpy as np

from quoinrx import eye, model, prbs, spice

CASES = spice.ROOT / "tests" / "cases"
SLICERS = ("low", "mid", "high", "error")
HALVES = ("a", "b")
SYMBOLS_PER_WORD = 16
PATTERN = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
UNIT_INTERVALS = {16: prbs.UNIT_INTERVAL, 8: 2 * prbs.UNIT_INTERVAL}
MISMATCH_SIGMA_MV = 10.0
INPUT_NOISE_MV = 0.5
FULL_SCALE = 63
# the gain slope register, in 1/1024 a code
SLOPE_SCALE = 1024
# offsets in 1/64 codes, reciprocals in 2^-30
FRACTION = 64
RECIPROCAL = 2**30
KEYS = ("generated", "corner", "kickback", "memory", "bias_code", "l1_input_mv", "table_codes",
        "table_thresholds_mv", "offset_mv", "slicer_noise_mv_rms", "slicer_gains", "channels", "compression")


class ModelError(ValueError):
    pass


def load(corner, folder=CASES):
    path = folder / f"logic_model_{corner}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise ModelError(f"{path} cannot be read: {problem}") from None
    return Corner(data)


class Corner:
    """The model's parameters at one corner, as the logic cases generator wrote them."""

    def __init__(self, data):
        missing = [key for key in KEYS if key not in data]
        if missing:
            raise ModelError(f"the model parameters hold no {' '.join(missing)}")
        self.name = data["corner"]
        self.kickback = float(data["kickback"])
        self.memory = float(data["memory"])
        self.table_codes = np.array(data["table_codes"], dtype=float)
        self.table_thresholds = np.array(data["table_thresholds_mv"], dtype=float)
        if (self.table_codes.size < 2 or self.table_codes.shape != self.table_thresholds.shape
                or self.table_codes[0] > -FULL_SCALE or self.table_codes[-1] < FULL_SCALE
                or np.any(np.diff(self.table_codes) <= 0) or np.any(np.diff(self.table_thresholds) <= 0)):
            raise ModelError("the code-to-threshold table does not rise over every code")
        self.l1_input = {int(rate): np.array(errors, dtype=float) for rate, errors in data["l1_input_mv"].items()}
        if any(errors.size != 16 or np.any(np.diff(errors) >= 0) for errors in self.l1_input.values()):
            raise ModelError("the replica's l1 input does not fall over 16 bias codes")
        self.slicer_noise = max(data["slicer_noise_mv_rms"].values())
        self.gain_magnitudes, self.gain_ratios = gain_ratios(data["slicer_gains"])
        self.channels = data["channels"]
        self.curves = {int(code): (np.array(curve["linear_mv"]) * 1e-3, np.array(curve["output_mv"]) * 1e-3)
                       for code, curve in data["compression"].items()}
        if not self.curves:
            raise ModelError("the model parameters hold no compression curve")
        values = [self.kickback, self.memory, self.slicer_noise]
        if not all(np.isfinite(values)) or self.slicer_noise <= 0:
            raise ModelError("the kickback, memory or slicer noise is not a number")

    def threshold(self, code):
        """Input-referred threshold in mV of a signed DAC code, offset without mismatch included."""
        return np.interp(code, self.table_codes, self.table_thresholds)

    def code_at(self, threshold):
        """Fractional signed code whose threshold is the given mV."""
        return float(np.interp(threshold, self.table_thresholds, self.table_codes))

    def gain_ratio(self, code):
        """G(0)/G(code), the factor by which the StrongARM's offset at code 0 grows at a signed code.
        It is linear in |code| between the measured magnitudes and continues along its last segment
        beyond the largest."""
        magnitude = np.abs(np.asarray(code, dtype=float))
        magnitudes, ratios = self.gain_magnitudes, self.gain_ratios
        slope = (ratios[-1] - ratios[-2]) / (magnitudes[-1] - magnitudes[-2])
        beyond = ratios[-1] + slope * (magnitude - magnitudes[-1])
        return np.where(magnitude > magnitudes[-1], beyond, np.interp(magnitude, magnitudes, ratios))

    def entry(self, length, rate):
        key = f"{length}mm_{rate}gbd"
        if key not in self.channels:
            raise ModelError(f"the model parameters at {self.name} hold no channel {key}")
        return self.channels[key]

    def chosen_peak(self, length, rate):
        return int(self.entry(length, rate)["peak_code"])

    def curve(self, peak):
        """Compression curve at the measured code nearest the given one."""
        return self.curves[min(self.curves, key=lambda code: (abs(code - peak), code))]

    def samples(self, length, rate, peak):
        """Slicer input in mV for each symbol of PATTERN: the cursors summed over the periodic pattern,
        the CTLE's compression, the kickback of the sample two symbols before and the held node's
        memory of its own sample before, which is the same two symbols back, as the eye takes them."""
        code = self.entry(length, rate)["codes"][peak]
        unit_interval = UNIT_INTERVALS[rate]
        pulse = np.array(code["cursors_mv"]) * 1e-3 / (prbs.SWING / 6.0)
        ctle = model.symbol_samples(pulse, PATTERN, -code["first_lag"] * unit_interval, step=unit_interval,
                                    unit_interval=unit_interval, kickback=self.kickback, curve=self.curve(peak))
        return eye.held(ctle, self.memory) * 1e3

    def plus_three_median(self, length, rate, peak):
        return float(np.median(self.samples(length, rate, peak)[PATTERN == 3]))

    def l1_input_at(self, rate, code):
        return float(self.l1_input[rate][code])


def gain_table(gains):
    """The gain bench's table of signed code to gain, checked: code 0 and at least one other, every
    gain a positive number, every code within the DAC's range."""
    try:
        table = {int(code): float(gain) for code, gain in gains.items()}
    except (AttributeError, TypeError, ValueError):
        raise ModelError(f"the slicer gain table {gains!r} is garbled") from None
    if 0 not in table or len(table) < 2:
        raise ModelError("the slicer gain table holds no gain at code 0 and another code")
    if any(not np.isfinite(gain) or gain <= 0 for gain in table.values()):
        raise ModelError("the slicer gain table holds a gain that is not a positive number")
    if any(abs(code) > FULL_SCALE for code in table):
        raise ModelError(f"the slicer gain table holds a code beyond {FULL_SCALE}")
    return table


def gain_ratios(gains):
    """Code magnitudes and G(0)/G(code) at each. Where both signs of a magnitude were measured, their
    gains are averaged."""
    table = gain_table(gains)
    magnitudes = sorted({abs(code) for code in table})
    ratios = [table[0] / np.mean([table[code] for code in {magnitude, -magnitude} if code in table])
              for magnitude in magnitudes]
    return np.array(magnitudes, dtype=float), np.array(ratios)


def divided(numerator, denominator):
    """Integer quotient rounded half away from zero, for a positive denominator, as the logic rounds."""
    quotient = (abs(numerator) + denominator // 2) // denominator
    return quotient if numerator >= 0 else -quotient


def solved_code(trim, swapped_trim, slope, target):
    """The code at which a slicer's threshold lands on the plain DAC's threshold at target c, from the
    trims found with swap low (t0) and high (t1) and the gain slope k, with every quantity in codes.

    The threshold at code a and swap s is a + p + s S (1 + k|a|/1024), p the pair's offset and S the
    StrongARM's, both referred to the input at code 0. The two trims give S = -(t0 - t1) 1024 / (2048
    + k(|t0| + |t1|)) and p = -(t0 + t1)/2 - S k (|t0| - |t1|)/2048, and the code solves a + p + S + S k
    |a|/1024 = c. S and p are held in 1/64 codes and the quotient by 1 + S k sign(a)/1024 is taken
    through its reciprocal in 2^-30, as the logic takes it. A reciprocal whose divisor falls under a
    half is taken at a half, and the code is clamped to the DAC's range."""
    fraction = FRACTION
    strongarm = divided(-(trim - swapped_trim) * SLOPE_SCALE * fraction,
                        2 * SLOPE_SCALE + slope * (abs(trim) + abs(swapped_trim)))
    pair = (divided(-(trim + swapped_trim) * fraction, 2)
            - divided(strongarm * slope * (abs(trim) - abs(swapped_trim)), 2 * SLOPE_SCALE))
    numerator = target * fraction - pair - strongarm
    sign = 1 if numerator >= 0 else -1
    divisor = max(SLOPE_SCALE * fraction + sign * strongarm * slope, SLOPE_SCALE * fraction // 2)
    code = divided(numerator * divided(RECIPROCAL, divisor), RECIPROCAL // SLOPE_SCALE)
    return max(-FULL_SCALE, min(FULL_SCALE, code))


def thermometer_bits(t_low, t_mid, t_high):
    """msb and lsb of the Gray pair that the decoder makes of three decisions."""
    return t_mid, t_low ^ t_high


def pack_halves(msb, lsb, error):
    """The four demux words (half a then half b, first eight symbols then last eight) that rx_word turns
    into one word, from 16 symbols in order: each half gives four symbols a group as {msb, lsb, error}
    in bits 3 slot + 2 down to 3 slot, half a the even symbols."""
    msb, lsb, error = (np.asarray(bits, dtype=int) for bits in (msb, lsb, error))
    if not msb.size == lsb.size == error.size == SYMBOLS_PER_WORD:
        raise ModelError(f"a word takes {SYMBOLS_PER_WORD} symbols")
    groups = []
    for group in range(2):
        for half in range(2):
            value = 0
            for slot in range(4):
                symbol = 8 * group + 2 * slot + half
                value |= (int(msb[symbol]) << (3 * slot + 2)) | (int(lsb[symbol]) << (3 * slot + 1)) \
                    | (int(error[symbol]) << (3 * slot))
            groups.append(value)
    return groups


class Receiver:
    """The slicers and the replica's L1 at one corner, with seeded mismatch and noise.

    Each slicer has an integrator pair offset, which refers to the input alike at every code, and a
    StrongARM offset, given as referred to the input at code 0 and grown at other codes by the gain
    ratio G(0)/G(code). Swap reverses the StrongARM's inputs, so the StrongARM offset changes sign
    against the input and the decision inverts. A slicer decides 1, before any inversion, when its
    input plus noise exceeds its code's threshold plus both offsets. The four slicers of a half sample
    the same symbol, so they share the input noise, and each adds its own noise. In trim the input is
    shorted, so only offset and noise remain."""

    def __init__(self, corner, length, seed, pair_offsets=None, strongarm_offsets=None, l1_offset=None,
                 l1_noise=True):
        self.corner = corner
        self.l1_noise = l1_noise
        self.length = length
        self.random = np.random.default_rng(seed)

        # pair offsets, l1's and then the strongarms', every one drawn whatever a case forces
        self.pair_offsets = self.draw(pair_offsets)
        drawn = float(self.random.normal(0.0, MISMATCH_SIGMA_MV))
        self.l1_offset = drawn if l1_offset is None else l1_offset
        self.strongarm_offsets = self.draw(strongarm_offsets)
        self.cache = {}

    def draw(self, forced):
        drawn = self.random.normal(0.0, MISMATCH_SIGMA_MV, (len(HALVES), len(SLICERS)))
        offsets = {(half, slicer): float(drawn[h, s]) for h, half in enumerate(HALVES)
                   for s, slicer in enumerate(SLICERS)}
        unknown = set(forced or {}) - set(offsets)
        if unknown:
            raise ModelError(f"no slicer is named {sorted(unknown)}")
        offsets.update(forced or {})
        return offsets

    def offset(self, key, code, swap):
        """Input-referred offset in mV of a slicer at a signed code, with swap low (0) or high (1)."""
        sign = -1.0 if swap else 1.0
        return self.pair_offsets[key] + sign * self.strongarm_offsets[key] * float(self.corner.gain_ratio(code))

    def samples(self, rate, peak):
        if (rate, peak) not in self.cache:
            self.cache[(rate, peak)] = self.corner.samples(self.length, rate, peak)
        return self.cache[(rate, peak)]

    def decide(self, first, codes, peak, rate, trim, swap):
        """msb, lsb and error bits of the 16 symbols from symbol first on, with codes[(half, slicer)]
        signed and every slicer's decision inverted while swap is high."""
        index = (first + np.arange(SYMBOLS_PER_WORD)) % PATTERN.size
        inputs = np.zeros(SYMBOLS_PER_WORD) if trim else self.samples(rate, peak)[index]
        inputs = inputs + self.random.normal(0.0, INPUT_NOISE_MV, SYMBOLS_PER_WORD)
        limits = np.array([[self.corner.threshold(codes[(half, slicer)])
                            + self.offset((half, slicer), codes[(half, slicer)], swap)
                            for slicer in SLICERS] for half in HALVES])
        halves = np.arange(SYMBOLS_PER_WORD) % 2
        noisy = inputs[:, np.newaxis] + self.random.normal(0.0, self.corner.slicer_noise, (SYMBOLS_PER_WORD, 4))
        decisions = (noisy > limits[halves]).astype(int) ^ int(bool(swap))
        msb, lsb = thermometer_bits(decisions[:, 0], decisions[:, 1], decisions[:, 2])
        return msb, lsb, decisions[:, 3]

    def l1(self, rate, bias_code, chop):
        noise = self.random.normal(0.0, self.corner.slicer_noise) if self.l1_noise else 0.0
        return l1_reading(self.corner.l1_input_at(rate, bias_code), chop, self.l1_offset, noise)


def l1_reading(difference, chop, offset=0.0, noise=0.0):
    """L1's output, 1 when the replica's summer lies above vref at its input by difference mV.
    The chopper swaps the input, not the offset."""
    return int(difference * (-1 if chop else 1) + offset + noise > 0)


def ideal_code(corner, threshold, pair, strongarm, swap=0):
    """Fractional code that puts a slicer with the given pair and StrongARM offsets in mV at
    threshold mV, its decisions read through the inversion under swap. The StrongARM's part follows
    the code, so the code is read from a 0.01 code grid of the slicer's whole threshold."""
    codes = np.linspace(-FULL_SCALE, FULL_SCALE, 200 * FULL_SCALE + 1)
    sign = -1.0 if swap else 1.0
    thresholds = corner.threshold(codes) + pair + sign * strongarm * corner.gain_ratio(codes)
    if np.any(np.diff(thresholds) <= 0):
        raise ModelError(f"a StrongARM offset of {strongarm} mV leaves the slicer's threshold falling with code")
    return float(np.interp(threshold, thresholds, codes))


def ideal_trim(corner, pair, strongarm, swap=0):
    """Fractional code that cancels a slicer's offsets, with swap low or high."""
    return ideal_code(corner, 0.0, pair, strongarm, swap)


def level_mean(history, count=64, shortest=3):
    """Mean of the last count updates of a level sampled once a cycle over its search.

    Updates fall on a fixed grid of cycles, whose spacing is the commonest distance between two
    changes and whose phase is that of the changes. Every grid point counts as an update, read at
    that point, whether or not the level moved there. Only the last change may lie off the grid,
    because it applies the logic's own average. A spacing shorter than shortest cycles, the loop
    from code to word, is refused."""
    history = np.asarray(history, dtype=float)
    if history.ndim != 1 or not np.all(np.isfinite(history)):
        raise ModelError("the level history is garbled")
    changes = np.flatnonzero(np.diff(history)) + 1
    if changes.size < 3:
        raise ModelError("the level changed fewer than three times")
    spacings, counts = np.unique(np.diff(changes), return_counts=True)
    interval = int(spacings[np.argmax(counts)])
    if interval < shortest:
        raise ModelError(f"the level changes every {interval} cycles, inside the loop of {shortest}")
    phase = changes[0] % interval
    if np.any((changes[:-1] - phase) % interval):
        raise ModelError(f"the level changed off a grid of {interval} cycles")
    points = np.arange(phase, history.size, interval)[-count:]
    if points.size < count or points[0] < changes[0]:
        raise ModelError(f"the level history holds fewer than {count} updates")
    return float(history[points].mean())


def signed_code(sign, magnitude):
    """A slicer's code from its sign (1 positive) and 6-bit magnitude."""
    if sign not in (0, 1) or not 0 <= magnitude <= FULL_SCALE:
        raise ModelError(f"sign {sign} and magnitude {magnitude} make no code")
    return magnitude if sign else -magnitude
