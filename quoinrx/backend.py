import argparse
import sys

from quoinrx import prbs, words

SYMBOLS = 128
UNIT_INTERVAL = prbs.UNIT_INTERVAL
FIRST_SAMPLE = 1295e-12
EDGE = 15e-12
ERROR_SEED = 0x63
# symbols before this one settle at the latest output time and the rest at the earliest, so the
# bench reads setup in the first part and hold in the second
SWITCH_SYMBOL = 64
SLICERS = ("t_low", "t_mid", "t_high", "flag")
THERMOMETER = {-3: (0, 0, 0), -1: (1, 0, 0), 1: (1, 1, 0), 3: (1, 1, 1)}


def sent_codes():
    """Gray code of each sent symbol, msb first, as the word reader takes them."""
    return [2 * msb + lsb for msb, lsb in (prbs.GRAY_BITS[int(level)] for level in prbs.prbs7_levels(SYMBOLS))]


def sent_errors():
    return [int(bit) for bit in prbs.prbs7_bits(SYMBOLS, ERROR_SEED)]


def crossing(symbol, earliest, latest):
    """Instant at which a slicer output crosses mid-level with the decision of a symbol: its latch
    clock, one UI after its sampling instant, plus the output time."""
    if not 0 < earliest < latest < UNIT_INTERVAL:
        raise ValueError(f"output times {earliest:g} s and {latest:g} s are not 0 < earliest < latest < 1 UI")
    delay = latest if symbol < SWITCH_SYMBOL else earliest
    return FIRST_SAMPLE + (symbol + 1) * UNIT_INTERVAL + delay


def levels():
    """Per half, the four slicer outputs of each of its symbols, half a holding the even ones."""
    symbols = prbs.prbs7_levels(SYMBOLS)
    errors = sent_errors()
    halves = {}
    for half, first in (("a", 0), ("b", 1)):
        numbers = range(first, SYMBOLS, 2)
        outputs = [THERMOMETER[int(symbols[number])] + (errors[number],) for number in numbers]
        halves[half] = (list(numbers), outputs)
    return halves


def picoseconds(instant):
    return f"{round(instant * 1e12, 3):g}p"


def waveform(numbers, values, earliest, latest):
    """PWL points of one output, low before the first symbol, a 15 ps ramp centred on each change."""
    points = ["0 0"]
    level = 0
    for number, value in zip(numbers, values):
        if value == level:
            continue
        middle = crossing(number, earliest, latest)
        points.append(f"{picoseconds(middle - EDGE / 2)} {'{vdd}' if level else '0'}")
        points.append(f"{picoseconds(middle + EDGE / 2)} {'{vdd}' if value else '0'}")
        level = value
    return " ".join(points)


def sources(earliest, latest):
    """Deck lines of the eight slicer outputs, each a PWL source behind 1 kohm."""
    lines = []
    for half, (numbers, outputs) in levels().items():
        for index, slicer in enumerate(SLICERS):
            net = f"{slicer}_{half}"
            values = [output[index] for output in outputs]
            lines.append(f"v{net} {net}_source 0 pwl({waveform(numbers, values, earliest, latest)})")
            lines.append(f"r{net} {net}_source {net} 1k")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer output sources of the backend bench")
    parser.add_argument("--earliest", required=True, help="earliest output time after the latch clock, ff window bench")
    parser.add_argument("--latest", required=True, help="latest output time after the latch clock, ss window bench")
    args = parser.parse_args(argv)
    try:
        lines = sources(words.seconds(args.earliest), words.seconds(args.latest))
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
