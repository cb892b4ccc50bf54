import argparse
import re
import subprocess
import sys

from quoinrx import blocks, spice

DECK = spice.ROOT / "benches" / "slicer_gain.sp"
NAMES = {0: "0", 34: "34", -34: "minus_34", 50: "50"}


def bias_code(corner, rate=16, text=None):
    """The deck's integrator bias code of the corner at the rate."""
    text = DECK.read_text() if text is None else text
    name = f"bias_code_{corner}" if rate == 16 else f"bias_code_{corner}_{rate}"
    found = re.findall(rf"^\.param {name}=(\d+)\n", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{DECK.name} sets no single line .param {name}=")
    return int(found[0])


def summary(gains):
    """Printed figures from the gains by signed code: each gain, each G(0)/G(c) and the strongarm slope."""
    missing = [code for code in NAMES if code not in gains]
    if missing:
        raise ValueError(f"no gain at codes {missing}")
    slope = blocks.strongarm_slope(gains)
    printed = {f"gain_code_{NAMES[code]}": gains[code] for code in NAMES}
    for code in NAMES:
        if code:
            printed[f"ratio_{NAMES[code]}"] = gains[0] / gains[code]
    printed["strongarm_slope"] = slope
    return printed


def run(corner, rate=16):
    setting = blocks.Setting.from_environment(corner, "gain")
    return summary(blocks.slicer_gains(setting, bias_code(setting.corner, rate), rate))


def main():
    parser = argparse.ArgumentParser(description="slicer gain from its input to the strongarm's input at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", type=int, choices=sorted(blocks.RATE_BITS), default=16)
    args = parser.parse_args()
    try:
        figures = run(args.corner, args.rate)
    except (spice.SimulationError, ValueError, OSError, KeyError, subprocess.TimeoutExpired) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
