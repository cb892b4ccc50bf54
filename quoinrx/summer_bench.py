import argparse
import os
import re
import subprocess
import sys

import numpy as np

from quoinrx import blocks, spice

RATES = (16, 8)
BIAS_CODES = 16
# the calibration deck's own cases come first, then one a seed
FORCED = ("plus_3_sigma", "minus_3_sigma")
SEEDS = {"seed_1": 1, "seed_2": 2}
DEVICES = ("input_p", "input_n", "latch_p", "latch_n", "load_p", "load_n", "integrator_p", "integrator_n")
POINTS = ("zero", "plus", "minus")
SETTLED_MV = 1.0
CALIBRATION = "summer_calibration"
COMMON_MODE = "summer_common_mode"


def rate_from(argument):
    """The rate in GBd, from signoff's SIGNOFF_RATE under signoff and from the command line outside it."""
    if "SIGNOFF_HEADER" in os.environ:
        if "SIGNOFF_RATE" not in os.environ:
            raise ValueError("signoff set no SIGNOFF_RATE for the summer bench")
        value = os.environ["SIGNOFF_RATE"]
    else:
        value = argument
    try:
        rate = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"the rate {value!r} is not a number") from None
    if rate not in RATES:
        raise ValueError(f"the rate {value!r} is none of {RATES} GBd")
    return int(rate)


def setting_for(corner):
    return blocks.Setting.from_environment(corner, "summer")


def draws(seeds=SEEDS):
    """Each seed's offsets in device sigmas, one for each of DEVICES."""
    return {name: np.random.default_rng(number).standard_normal(len(DEVICES)) for name, number in seeds.items()}


def case_names(seeds=SEEDS):
    return list(FORCED) + list(seeds)


def replace_once(text, pattern, replacement, deck):
    lines = re.findall(pattern, text, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"benches/{deck}.sp holds no single line matching {pattern!r}")
    return text.replace(lines[0], replacement(lines[0]))


def with_rate(text, rate, deck):
    return blocks.set_parameter(deck, "rate", blocks.rate_bit(rate), text)


def calibration_deck(rate, offsets, text=None):
    """The calibration deck at the rate with each seed's offsets after the deck's forced cases. Every
    value goes in brackets, because ngspice reads a bare minus sign between two values as a
    subtraction."""
    text = (spice.ROOT / "benches" / f"{CALIBRATION}.sp").read_text() if text is None else text
    text = with_rate(text, rate, CALIBRATION)
    for index, device in enumerate(DEVICES):
        def extended(line, index=index, device=device):
            present = line.split()[3:]
            if len(present) != len(FORCED):
                raise ValueError(f"benches/{CALIBRATION}.sp gives {device} {len(present)} cases, not {len(FORCED)}")
            added = [f"({values[index]:.6f})" for values in offsets.values()]
            return " ".join(line.split()[:3] + present + added) + "\n"
        text = replace_once(text, rf"^compose {device} values .*\n", extended, CALIBRATION)
    cases = " ".join(str(case) for case in range(len(FORCED) + len(offsets)))
    return replace_once(text, r"^foreach case .*\n", lambda line: f"foreach case {cases}\n", CALIBRATION)


def common_mode_deck(rate, codes, text=None):
    """The end common mode deck at the rate, run once at each bias code."""
    text = (spice.ROOT / "benches" / f"{COMMON_MODE}.sp").read_text() if text is None else text
    text = with_rate(text, rate, COMMON_MODE)
    listed = " ".join(str(code) for code in sorted(set(codes)))
    return replace_once(text, r"^foreach code .*\n", lambda line: f"foreach code {listed}\n", COMMON_MODE)


def code_figure(figures, name):
    if name not in figures:
        raise ValueError(f"the calibration deck printed no {name}")
    value = spice.number("calibration", name, figures[name])
    if value != round(value) or not 0 <= value < BIAS_CODES:
        raise ValueError(f"the calibration deck printed {name} = {figures[name]}, not a bias code")
    return int(value)


