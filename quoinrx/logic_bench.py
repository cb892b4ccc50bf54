import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from quoinrx import logic, logic_model, spice

BUILD = spice.ROOT / "build" / "logic_bench"
TEST_MODULE = "quoinrx.logic_loop"
CASE = re.compile(r"^async def (\w+)\(dut\):$", re.MULTILINE)
READY_CASE = "train_20mm_ss"
CORNERS = ("tt", "ss", "ff")


class BenchError(RuntimeError):
    pass


def cases():
    """Names of the cocotb tests in the loop module, in order."""
    text = (spice.ROOT / "quoinrx" / "logic_loop.py").read_text()
    found = [name for name in CASE.findall(text) if f"@cocotb.test()\nasync def {name}(dut):" in text]
    if not found:
        raise BenchError("the loop module holds no test")
    return found


def outcomes(path):
    """For each test named in a cocotb results file, whether it passed and the message of its failure."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as problem:
        raise BenchError(f"no readable cocotb results in {path}: {problem}") from None
    found = {}
    for case in tree.iter("testcase"):
        failure = case.find("failure") if case.find("failure") is not None else case.find("error")
        found[case.get("name")] = (failure is None, "" if failure is None else failure.get("message", ""))
    return found


def misses(expected, passed, results):
    """One line for each case that failed or never reported, with its corner and reasons."""
    lines = []
    for name in expected:
        if name not in passed:
            lines.append(f"miss: {name} did not run to its end")
            continue
        result = results.get(name)
        if result is None:
            lines.append(f"miss: {name} crashed before it recorded a result: {passed[name][1]}")
        elif not passed[name][0] or not result["passed"]:
            reasons = "; ".join(result["errors"]) or "the test failed outside its checks"
            lines.append(f"miss: {name} at {result['corner']}: {reasons}")
    return lines


def simulate(rtl, folder):
    """Build rx_logic under Icarus and run every case of the loop module through cocotb."""
    runner = logic.cocotb_runner(BenchError)
    for corner in CORNERS:
        logic_model.load(corner)
    folder = Path(folder)
    results = folder / "cases.json"
    try:
        xml = logic.run_cocotb(runner, TEST_MODULE, "rx_logic", logic.sources(rtl), folder,
                               {"LOGIC_RESULTS": str(results)})
    except SystemExit as problem:
        raise BenchError(f"the cocotb run stopped with {problem.code}") from None
    passed = outcomes(xml)
    if not passed:
        raise BenchError(f"the simulator reported no test, see {folder / 'test.log'}")
    recorded = json.loads(results.read_text()) if results.exists() else {}
    return passed, recorded


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop cocotb bench of rx_logic around the model, and the reset test")
    parser.add_argument("--rtl", default=str(logic.RTL), help="folder of the RTL sources")
    parser.add_argument("--build", default=str(BUILD), help="folder for the simulation")
    args = parser.parse_args(argv)
    try:
        passed, recorded = simulate(args.rtl, args.build)
        unknown = logic.unknown_outputs(args.rtl, Path(args.build) / "reset")
    except (BenchError, logic.LogicError, logic_model.ModelError, OSError, ValueError) as problem:
        print(f"error: {problem}")
        return 1
    lines = misses(cases(), passed, recorded)
    for line in lines:
        print(line)
    print(f"failures = {len(lines)}")
    print(f"unknown_outputs = {unknown}")
    ready = recorded.get(READY_CASE, {}).get("figures", {}).get("ready_us")
    if ready is not None:
        print(f"ready_us = {ready}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
