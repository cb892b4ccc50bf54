import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quoinrx import eye as statistical, lane, measure, model_bench, prbs, spice

RATE_FLOOR = 1e-18


def eye(folder, path, start=lane.START_SYMBOLS, count=lane.COMPARED_SYMBOLS):
    """Overlays two-UI traces of the CTLE output from a lane run, with the sampling instants."""
    unit_interval = lane.Timing(16).unit_interval
    time, ctle, track_a, track_b = lane.read_analog(Path(folder) / "lane_analog.txt")
    instants = np.sort(np.concatenate([lane.sampling_instants(time, track_a), lane.sampling_instants(time, track_b)]))
    first = lane.TRANSMIT_DELAY + start * unit_interval
    last = first + count * unit_interval
    instants = instants[(instants > first) & (instants < last)]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    grid = np.linspace(-unit_interval, unit_interval, 200)
    for instant in instants:
        axes.plot(grid * 1e12, np.interp(instant + grid, time, ctle) * 1e3, color="tab:blue", linewidth=0.5, antialiased=False)
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(f"{instants.size} symbols of a lane run, schematic")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_eye(path):
    """The model bench's record of its eye, refused when a field is missing or not finite."""
    names = ("corner", "pulse", "curve_points", "curve_values", "kickback", "memory", "phase", "offset", "noise",
             "jitter", "width")
    try:
        with np.load(path) as record:
            found = {name: record[name] for name in names}
    except (OSError, KeyError, ValueError) as problem:
        raise ValueError(f"{path} holds no readable eye of the model bench: {problem}") from None
    numbers = [found[name] for name in names if name != "corner"]
    if not all(np.issubdtype(value.dtype, np.number) and np.all(np.isfinite(value)) for value in numbers):
        raise ValueError(f"{path} holds a value that is not a finite number")
    return found


def bathtub(record_path, path):
    """Error rate of each eye against the sampling phase, from the model bench's eye at the noise and
    jitter it used, over one UI either side of its phase. The width at 1e-12 must agree with the
    bench's own within one step of the scan. Returns that width in UI."""
    found = read_eye(record_path)
    levels = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    ui = prbs.UNIT_INTERVAL
    count = int(round(2 * ui / statistical.RESOLUTION))
    phases, rates = statistical.bathtub(found["pulse"], levels, float(found["phase"]) - ui, count,
                                        offset=float(found["offset"]), noise=float(found["noise"]),
                                        jitter=float(found["jitter"]), memory=float(found["memory"]),
                                        kickback=float(found["kickback"]),
                                        curve=(found["curve_points"], found["curve_values"]))
    width = statistical.bathtub_width(phases, rates) / ui
    if abs(width - float(found["width"])) > statistical.RESOLUTION / ui:
        raise ValueError(f"the bathtub is open {width:.4f} UI at 1e-12, where the bench found {float(found['width']):.4f} UI")

    # a rate of zero is drawn far below the floor, since a log axis drops it
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    offsets = (phases - float(found["phase"])) / ui
    for column, name in enumerate(("lower", "middle", "upper")):
        axes.semilogy(offsets, np.maximum(rates[:, column], 1e-300), linewidth=1.0, label=f"{name} eye")
    axes.axhline(statistical.TARGET_RATE, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(0, color="tab:red", linewidth=0.8, label="chosen phase")
    axes.set_ylim(RATE_FLOOR, 1)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("sampling phase from the chosen one (UI)")
    axes.set_ylabel("error rate of the worst symbol")
    axes.set_title(f"{found['corner']}, {float(found['noise']) * 1e3:g} mV rms noise, {float(found['jitter']):g} UI rms "
                   f"jitter: {width:.3f} UI at 1e-12, model", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return width


def main():
    parser = argparse.ArgumentParser(description="eye plot of a lane run's CTLE output, or the model bench's bathtub")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="the run's folder; by default that of make lane, or of make eye with --bathtub")
    parser.add_argument("--bathtub", action="store_true", help="draw the bathtub of the model bench's eye")
    args = parser.parse_args()
    if not args.bathtub:
        folder = args.folder or spice.ROOT / "build" / "signoff" / "quoinrx.sim.lane" / "spec" / "lane" / args.corner / "lane"
        eye(folder, spice.ROOT / "doc" / "plots" / f"eye_{args.corner}.png")
        return
    folder = Path(args.folder or spice.ROOT / "build" / "signoff" / "quoinrx.sim.model" / "spec" / "model" / args.corner)
    path = spice.ROOT / "doc" / "plots" / f"bathtub_{args.corner}.png"
    try:
        width = bathtub(folder / model_bench.EYE_RECORD, path)
    except (ValueError, measure.MeasurementError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"bathtub: {path.relative_to(spice.ROOT)}, open {width:.4f} UI at 1e-12")


if __name__ == "__main__":
    main()
