import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

from quoinrx import blocks, eye, logic, logic_model, measure, model, prbs, spice, training

WORKERS = 3
OFFSET_ROW = "offset_trimmed"
EYE_RECORD = "eye.npz"
RATES = (16, 8)


def rate_folder(folder, rate):
    """A run's folder at 16 GBd, and beside it one of its own at any other rate."""
    return folder if rate == 16 else folder.with_name(f"{folder.name}_{rate}gbd")


def setting_for(corner, rate=16):
    setting = blocks.Setting.from_environment(corner, "model")
    setting.folder = rate_folder(setting.folder, rate)
    return setting


def specified_offset(limits=spice.LIMITS):
    """The slicer row's limit on the offset after trim, in volts."""
    rows = [row for row in tomllib.loads(limits.read_text()).get("spec", []) if row.get("name") == OFFSET_ROW]
    if len(rows) != 1 or rows[0].get("unit") != "mV" or "max" not in rows[0]:
        raise ValueError(f"{limits} holds no single row {OFFSET_ROW} with a maximum in mV")
    return rows[0]["max"] * 1e-3


def command(corner, rate=16):
    if "SIGNOFF_HEADER" in os.environ:
        return f"python3 -m quoinrx.model_bench under signoff at corner {corner}"
    return f"python3 -m quoinrx.model_bench --corner {corner}" + ("" if rate == 16 else f" --rate {rate}")


def walk(setting, rate=16):
    """One corner through the flow at one rate: the replica sweep, the bias search in Icarus, the block
    benches at its code, the statistical eye and the training from reset to ready. The CTLE, sample-hold,
    clock and noise benches run at 16 GBd alone."""
    if rate not in RATES:
        raise ValueError(f"the model bench runs at 16 or 8 GBd, not {rate}")
    unit_interval = logic_model.UNIT_INTERVALS[rate]
    pattern = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    offset = specified_offset()
    folder = setting.folder / "training"

    # replica sweep first, beside the benches that need no bias code, at most three ngspice at once.
    # The clock delay deck is the longest of these, so it starts at once
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweep = pool.submit(blocks.replica_sweep, setting, rate)
        delay = pool.submit(blocks.clock_delay, setting)
        hold = pool.submit(blocks.hold_figures, setting)
        transfers = pool.submit(blocks.ctle_transfers, setting)
        load = pool.submit(blocks.termination, setting)
        errors = sweep.result()

        # bias code from cal_integrator in Icarus, then the benches at that code
        bias = training.bias_search(setting.corner, errors, folder, rate)
        table = pool.submit(blocks.table_at, setting, bias, rate)
        noise = pool.submit(blocks.slicer_noise, setting, bias)
        load = load.result()
        kick, memory, memory_source = hold.result()
        transfers = transfers.result()
        pulses = [model.pulse_response(transfer, termination=load, unit_interval=unit_interval)[1]
                  for transfer in transfers]
        conditions = dict(memory=memory, kickback=kick, unit_interval=unit_interval)
        peak, _ = eye.choose(pulses, pattern, **conditions)
        curve = pool.submit(blocks.compression, setting, peak)
        table, noise, delay, curve = table.result(), noise.result(), delay.result(), curve.result()
    bench_noise = blocks.worst_slicer_noise(noise)

    # eye at the specified noise and jitter, then with the slicer's noise added at the same phase
    specified = eye.evaluate(pulses[peak], pattern, offset=offset, curve=curve, **conditions)
    total_noise = float(np.hypot(eye.INPUT_NOISE, bench_noise))
    measured = eye.evaluate(pulses[peak], pattern, specified.phase, offset, noise=total_noise, curve=curve,
                            **conditions)

    # training from reset to ready on this run's figures
    channel = training.channel_entry(transfers, load, kick, peak, rate)
    data = training.parameters(setting.corner, setting.vdd(), load, kick, (memory, memory_source), errors, bias, table,
                               noise, channel, peak, curve, command(setting.corner, rate), rate)
    trained = training.train(training.write_parameters(folder, data), folder)
    if trained["bias_code"] != bias or trained["peak_code"] != peak:
        raise training.TrainingError(f"the training ended at bias code {trained['bias_code']} and peaking code "
                                     f"{trained['peak_code']}, where the benches ran at {bias} and {peak}")

    figures = {"peak_code": peak,
               "sampling_phase_ps": specified.phase * 1e12,
               "bias_code": bias,
               "termination_ohm": load,
               "kickback_mv_per_v": kick * 1e3,
               "memory_mv_per_v": memory * 1e3,
               "clock_delay_ps": delay * 1e12,
               "input_noise_mv_rms": eye.INPUT_NOISE * 1e3,
               "jitter_ui_rms": eye.JITTER_UI,
               "slicer_noise_mv_rms": bench_noise * 1e3,
               "residual_offset_mv": offset * 1e3}
    for name, height in zip(("lower", "middle", "upper"), specified.net_heights):
        figures[f"eye_height_{name}_mv"] = height * 1e3
    figures.update({"eye_height_mv": specified.height * 1e3,
                    "eye_width_ui": specified.width,
                    "eye_height_bench_noise_mv": measured.height * 1e3,
                    "eye_width_bench_noise_ui": measured.width})
    figures.update({f"code_{half}_{slicer}": trained[f"code_{half}_{slicer}"]
                    for half in logic_model.HALVES for slicer in logic_model.SLICERS})
    figures.update({"level_code": trained["level"], "ready_us": trained["ready_us"]})
    return SimpleNamespace(figures=figures, bias=bias, peak=peak, phase=specified.phase, pulse=pulses[peak], curve=curve,
                           kick=kick, memory=memory, load=load, delay=delay, trained=trained)


