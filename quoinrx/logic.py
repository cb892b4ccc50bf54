import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ("rx_word", "rx_regs", "rx_ctrl", "cal_integrator", "cal_offset", "cal_level", "prbs7_gen", "prbs7_check",
           "rx_logic")
RESET_BENCH = ROOT / "tests" / "cases" / "rx_logic_reset.sv"
RUN_SECONDS = 120
OUTPUT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def quoted(name, text):
    # every line carries the tool's name, so a figure in a failed run's output never reads as one
    return "".join(f"\n{name}: {line}" for line in text.splitlines())


def sources(rtl):
    paths = [Path(rtl) / f"{module}.sv" for module in MODULES]
    missing = [path.name for path in paths if not path.exists()]
    if missing:
        raise LogicError(f"{rtl} holds no {' '.join(missing)}")
    return paths


def output_bits(rtl):
    """Width of every output port of rx_logic, summed."""
    header = (Path(rtl) / "rx_logic.sv").read_text().split(");", 1)[0]
    ports = OUTPUT.findall(header)
    if not ports:
        raise LogicError("rx_logic declares no output")
    return sum(abs(int(most) - int(least)) + 1 if most else 1 for most, least, _ in ports)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def simulate(bench, top, rtl, folder):
    """Compile the bench with the RTL under Icarus, run it and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(compiled)] + [str(path) for path in sources(rtl)] + [str(bench)]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise LogicError("iverilog failed" + quoted("iverilog", built.stdout + built.stderr))
    try:
        ran = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran past {RUN_SECONDS} s") from None
    if ran.returncode != 0:
        raise LogicError(f"vvp failed with exit code {ran.returncode}" + quoted("vvp", ran.stdout + ran.stderr))
    return ran.stdout


def cocotb_runner(error):
    """cocotb's Icarus runner, or error when cocotb, iverilog or vvp is missing."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as problem:
        raise error(f"cocotb is not installed: {problem}") from None
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise error(f"{name} is not installed")
    return get_runner("icarus")


def run_cocotb(runner, module, top, paths, folder, environment, case=None):
    """Build top from paths under Icarus in a cleared folder, run the cases of the test module with environment
    and return the runner's results file. The runner raises SystemExit when the simulator stops with an error."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runner.build(sources=paths, hdl_toplevel=top, build_dir=folder, timescale=("1ps", "1ps"),
                 log_file=folder / "build.log")

    # the runner hands the simulator this process's sys.path as its PYTHONPATH and drops any other, so
    # the package's root goes on sys.path, or a run started from outside the tree finds no quoinrx
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder, testcase=case,
                       extra_env=environment, results_xml=str(folder / "results.xml"), log_file=folder / "test.log",
                       seed=1)


def figures(text, names):
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise LogicError(f"the bench printed {name} twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"the bench printed no {' '.join(missing)}")
    return found


def unknown_outputs(rtl=RTL, folder=ROOT / "build" / "logic"):
    """Count of rx_logic output bits that are X or Z four cycles after reset, every input driven."""
    text = simulate(RESET_BENCH, "rx_logic_reset", rtl, folder)
    found = figures(text, ("output_bits", "unknown_outputs"))
    declared = output_bits(rtl)
    if found["output_bits"] != declared:
        raise LogicError(f"the reset bench reads {found['output_bits']} output bits, rx_logic declares {declared}")
    return found["unknown_outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="reset test of rx_logic in Icarus")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL sources")
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"), help="folder for the compiled bench")
    args = parser.parse_args(argv)
    try:
        count = unknown_outputs(args.rtl, args.build)
    except (LogicError, OSError) as problem:
        print(f"error: {problem}")
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
