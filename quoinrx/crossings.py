import argparse
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from quoinrx import spice

CROSSINGS = spice.ROOT / "benches" / "crossings.toml"
FOLDER = spice.ROOT / "build" / "corners"
PROCESSES = ("tt", "ss", "ff")
NUMBERS = ("vdd", "temp", "res_scale", "cap_scale")
# the specification's supply, temperature and passive spread; a crossing must stay inside them
RANGES = {"vdd": (0.665, 0.735), "temp": (0, 105), "res_scale": (0.85, 1.15), "cap_scale": (0.85, 1.15)}
FAR_CM = re.compile(r"^\.param far_cm=\S+\n", re.MULTILINE)
BIAS_CODE = re.compile(r"^\.param bias_code=\S+\n", re.MULTILINE)
CALIBRATION = "bias_calibration"
LISTS = ("benches", "far_end_benches", "calibrated_benches")


class CrossingError(ValueError):
    pass


def load(path=CROSSINGS):
    """The crossings of a file by name, and its bench lists."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CrossingError(f"{path} cannot be read: {problem}") from None
    found = {}
    for crossing in data.get("crossing", []):
        name = crossing.get("name")
        if not isinstance(name, str) or not name or name in found:
            raise CrossingError(f"{path} holds a crossing with no name or a name used twice ({name!r})")
        check(name, crossing)
        found[name] = crossing
    if not found:
        raise CrossingError(f"{path} holds no crossing")
    lists = {}
    for key in LISTS:
        names = data.get(key)
        if not isinstance(names, list) or not names or not all(isinstance(bench, str) for bench in names):
            raise CrossingError(f"{path} holds no list {key}")
        lists[key] = names
    for key in LISTS[:2]:
        calibrated = [bench for bench in lists[key] if bench in lists["calibrated_benches"]]
        if calibrated and (CALIBRATION not in lists[key]
                           or lists[key].index(CALIBRATION) > lists[key].index(calibrated[0])):
            raise CrossingError(f"{path} runs {calibrated[0]} before the {CALIBRATION} bench in {key}")
    return found, lists


def check(name, crossing):
    if crossing.get("process") not in PROCESSES:
        raise CrossingError(f"crossing {name} has process {crossing.get('process')!r}, not one of {', '.join(PROCESSES)}")
    for key in NUMBERS + (("far_cm",) if "far_cm" in crossing else ()):
        value = crossing.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingError(f"crossing {name} has {key} = {value!r}, not a number")
    for key, (low, high) in RANGES.items():
        if not low - 1e-9 <= crossing[key] <= high + 1e-9:
            raise CrossingError(f"crossing {name} has {key} = {crossing[key]}, outside {low} to {high}")
    if "far_cm" in crossing and not 0 < crossing["far_cm"] < crossing["vdd"]:
        raise CrossingError(f"crossing {name} has far_cm = {crossing['far_cm']}, outside the supply")


def header(name, crossing):
    corner = {"process": crossing["process"], "vdd": crossing["vdd"], "temp": crossing["temp"],
              "params": {"res_scale": crossing["res_scale"], "cap_scale": crossing["cap_scale"]}}
    return spice.corner_header(f"crossing {name}", corner)


def prepare(deck, name, path=CROSSINGS, bias=None):
    """The text of a bench deck and the header of a named crossing. A crossing with a far-end common
    mode sets the deck's own .param far_cm line, and a bias code given sets its .param bias_code line.
    A deck without exactly one such line is refused."""
    crossings, _ = load(path)
    if name not in crossings:
        raise CrossingError(f"{path} holds no crossing {name}")
    crossing = crossings[name]
    try:
        text = Path(deck).read_text()
    except OSError as problem:
        raise CrossingError(f"{deck} cannot be read: {problem}") from None
    if "far_cm" in crossing:
        lines = FAR_CM.findall(text)
        if len(lines) != 1:
            raise CrossingError(f"{deck} sets no single line .param far_cm=, so crossing {name} cannot move "
                                f"the far end's common mode")
        text = text.replace(lines[0], f".param far_cm={crossing['far_cm']:g}\n")
    if bias is not None:
        lines = BIAS_CODE.findall(text)
        if len(lines) != 1:
            raise CrossingError(f"{deck} sets no single line .param bias_code=")
        text = text.replace(lines[0], f".param bias_code={bias}\n")
    return text, header(name, crossing)


def cases(path=CROSSINGS):
    """Every bench and crossing pair of the set, the far-end crossings on the far-end benches alone."""
    crossings, lists = load(path)
    pairs = []
    for name, crossing in crossings.items():
        benches = lists["far_end_benches"] if "far_cm" in crossing else lists["benches"]
        pairs += [(bench, name) for bench in benches]
    return pairs


def run_case(bench, name, path=CROSSINGS, folder=FOLDER, bias=None):
    deck = spice.ROOT / "benches" / f"{bench}.sp"
    deck_text, header_text = prepare(deck, name, path, bias)
    text = spice.compose(deck_text, header_text, spice.netlist())
    log = spice.run(text, Path(folder) / bench / name, bench)
    return spice.figures(log, spice.loop_measures(text))


def calibration_code(figures):
    code = figures.get("bias_code")
    if code is None or code != round(code) or not 0 <= code < 16:
        raise CrossingError(f"the {CALIBRATION} bench printed bias_code = {code}")
    return int(code)


def main():
    parser = argparse.ArgumentParser(description="run the bench set at every crossing of benches/crossings.toml")
    parser.add_argument("--bench", action="append", help="run this bench alone (repeatable)")
    parser.add_argument("--crossing", action="append", help="run this crossing alone (repeatable)")
    args = parser.parse_args()
    try:
        pairs = cases()
        calibrated = load()[1]["calibrated_benches"]
    except CrossingError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    pairs = [(bench, name) for bench, name in pairs
             if (not args.bench or bench in args.bench or (bench == CALIBRATION and set(args.bench) & set(calibrated)))
             and (not args.crossing or name in args.crossing)]
    if not pairs:
        print("no bench and crossing pair matches", file=sys.stderr)
        sys.exit(1)
    failed, codes = 0, {}
    for bench, name in pairs:
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            bias = None
            if bench in calibrated:
                if name not in codes:
                    raise CrossingError(f"the {CALIBRATION} bench gave no bias code at {name}")
                bias = codes[name]
            found = run_case(bench, name, bias=bias)
            if bench == CALIBRATION:
                codes[name] = calibration_code(found)
        except (spice.SimulationError, CrossingError, subprocess.TimeoutExpired) as error:
            failed += 1
            lines = [f"failed: {error}"]
        else:
            lines = [f"{figure} = {value:g}" for figure, value in found.items()]
            if bias is not None:
                lines.append(f"bias_code_taken = {bias}")
        lines.append(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.0f}")
        record = FOLDER / bench / name / "figures.txt"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text("\n".join(lines) + "\n")
        for line in lines:
            print(f"{bench} {name} {line}", flush=True)
    if failed:
        print(f"{failed} of {len(pairs)} cases failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
