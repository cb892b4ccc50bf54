import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quoinrx.limits.toml"
CONFIG = ROOT / "signoff" / "quoinrx.toml"

# ngspice and the kit report these and still exit 0; a warning of a convergence aid that later
# succeeds is no error, and net names such as error_bit must not match
ERRORS = re.compile(r"^\s*(error\b|.*\berror:|.*fatal|.*singular matrix|.*timestep too small|.*no such"
                    r"|.*unknown subckt|.*could not find|.*aborted|.*measure.*failed)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b", re.MULTILINE)
ECHOED = re.compile(r"^\s*echo\s+\"?([\w.${}&]+)\s*=", re.IGNORECASE)
LOOPS = ("foreach", "while", "repeat", "dowhile")
OPENERS = LOOPS + ("if",)


class SimulationError(RuntimeError):
    pass


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def header(corner_name):
    return corner_header(corner_name, corners()[corner_name])


def corner_header(name, corner):
    lines = [f"* {name}",
             f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_cells():
    return tomllib.loads(CONFIG.read_text())["library"]["cells"]


def netlist():
    parts = []
    for cell in leaf_cells():
        path = ROOT / "spice" / f"{cell}.sp"
        if path.exists():
            parts.append(path.read_text())
        else:
            print(f"note: spice/{cell}.sp is not written yet", file=sys.stderr)
    return "\n".join(parts)


def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"


def compose(deck, header_text, netlist_text):
    title, _, body = deck.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{header_text}\n{netlist_text}\n{body}"


def run(deck_text, folder, name="deck", timeout=3600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    log_text = log_path.read_text()
    found = ERRORS.search(log_text)
    if result.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {result.returncode}"
        raise SimulationError(f"{deck_path}: {reason.strip()} (see {log_path})")
    return log_text


def number(bench, name, value):
    """A printed figure as a finite float, or a ValueError naming the bench."""
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"the {bench} bench printed {name} = {value!r}, not a number") from None
    if not np.isfinite(found):
        raise ValueError(f"the {bench} bench printed {name} = {value!r}, not a number")
    return found


def figures(log_text, repeats=()):
    """Every figure of a log as a float. A name printed twice raises, unless it is one of repeats,
    which is then left out."""
    found, twice = {}, set()
    for name, value in FIGURE.findall(log_text):
        if name in found:
            twice.add(name)
        found[name] = float(value)
    refused = sorted(twice - set(repeats))
    if refused:
        raise SimulationError(f"the log prints {', '.join(refused)} more than once")
    return {name: value for name, value in found.items() if name not in twice}


def loop_measures(deck_text):
    """Names that a deck measures inside a control loop and never prints or echoes, so that ngspice
    prints them once a pass. A name with a loop variable in it differs on each pass."""
    blocks, measured, printed = [], set(), set()
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in OPENERS:
            blocks.append(keyword)
        elif keyword == "end" and blocks:
            blocks.pop()
        elif keyword == "meas" and len(words) > 2 and any(block in LOOPS for block in blocks):
            measured.add(words[2])
        elif keyword == "print":
            printed.update(words[1:])
        elif keyword == "echo":
            printed.update(ECHOED.findall(line))
    return {name for name in measured - printed if "$" not in name}


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", help="a crossing of benches/crossings.toml, run in place of the corner")
    args = parser.parse_args()
    deck = Path(args.deck)
    if args.crossing:
        from quoinrx import crossings
        try:
            deck_text, header_text = crossings.prepare(deck, args.crossing)
        except crossings.CrossingError as error:
            print(error, file=sys.stderr)
            sys.exit(1)
        folder = ROOT / "build" / "corners" / deck.stem / args.crossing
    else:
        deck_text, header_text = deck.read_text(), header(args.corner)
        folder = ROOT / "build" / "bench" / deck.stem / args.corner
    text = compose(deck_text, header_text, netlist())
    try:
        found = figures(run(text, folder, deck.stem), loop_measures(text))
    except SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
