import json
from pathlib import Path

import numpy as np

from quoinrx import logic, logic_bench, logic_cases, prbs

TEST_MODULE = "quoinrx.training_loop"
LENGTH_MM = 20
PARAMETERS = "logic_model_{corner}.json"


class TrainingError(RuntimeError):
    pass


def unit_interval_at(rate):
    if rate not in logic_cases.RATES:
        raise TrainingError(f"the training runs at 16 or 8 GBd, not {rate}")
    return logic_cases.RATES[rate]


def channel_entry(transfers, termination, kick, peak, rate=16):
    """Cursors at every peaking code on the 20 mm channel at the rate, with the eye's peaking code as the
    one chosen."""
    pattern = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    unit_interval = unit_interval_at(rate)
    codes = [logic_cases.pulse_cursors(logic_cases.received_pulse(transfer, termination, LENGTH_MM, unit_interval)[1],
                                       pattern, kick, unit_interval) for transfer in transfers]
    return {"peak_code": int(peak), "codes": codes}


def parameters(corner, vdd, load, kick, memory, errors, bias, table, noise, channel, peak, curve, command, rate=16):
    """The model's parameters of this run at one rate, in the form that the logic cases generator writes.
    memory is the fraction and where it comes from."""
    unit_interval_at(rate)
    codes, thresholds = table
    memory, memory_source = memory
    return {"generated": f"written by {command}, not edited by hand",
            "corner": corner,
            "rate": rate,
            "vdd": vdd,
            "termination_ohm": round(load, 3),
            "kickback": round(kick, 6),
            "memory": round(memory, 6),
            "memory_source": memory_source,
            "bias_code": int(bias),
            "bias_note": "l1's differential input at its own clock edge at every bias code, from the replica "
                         f"bench's circuit stepped through each code at {rate} GBd, and the code that "
                         "cal_integrator finds on it in Icarus",
            "l1_input_mv": {str(rate): list(errors)},
            "table_note": f"code-to-threshold table at bias code {bias} and {rate} GBd",
            "table_codes": [int(code) for code in codes],
            "table_thresholds_mv": [round(float(value) * 1e3, 4) for value in thresholds],
            "offset_mv": round(float(np.interp(0, codes, thresholds)) * 1e3, 4),
            "slicer_noise_mv_rms": {name: round(value, 4) for name, value in noise.items()},
            "channels": {f"{LENGTH_MM}mm_{rate}gbd": channel},
            "compression": {str(peak): logic_cases.curve_entry(curve)}}


def write_parameters(folder, data):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / PARAMETERS.format(corner=data["corner"])
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def simulate(case, toplevel, sources, parameters_path, folder):
    """Run one cocotb case of the training loop module in Icarus and return its recorded figures."""
    runner = logic.cocotb_runner(TrainingError)
    folder = Path(folder)
    results = folder / "results.json"
    environment = {"TRAINING_PARAMETERS": str(Path(parameters_path).resolve()), "TRAINING_RESULTS": str(results)}
    try:
        logic.run_cocotb(runner, TEST_MODULE, toplevel, sources, folder, environment, case)
    except SystemExit:
        # the runner exits on a failed case, and the results below give its reasons
        pass
    xml = folder / "results.xml"
    try:
        passed = logic_bench.outcomes(xml)
    except logic_bench.BenchError as problem:
        raise TrainingError(str(problem)) from None
    recorded = json.loads(results.read_text()).get(case) if results.exists() else None
    return judged(case, passed, recorded, folder)


def judged(case, passed, recorded, folder):
    """The figures of a case that ran to its end and passed its checks."""
    if case not in passed:
        raise TrainingError(f"{case} did not run to its end, see {Path(folder) / 'test.log'}")
    if recorded is None:
        raise TrainingError(f"{case} recorded no result: {passed[case][1]}")
    if not passed[case][0] or not recorded["passed"]:
        raise TrainingError(f"{case} failed: {'; '.join(recorded['errors']) or passed[case][1]}")
    return recorded["figures"]


def bias_search(corner, errors, folder, rate=16):
    """The bias code that cal_integrator alone finds in Icarus on the replica sweep at the rate."""
    unit_interval_at(rate)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "replica_sweep.json"
    path.write_text(json.dumps({"corner": corner, "rate": rate, "l1_input_mv": {str(rate): list(errors)}}, indent=1)
                    + "\n")
    sources = [path for path in logic.sources(logic.RTL) if path.stem == "cal_integrator"]
    return int(simulate("bias_search", "cal_integrator", sources, path, folder / "cal_integrator")["bias_code"])


def train(parameters_path, folder):
    """ready_us and every trained code of rx_logic from reset to ready in Icarus."""
    figures = simulate("train_model", "rx_logic", logic.sources(logic.RTL), parameters_path, Path(folder) / "rx_logic")
    if "ready_us" not in figures or "level" not in figures:
        raise TrainingError("the training recorded no ready_us or no trained codes")
    return figures
