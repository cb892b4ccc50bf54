import argparse
import re
import sys
import zlib

import numpy as np

from quoinrx import blocks, prbs, spice

DECK = spice.ROOT / "benches" / "offset_trim.sp"
SLICERS = ("low", "mid", "high", "error")
# each seeded half trims its four slicers in cal_offset's order, and the third carries the forced case
HALVES = {"a": ("low_1", "mid_1", "high_1", "error_1"),
          "b": ("low_2", "mid_2", "high_2", "error_2"),
          "c": ("low_3", "mid_3", "high_3", "forced")}
REFERENCE_HALF = "a"
FORCED = "forced"
# integrator input pair, then the strongarm's input, latch and load pairs
PAIR_DEVICES = ("xintegrator.nin_p", "xintegrator.nin_n", "xlatch.nin_p", "xlatch.nin_n",
                "xlatch.nlatch_p", "xlatch.nlatch_n", "xlatch.nload_p", "xlatch.nload_n")
# +15 mV of delvtrand on the integrator's nin_p moved the middle slicer's threshold from -0.33 to -14.85 mV
# at tt, so these signs put the forced offset below zero, where the trim must reach it with positive codes
FORCED_PAIR = {"xintegrator.nin_p": 1.5, "xintegrator.nin_n": -1.5}
SYMBOLS = 200
FAR_END_DELAY = 20e-12
BRACKET_LIMIT_MV = 0.8
# a trimmed seed's threshold lies within a few mV of the reference's, and the search widens past this
SEARCH_REACH = 8e-3
ESTIMATES = "  let reach_{$slicer} = 16e-3 + 0.5e-3*abs(operating_{$slicer})\nend\n"
DECISION_COUNTS = ("points_unbracketed", "trim_unresolved", "unresolved_decisions")


def deck_parameter(text, name):
    """The value of the deck's one line .param name=value."""
    found = re.findall(rf"^\.param {name}=(\S+)\n", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{DECK.name} sets no single line .param {name}=")
    return float(found[0])


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"{DECK.name} no longer holds the line {old.strip()!r} once")
    return text.replace(old, new)


def draws(name, sigma):
    """delvtrand in volts of each pair device of a seed, drawn with the seed's name as its seed."""
    values = np.random.default_rng(zlib.crc32(name.encode())).normal(0.0, sigma, len(PAIR_DEVICES))
    return dict(zip(PAIR_DEVICES, values))


def forced(sigma):
    """The forced case, three sigma of the pair on the integrator's input pair alone."""
    pair = sigma * np.sqrt(2.0)
    return {device: FORCED_PAIR.get(device, 0.0) * pair for device in PAIR_DEVICES}


def mismatch_lines(halves, sigma):
    lines = []
    for half, names in halves.items():
        for slicer, name in zip(SLICERS, names):
            values = forced(sigma) if name == FORCED else draws(name, sigma)
            lines += [f"alter @n.x{half}.x{slicer}.xslicer.{device}[delvtrand] = {value:.6e}"
                      for device, value in values.items() if value]
    return lines


def far_end():
    time, plus, minus = prbs.transmitter_waveform(prbs.prbs7_levels(SYMBOLS), FAR_END_DELAY)
    return prbs.pwl_source("far_p", "far_p", "0", time, plus) + prbs.pwl_source("far_n", "far_n", "0", time, minus)


def compose(corner, reference=False, text=None, estimates=None):
    """The deck of one corner, the seeded halves with their draws or the reference half without mismatch.
    estimates, the reference thresholds in volts by slicer, start each seeded search there."""
    text = DECK.read_text() if text is None else text
    if estimates:
        lines = [f"let estimate_{slicer} = {estimates[slicer]:.6e}\nlet reach_{slicer} = {SEARCH_REACH:g}\n"
                 for slicer in SLICERS]
        text = replace_once(text, ESTIMATES, ESTIMATES + "".join(lines))
    sigma = deck_parameter(text, "mismatch_sigma")
    for name in ("level_code", "bias_code"):
        value = int(deck_parameter(text, f"{name}_{corner}"))
        text = replace_once(text, f".param {name}={deck_parameter(text, name):g}\n", f".param {name}={value}\n")
    text = replace_once(text, "Vfar_p far_p 0 0.45\nVfar_n far_n 0 0.45\n", far_end())
    halves = HALVES
    if reference:
        for half in HALVES:
            if half != REFERENCE_HALF:
                block = re.search(rf"^X{half} .*\n(\+.*\n)*", text, re.MULTILINE)
                if not block:
                    raise ValueError(f"{DECK.name} holds no half X{half}")
                text = text.replace(block.group(0), "")
        text = replace_once(text, "set halves = ( a b c )\n", f"set halves = ( {REFERENCE_HALF} )\n")
        text = replace_once(text, "let trimming = 1\n", "let trimming = 0\n")
        halves = {}
    lines = mismatch_lines(halves, sigma)
    return replace_once(text, "* mismatch draws\n", "* mismatch draws\n" + "".join(line + "\n" for line in lines))


