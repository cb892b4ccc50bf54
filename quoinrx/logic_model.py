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
KEYS = ("generated", "corner", "kickback", "memory", "bias_code", "l1_input_mv", "table_codes",
        "table_thresholds_mv", "offset_mv", "slicer_noise_mv_rms", "channels", "compression")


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

    Each slicer decides 1 when its input plus noise exceeds its code's threshold plus its mismatch
    offset. The four slicers of a half sample the same symbol, so they share the input noise, and each
    adds its own noise. In trim the input is shorted, so only offset and noise remain."""

    def __init__(self, corner, length, seed, offsets=None, l1_offset=None, l1_noise=True):
        self.corner = corner
        self.l1_noise = l1_noise
        self.length = length
        self.random = np.random.default_rng(seed)
        drawn = self.random.normal(0.0, MISMATCH_SIGMA_MV, (len(HALVES), len(SLICERS)))
        self.offsets = {(half, slicer): float(drawn[h, s]) for h, half in enumerate(HALVES)
                        for s, slicer in enumerate(SLICERS)}
        self.offsets.update(offsets or {})
        self.l1_offset = float(self.random.normal(0.0, MISMATCH_SIGMA_MV)) if l1_offset is None else l1_offset
        self.cache = {}

    def samples(self, rate, peak):
        if (rate, peak) not in self.cache:
            self.cache[(rate, peak)] = self.corner.samples(self.length, rate, peak)
        return self.cache[(rate, peak)]

    def decide(self, first, codes, peak, rate, trim):
        """msb, lsb and error bits of the 16 symbols from symbol first on, with codes[(half, slicer)]
        signed."""
        index = (first + np.arange(SYMBOLS_PER_WORD)) % PATTERN.size
        inputs = np.zeros(SYMBOLS_PER_WORD) if trim else self.samples(rate, peak)[index]
        inputs = inputs + self.random.normal(0.0, INPUT_NOISE_MV, SYMBOLS_PER_WORD)
        limits = np.array([[self.corner.threshold(codes[(half, slicer)]) + self.offsets[(half, slicer)]
                            for slicer in SLICERS] for half in HALVES])
        halves = np.arange(SYMBOLS_PER_WORD) % 2
        noisy = inputs[:, np.newaxis] + self.random.normal(0.0, self.corner.slicer_noise, (SYMBOLS_PER_WORD, 4))
        decisions = (noisy > limits[halves]).astype(int)
        msb, lsb = thermometer_bits(decisions[:, 0], decisions[:, 1], decisions[:, 2])
        return msb, lsb, decisions[:, 3]

    def l1(self, rate, bias_code, chop):
        noise = self.random.normal(0.0, self.corner.slicer_noise) if self.l1_noise else 0.0
        return l1_reading(self.corner.l1_input_at(rate, bias_code), chop, self.l1_offset, noise)


def l1_reading(difference, chop, offset=0.0, noise=0.0):
    """L1's output, 1 when the replica's summer lies above vref at its input by difference mV.
    The chopper swaps the input, not the offset."""
    return int(difference * (-1 if chop else 1) + offset + noise > 0)


def ideal_trim(corner, offset):
    """Fractional code that cancels a slicer's mismatch offset in mV."""
    return corner.code_at(-offset)


def ideal_code(corner, threshold, offset):
    """Fractional code that puts a slicer with the given mismatch offset at threshold mV."""
    return corner.code_at(threshold - offset)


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
