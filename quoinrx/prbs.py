from pathlib import Path

import numpy as np

UNIT_INTERVAL = 62.5e-12
PERIOD_SYMBOLS = 127
DEFAULT_SEED = 0x7F

SWING = 0.4
EDGE = 15e-12
COMMON_MODE = 0.45

GRAY_LEVEL = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
GRAY_BITS = {level: bits for bits, level in GRAY_LEVEL.items()}


def _binary(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def prbs7_bits(count, seed=DEFAULT_SEED):
    """Bits of x^7 + x^6 + 1. The seed is the register, its msb the oldest bit."""
    if not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"seed {seed!r} is not a non-zero 7-bit value")
    if count < 0:
        raise ValueError("count must not be negative")
    state = int(seed)
    bits = np.empty(count, dtype=int)
    for i in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[i] = bit
    return bits


def bits_to_levels(bits):
    bits = _binary(bits, "bits")
    if bits.size % 2:
        raise ValueError("an odd number of bits makes no whole symbol")
    return np.array([GRAY_LEVEL[(int(msb), int(lsb))] for msb, lsb in bits.reshape(-1, 2)])


def levels_to_bits(levels):
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError("levels must be a non-empty sequence")
    try:
        return np.array([GRAY_BITS[int(level)] for level in levels]).reshape(-1)
    except KeyError as error:
        raise ValueError(f"level {error.args[0]} is not a PAM4 level") from None


def prbs7_levels(count, seed=DEFAULT_SEED):
    """PAM4 symbols from pairs of PRBS7 bits, the first bit the msb."""
    return bits_to_levels(prbs7_bits(2 * count, seed))


def thermometer(levels):
    """Ideal slicer outputs (t_low, t_mid, t_high) for each level."""
    levels = np.asarray(levels)
    levels_to_bits(levels)
    return (levels > -2).astype(int), (levels > 0).astype(int), (levels > 2).astype(int)


def decode_thermometer(t_low, t_mid, t_high):
    """msb = t_mid and lsb = t_low xor t_high, as the thermometer decoder does."""
    t_low = _binary(t_low, "t_low")
    t_mid = _binary(t_mid, "t_mid")
    t_high = _binary(t_high, "t_high")
    if not t_low.size == t_mid.size == t_high.size:
        raise ValueError("thermometer outputs differ in length")
    return t_mid, t_low ^ t_high


def encode_thermometer(msb, lsb):
    """Thermometer code of the Gray pair, the inverse of decode_thermometer."""
    msb = _binary(msb, "msb")
    lsb = _binary(lsb, "lsb")
    if msb.size != lsb.size:
        raise ValueError("msb and lsb differ in length")
    return thermometer(bits_to_levels(np.column_stack([msb, lsb]).reshape(-1)))


def transmitter_waveform(levels, delay=0.0, unit_interval=UNIT_INTERVAL, swing=SWING, edge=EDGE,
                         common_mode=COMMON_MODE):
    """Open-circuit far-end voltages (time, p, n) behind 50 ohm per side.

    swing is the peak-to-peak differential voltage into a matched 100 ohm load, so the open-circuit
    source swings twice that. Edges are linear ramps of length edge (0 to 100 %) centred on the symbol
    boundaries, so symbol k is settled around delay + (k + 0.5) * unit_interval. The output rests at
    the common mode before delay.
    """
    levels = np.asarray(levels)
    levels_to_bits(levels)
    if not 0 < edge < unit_interval:
        raise ValueError("edge must be shorter than a unit interval")
    if delay < edge / 2:
        raise ValueError("delay must leave room for the first half edge")
    amplitude = levels * swing / 3.0
    times = [0.0]
    values = [0.0]
    for k, value in enumerate(amplitude):
        if value == values[-1]:
            continue
        boundary = delay + k * unit_interval
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [values[-1], value]
    time = np.array(times)
    differential = np.array(values)
    return time, common_mode + differential / 2, common_mode - differential / 2


def pwl_source(name, node, reference, time, voltage):
    """An ngspice PWL voltage source, one point a line."""
    lines = [f"V{name} {node} {reference} PWL("]
    lines += [f"+ {t:.6e} {v:.6f}" for t, v in zip(time, voltage)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_transmitter(path, levels, delay, plus="tx_source_p", minus="tx_source_n", reference="0", **options):
    """Writes the p and n sources for the far end to an include file."""
    time, plus_voltage, minus_voltage = transmitter_waveform(levels, delay, **options)
    text = pwl_source("tx_p", plus, reference, time, plus_voltage)
    text += pwl_source("tx_n", minus, reference, time, minus_voltage)
    Path(path).write_text(text)
    return text
