import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from quoinrx import blocks, measure, model, prbs, spice

CASES = spice.ROOT / "tests" / "cases"
LENGTHS_MM = (20, 40, 80)
# the 80 mm eye is closed and its signal small, so it takes the curve of the nearest code measured
CURVE_LENGTHS_MM = (20, 40)
RATES = {16: prbs.UNIT_INTERVAL, 8: 2 * prbs.UNIT_INTERVAL}
# cursors smaller than this are left out of the file
CURSOR_FLOOR_MV = 0.005
WORKERS = 3


def folder_name(corner):
    return spice.ROOT / "build" / "logic_cases" / corner


def commit():
    result = subprocess.run(["git", "rev-parse", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise OSError("git rev-parse HEAD failed, so the file cannot name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def search(errors):
    """The code that the bias calibration bench's binary search settles on, over a table of l1 inputs."""
    code = 0
    for weight in (8, 4, 2, 1):
        if errors[code + weight] > 0:
            code += weight
    return code


def slicer_noise(setting, bias):
    _, figures = setting.simulate(blocks.set_parameter("slicer_noise", "bias_code", bias), "slicer_noise")
    names = [f"slicer_noise_mv_rms_{point}" for point in ("p0", "p41", "m41")]
    if any(name not in figures for name in names):
        raise spice.SimulationError("the slicer noise bench printed no slicer noise at codes 0 and +-41")
    return {name: figures[name] for name in names}


def received_pulse(transfer, termination, length_mm, unit_interval):
    return model.pulse_response(transfer, termination, unit_interval=unit_interval, length=length_mm * 1e-3)


def pulse_cursors(pulse, pattern, kick, unit_interval):
    """The model's sampling phase for one pulse and the cursors there in mV for one unit of level."""
    phase, height = model.best_phase(pulse, pattern, unit_interval=unit_interval, kickback=kick)
    lags, values = model.cursors(pulse, phase, unit_interval=unit_interval)
    values = values * prbs.SWING / 6.0 * 1e3
    kept = np.flatnonzero(np.abs(values) >= CURSOR_FLOOR_MV)
    lags, values = lags[kept[0]:kept[-1] + 1], values[kept[0]:kept[-1] + 1]
    return {"phase_ps": round(phase * 1e12, 3), "eye_mv": round(height * 1e3, 3), "first_lag": int(lags[0]),
            "cursors_mv": [round(float(value), 4) for value in values]}


def channel_entries(transfers, termination, kick):
    """Cursors at every peaking code for every length and rate, and the code the model chooses."""
    entries = {}
    for length in LENGTHS_MM:
        for rate, unit_interval in RATES.items():
            pattern = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
            codes = [pulse_cursors(received_pulse(transfer, termination, length, unit_interval)[1], pattern, kick,
                                   unit_interval) for transfer in transfers]
            chosen = int(np.argmax([code["eye_mv"] for code in codes]))
            entries[f"{length}mm_{rate}gbd"] = {"peak_code": chosen, "codes": codes}
    return entries


def compression(setting, peak):
    """The CTLE's large-signal curve at one peaking code, each code in a folder of its own so that the
    codes can run side by side."""
    deck = blocks.set_parameter("ctle_compression", "peak_code", peak)
    _, figures = setting.simulate(deck, f"ctle_compression_{peak}")
    return model.compression_curve(figures)


def curve_entry(curve):
    points, values = curve
    return {"linear_mv": [round(float(value) * 1e3, 3) for value in points],
            "output_mv": [round(float(value) * 1e3, 3) for value in values]}


def generate(corner):
    source = commit()
    setting = blocks.Setting(corner, spice.header(corner), spice.netlist(), folder_name(corner))
    limits = spice.corners()[corner]

    # block benches, at most three ngspice at once
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        transfers = pool.submit(blocks.ctle_transfers, setting)
        table = pool.submit(blocks.calibrated_table, setting)
        hold = pool.submit(blocks.hold_figures, setting)
        load = pool.submit(blocks.termination, setting)
        sweeps = {rate: pool.submit(blocks.replica_sweep, setting, rate) for rate in RATES}
        bias, table_figures = table.result()
        noise = pool.submit(slicer_noise, setting, bias)
        transfers, (kick, memory, memory_source), load = transfers.result(), hold.result(), load.result()
        sweeps = {rate: sweep.result() for rate, sweep in sweeps.items()}
        noise = noise.result()
    codes, thresholds = blocks.threshold_table(table_figures)
    if search(sweeps[16]) != bias:
        raise measure.MeasurementError(f"the replica sweep gives code {search(sweeps[16])} where the calibration "
                                       f"bench found {bias}")

    channels = channel_entries(transfers, load, kick)
    chosen = sorted({channels[f"{length}mm_{rate}gbd"]["peak_code"] for length in CURVE_LENGTHS_MM for rate in RATES})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        curves = dict(zip(chosen, pool.map(lambda code: compression(setting, code), chosen)))

    return {"generated": f"written by python3 -m quoinrx.logic_cases --corner {corner} on commit {source}, "
                         "not edited by hand",
            "corner": corner,
            "vdd": limits["vdd"],
            "temperature": limits["temp"],
            "termination_ohm": round(load, 3),
            "kickback": round(kick, 6),
            "memory": round(memory, 6),
            "memory_source": memory_source,
            "bias_code": bias,
            "bias_note": "l1's differential input at its own clock edge at every bias code, from the replica bench's "
                         "circuit stepped through each code, at 8 GBd with its clocks stretched and the rate bit set",
            "l1_input_mv": {str(rate): sweep for rate, sweep in sweeps.items()},
            "table_note": f"code-to-threshold table at bias code {bias} and 16 GBd",
            "table_codes": [int(code) for code in codes],
            "table_thresholds_mv": [round(float(value) * 1e3, 4) for value in thresholds],
            "offset_mv": round(float(np.interp(0, codes, thresholds)) * 1e3, 4),
            "slicer_noise_mv_rms": {name: round(value, 4) for name, value in noise.items()},
            "channels": channels,
            "compression": {str(code): curve_entry(curve) for code, curve in curves.items()}}


def main():
    parser = argparse.ArgumentParser(description="write the model's parameters at one corner for the logic bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    args = parser.parse_args()
    try:
        cases = generate(args.corner)
    except (spice.SimulationError, measure.MeasurementError, ValueError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    path = CASES / f"logic_model_{args.corner}.json"
    path.write_text(json.dumps(cases, indent=1) + "\n")
    print(f"wrote {path.relative_to(spice.ROOT)}")


if __name__ == "__main__":
    main()