def keep_eye(path, found, corner):
    """The walk's pulse, conditions and eye, for the bathtub plot."""
    points, values = found.curve
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, corner=corner, pulse=found.pulse, curve_points=points, curve_values=values, kickback=found.kick,
             memory=found.memory, phase=found.phase, offset=specified_offset(), noise=eye.INPUT_NOISE,
             jitter=eye.JITTER_UI, width=found.figures["eye_width_ui"])


def run(corner, rate=16):
    setting = setting_for(corner, rate)
    found = walk(setting, rate)
    # the bathtub plot takes the 16 gbd unit interval
    if rate == 16:
        keep_eye(setting.folder / EYE_RECORD, found, setting.corner)
    print(f"note: the residual offset is the specification's slicer row of {specified_offset() * 1e3:g} mV, "
          f"subtracted twice, because no bench of this run measures it")
    print(f"note: the bench noise is the largest of the slicer noise bench's points "
          f"{', '.join(blocks.SLICER_NOISE_POINTS)}, added in power to the input noise, because one figure serves the three eyes and the outer slicers "
          f"also carry the DAC's noise")
    print(f"note: the training runs on the 20 mm channel at {rate} GBd with every slicer and L1 without mismatch and "
          "L1 without noise, as in the lane deck")
    return found.figures


FORMATS = {"peak_code": "d", "bias_code": "d", "level_code": "d", "jitter_ui_rms": ".3f", "eye_width_ui": ".4f",
           "eye_width_bench_noise_ui": ".4f", "ready_us": ".4f",
           **{f"code_{half}_{slicer}": "d" for half in logic_model.HALVES for slicer in logic_model.SLICERS}}


def main():
    parser = argparse.ArgumentParser(description="block benches, statistical eye and training of the model at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--rate", default=16, type=int, choices=RATES, help="symbol rate in GBd")
    args = parser.parse_args()
    try:
        figures = run(args.corner, args.rate)
    except (spice.SimulationError, measure.MeasurementError, training.TrainingError, logic.LogicError, ValueError,
            OSError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.2f')}}")


if __name__ == "__main__":
    main()
