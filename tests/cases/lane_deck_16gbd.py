import argparse
import importlib.util
import json
import subprocess
import tempfile
from pathlib import Path

from quoinrx import prbs, spice

SOURCE = "c296fb9"
LEVELS = 12
PEAK = 5
BIAS = 6
CLOCK_FALL = 1.152e-9
SUPPLY = 0.7
NODESETS = [".nodeset v(vdd)=0.7", ".nodeset v(xrx.vref)=0.42"]
CODES = {f"{half}_{slicer}": code for half, shift in (("a", 0), ("b", 1))
         for slicer, code in zip(("low", "mid", "high", "error"), (-30 + shift, shift, 29 + shift, 44))}
PATH = Path(__file__).with_suffix(".json")


def source_lane():
    """quoinrx.lane as it stood at SOURCE, before the lane took a rate."""
    text = subprocess.run(["git", "show", f"{SOURCE}:quoinrx/lane.py"], cwd=spice.ROOT, capture_output=True, text=True,
                          check=True).stdout
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "lane_at_source.py"
        path.write_text(text)
        specification = importlib.util.spec_from_file_location("lane_at_source", path)
        module = importlib.util.module_from_spec(specification)
        specification.loader.exec_module(module)
    return module


def decks(lane):
    levels = prbs.prbs7_levels(LEVELS)
    codes = {tuple(name.split("_")): code for name, code in CODES.items()}
    return {"operating_point": lane.lane_deck(levels, PEAK, BIAS, codes, CLOCK_FALL, supply=SUPPLY),
            "transient": lane.lane_deck(levels, PEAK, BIAS, codes, CLOCK_FALL, nodesets=NODESETS)}


def main():
    argparse.ArgumentParser(description="write the 16 GBd lane decks of the lane module at commit " + SOURCE).parse_args()
    data = {"generated": f"written by python3 -m tests.cases.lane_deck_16gbd from quoinrx/lane.py at commit {SOURCE}, "
                         "not edited by hand",
            **decks(source_lane())}
    PATH.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {PATH.relative_to(spice.ROOT)}")


if __name__ == "__main__":
    main()
