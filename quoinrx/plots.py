import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quoinrx import lane, spice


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


def main():
    parser = argparse.ArgumentParser(description="eye plot of a lane run's CTLE output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="the lane run's folder; by default that of make lane")
    args = parser.parse_args()
    folder = args.folder or spice.ROOT / "build" / "signoff" / "quoinrx.sim.lane" / "spec" / "lane" / args.corner / "lane"
    eye(folder, spice.ROOT / "doc" / "plots" / f"eye_{args.corner}.png")


if __name__ == "__main__":
    main()