def read_halves(figures, halves, trimmed=True):
    """Threshold in mV, bracket width, trim and applied code of each slicer of each half, checked."""
    for name in DECISION_COUNTS:
        if name not in figures:
            raise ValueError(f"the offset bench printed no {name}")
        count = spice.number("offset", name, figures[name])
        if count != 0:
            raise ValueError(f"the offset bench printed {name} = {figures[name]}")
    found = {}
    for half in halves:
        for slicer in SLICERS:
            point = {}
            for column in ("threshold_mv", "bracket_mv", "trim", "code"):
                name = f"{column}_{half}_{slicer}"
                if name not in figures:
                    raise ValueError(f"the offset bench printed no {name}")
                point[column] = spice.number("offset", name, figures[name])
            if not 0 < point["bracket_mv"] <= BRACKET_LIMIT_MV:
                raise ValueError(f"the threshold of {half} {slicer} is not bracketed within {BRACKET_LIMIT_MV} mV")
            for column in ("trim", "code"):
                if point[column] != round(point[column]) or abs(point[column]) > 63:
                    raise ValueError(f"the {column} of {half} {slicer} is {point[column]:g}, not a dac code")
            if not trimmed and point["trim"] != 0:
                raise ValueError(f"the reference slicer {half} {slicer} was trimmed")
            found[(half, slicer)] = point
    return found


def residuals(seeded, reference):
    """Each seed's residual offset in mV against the reference slicer at the same operating code."""
    result = {}
    for half, names in HALVES.items():
        for slicer, name in zip(SLICERS, names):
            point, nominal = seeded[(half, slicer)], reference[(REFERENCE_HALF, slicer)]
            result[name] = (point["threshold_mv"] - nominal["threshold_mv"], int(point["trim"]))
    return result


def worst(found):
    """The largest magnitude of the residuals."""
    if not found:
        raise ValueError("no residual to judge")
    return max(abs(value) for value, _ in found.values())


def setting_for(corner):
    return blocks.Setting.from_environment(corner, "slicer")


def summary(reference_figures, seeded_figures):
    """Printed figures from the two runs' figures: the worst residual, each seed's residual and trim, and
    the count of trims that ended at the dac's end, with notes on operating codes clamped there."""
    reference = read_halves(reference_figures, [REFERENCE_HALF], trimmed=False)
    seeded = read_halves(seeded_figures, HALVES)
    if "limit_hits" not in seeded_figures:
        raise ValueError("the offset bench printed no limit_hits")
    hits = spice.number("offset", "limit_hits", seeded_figures["limit_hits"])
    if hits < 0 or hits != round(hits):
        raise ValueError(f"the offset bench printed limit_hits = {seeded_figures['limit_hits']}, not a count")
    found = residuals(seeded, reference)
    printed = {"offset_mv": worst(found)}
    for name, (value, trim) in found.items():
        label = "forced" if name == FORCED else f"seed_{name}"
        printed[f"offset_{label}_mv"] = value
        printed[f"trim_{label}"] = trim
    printed["limit_hits"] = int(hits)
    notes = [f"{name} runs at code {int(seeded[(half, slicer)]['code'])}, the end of the dac"
             for half, names in HALVES.items() for slicer, name in zip(SLICERS, names)
             if abs(seeded[(half, slicer)]["code"]) >= 63]
    for run, figures in (("reference", reference_figures), ("seeded", seeded_figures)):
        unconfirmed = spice.number("offset", "points_unfinished", figures.get("points_unfinished"))
        if unconfirmed:
            notes.append(f"{unconfirmed:g} thresholds of the {run} run were bracketed but not confirmed by two "
                         f"more agreeing decisions")
    return printed, notes


def run(corner):
    setting = setting_for(corner)
    _, reference = setting.simulate(compose(setting.corner, reference=True), "offset_reference")
    estimates = {slicer: point["threshold_mv"] * 1e-3
                 for (_, slicer), point in read_halves(reference, [REFERENCE_HALF], trimmed=False).items()}
    _, seeded = setting.simulate(compose(setting.corner, estimates=estimates), "offset_trim")
    return summary(reference, seeded)


def main():
    parser = argparse.ArgumentParser(description="slicer offset after cal_offset's trim over fixed seeds at one corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        figures, notes = run(args.corner)
    except (spice.SimulationError, ValueError, OSError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