def searches(figures, names):
    """Each case's codes with chop low and high and the code applied, which must be their mean rounded
    half up as cal_integrator rounds it."""
    unresolved = figures.get("unresolved_decisions")
    if unresolved is None or spice.number("calibration", "unresolved_decisions", unresolved) != 0:
        raise ValueError(f"the calibration deck printed unresolved_decisions = {unresolved}, so l1 did not decide "
                         f"every step")
    found = {}
    for case, name in enumerate(names):
        low = code_figure(figures, f"chop_low_code_{case}")
        high = code_figure(figures, f"chop_high_code_{case}")
        applied = code_figure(figures, f"bias_code_{case}")
        if applied != (low + high + 1) >> 1:
            raise ValueError(f"the calibration deck applied code {applied} to {name} from codes {low} and {high}")
        found[name] = (low, high, applied)
    return found


def common_mode_errors(figures, codes):
    """End common mode less its target in mV at every threshold point of POINTS, for each bias code. Each
    reading must have moved by at most SETTLED_MV in the deck's next 3 ps, or integration had not
    ended when it was read."""
    found = {}
    for code in sorted(set(codes)):
        found[code] = {}
        for point in POINTS:
            name, drift_name = f"cm_{point}_mv_{code}", f"drift_{point}_mv_{code}"
            for printed in (name, drift_name):
                if printed not in figures:
                    raise ValueError(f"the common mode deck printed no {printed}")
            drift = spice.number("common mode", drift_name, figures[drift_name])
            if abs(drift) > SETTLED_MV:
                raise ValueError(f"the end common mode at bias code {code}, threshold point {point}, moved "
                                 f"{drift:.2f} mV in the 3 ps after it was read, so it was read before integration "
                                 f"ended")
            found[code][point] = spice.number("common mode", name, figures[name])
    return found


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no common mode error to judge")
    return max(values, key=abs)


def limited(search):
    """Whether cal_integrator would raise its limit flag, a search ending at either end of the codes."""
    low, high, _ = search
    return bool({low, high} & {0, BIAS_CODES - 1})


def summary(found, errors):
    """The worst end common mode error over every case, then each case's code and worst error, and the
    count of searches that ended at an end of the codes."""
    figures = {"cm_error_mv": max(abs(worst(errors[applied].values())) for _, _, applied in found.values())}
    for name, (_, _, applied) in found.items():
        figures[f"bias_code_{name}"] = applied
        figures[f"cm_error_mv_{name}"] = worst(errors[applied].values())
    figures["limit_hits"] = sum(limited(search) for search in found.values())
    return figures


def simulate(setting, text, name):
    folder, figures = setting.simulate(text, name)
    failed = blocks.FAILED_MEASURE.search((folder / f"{name}.log").read_text())
    if failed:
        raise spice.SimulationError(f"{name} failed a measurement: {failed.group(0).strip()}")
    return figures


def run(corner, rate):
    setting = setting_for(corner)
    names = case_names()
    found = searches(simulate(setting, calibration_deck(rate, draws()), f"{CALIBRATION}_{rate}"), names)
    codes = [applied for _, _, applied in found.values()]
    printed = simulate(setting, common_mode_deck(rate, codes), f"{COMMON_MODE}_{rate}")
    errors = common_mode_errors(printed, codes)

    figures = summary(found, errors)
    for name, (low, high, _) in found.items():
        print(f"note: {name} found code {low} with chop low and {high} with chop high")
    if "ctle_cm_v" not in printed:
        raise ValueError("the common mode deck printed no ctle_cm_v")
    figures["ctle_cm_v"] = spice.number("common mode", "ctle_cm_v", printed["ctle_cm_v"])
    print(f"note: {rate} GBd, {len(SEEDS)} seeds beside the forced cases, each case's error the worst of "
          f"threshold codes 0, +63 and -63")
    return figures


FORMATS = {"limit_hits": "d", "ctle_cm_v": ".4f", **{f"bias_code_{name}": "d" for name in case_names()}}


def main():
    parser = argparse.ArgumentParser(description="summer end common mode after the bias calibration, at one corner "
                                                 "and rate")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--rate", default="16", help="16 or 8 GBd, taken from SIGNOFF_RATE under signoff")
    args = parser.parse_args()
    try:
        figures = run(args.corner, rate_from(args.rate))
    except (spice.SimulationError, ValueError, OSError, KeyError, subprocess.TimeoutExpired) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.2f')}}")


if __name__ == "__main__":
    main()
