import os
import re
from pathlib import Path

import numpy as np

from quoinrx import model, spice

CODES = 8
BIAS_CODES = 16
RATE_BITS = {16: 0, 8: 1}
TABLE_NAME = re.compile(r"(threshold|bracket)_mv_([pm])(\d+)$")
TABLE_CODES = (0, 8, -8, 16, -16, 24, -24, 32, -32, 40, -40, 41, -41, 48, -48, 56, -56, 63, -63)
BRACKET_LIMIT_MV = 0.2
DECISION_COUNTS = ("points_unbracketed", "points_unfinished", "unresolved_decisions", "reversed_decisions")
# the first half a sampling edge after 1.2 ns falls at 1.205 ns and track_a about 40 ps later
CLOCK_STOP_NS = 1.7
CLOCK_SHORT_NS = 1.3
SLICER_NOISE = re.compile(r"slicer_noise_mv_rms_([pm]\d+)$")
SLICER_NOISE_POINTS = ("p0", "p41", "m41")
# l1 fires about 28 ps after the latch clock at ss, so the sweep stops well after it
REPLICA_STOP_PS = 45
# ngspice reports a failed meas of a control loop and goes on with the old value
FAILED_MEASURE = re.compile(r"^\s*meas\s.*\bfailed\b.*$", re.IGNORECASE | re.MULTILINE)


class Setting:
    def __init__(self, corner, header, netlist, folder):
        self.corner = corner
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)

    @classmethod
    def from_environment(cls, corner, bench="lane"):
        """The signoff environment's setting, or outside signoff the corner's in build/BENCH/CORNER."""
        if "SIGNOFF_HEADER" in os.environ:
            return cls(os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                       Path(os.environ["SIGNOFF_NETLIST"]).read_text(), os.environ["SIGNOFF_DIR"])
        return cls(corner, spice.header(corner), spice.netlist(), spice.ROOT / "build" / bench / corner)

    def vdd(self):
        return float(re.search(r"^\.param vdd\s*=\s*([0-9.]+)", self.header, re.MULTILINE).group(1))

    def simulate(self, deck_text, name):
        folder = self.folder / name
        log = spice.run(spice.compose(deck_text, self.header, self.netlist), folder, name)
        return folder, spice.figures(log, spice.loop_measures(deck_text))

    def bench(self, name):
        return self.simulate((spice.ROOT / "benches" / f"{name}.sp").read_text(), name)


def ctle_transfers(setting):
    """The CTLE's transfer from the pads at every peaking code, with one half's sample-holds tracking
    and the other half's holding, the load of each sampling instant in the lane."""
    folder, _ = setting.bench("ctle_ac")
    return [model.read_transfer(folder / f"ctle_half_{code}.txt") for code in range(CODES)]


def set_parameter(bench, name, value, deck=None):
    """The text of a bench, or of deck where one is given, with its one default line .param name=... set to
    value."""
    deck = (spice.ROOT / "benches" / f"{bench}.sp").read_text() if deck is None else deck
    lines = re.findall(rf"^\.param {name}=\S+\n", deck, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"benches/{bench}.sp sets no single line .param {name}=")
    return deck.replace(lines[0], f".param {name}={value}\n")


def compression(setting, peak):
    _, figures = setting.simulate(set_parameter("ctle_compression", "peak_code", peak), "ctle_compression")
    return model.compression_curve(figures)


def bias_code(setting):
    """Integrator bias code that the calibration bench finds at 16 GBd."""
    code = bench_figure(setting, "bias_calibration", "bias_code")
    if code != round(code) or not 0 <= code < BIAS_CODES:
        raise spice.SimulationError(f"the bias calibration bench printed bias_code = {code}")
    return int(code)


def calibrated_table(setting):
    """The calibrated bias code, and the figures of the code-to-threshold table bench on bias lines at
    that code."""
    bias = bias_code(setting)
    _, figures = setting.simulate(set_parameter("slicer_dac", "bias_code", bias), "slicer_dac")
    return bias, figures


def bench_figure(setting, name, figure):
    _, figures = setting.bench(name)
    if figure not in figures:
        raise spice.SimulationError(f"{name} bench printed no {figure}")
    return figures[figure]


def clock_delay_deck():
    """The clock buffer bench's circuit and loads, run only to the first track edge after the bias has
    settled, printing the delay from the ckp crossing to it."""
    circuit, marker, _ = (spice.ROOT / "benches" / "clock_buffer.sp").read_text().partition(".control")
    if not marker or circuit.count(f".tran 0.5p {CLOCK_STOP_NS:g}n\n") != 1:
        raise ValueError("benches/clock_buffer.sp no longer has the circuit that the clock delay deck expects")
    circuit = circuit.replace(f".tran 0.5p {CLOCK_STOP_NS:g}n\n", f".tran 0.5p {CLOCK_SHORT_NS:g}n\n")
    lines = ["clock delay from the ckp crossing to track_a falling", circuit.partition("\n")[2],
             ".control",
             "run",
             "meas tran supply_voltage avg v(vdd_clock) from=0 to=100p",
             "let half = supply_voltage/2",
             "let differential = v(ckp)-v(ckn)",
             "meas tran crossing_a when differential=0 fall=1 td=1.2n",
             "meas tran track_a_fall when v(track_a)=half fall=1 td=crossing_a",
             "let delay_ckp_to_track_ps = (track_a_fall-crossing_a)*1e12",
             "print delay_ckp_to_track_ps",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def clock_delay(setting):
    _, figures = setting.simulate(clock_delay_deck(), "clock_delay")
    if "delay_ckp_to_track_ps" not in figures:
        raise spice.SimulationError("the clock delay deck printed no delay_ckp_to_track_ps")
    return spice.number("clock delay", "delay_ckp_to_track_ps", figures["delay_ckp_to_track_ps"]) * 1e-12


def termination(setting):
    """Differential resistance at the pads at 10 MHz, of rx_term with the CTLE and eight sample-holds
    behind it. The model takes no capacitance of the termination."""
    return bench_figure(setting, "rx_term_trim", "term_ohm_dc")


def threshold_table(figures):
    """Signed DAC codes and their input-referred thresholds in volts, sorted by code.

    Every point must come with the width of the bracket that the slicer bench found around it, two
    opposite decisions at most BRACKET_LIMIT_MV apart, and every code of TABLE_CODES must be there.
    The bench's decision counts must say that every point was bracketed and then confirmed by two
    more resolved decisions at its ends. A reversed or unresolved decision during the search is no
    fault, because the bench reopens the bracket or skips the decision."""
    counts = {}
    for name in DECISION_COUNTS:
        if name not in figures:
            raise ValueError(f"the slicer bench printed no {name}")
        counts[name] = spice.number("slicer", name, figures[name])
        if counts[name] < 0 or counts[name] != round(counts[name]):
            raise ValueError(f"the slicer bench printed {name} = {figures[name]}, not a count")
    if counts["points_unbracketed"]:
        raise ValueError(f"the slicer bench printed points_unbracketed = {counts['points_unbracketed']:.0f}, so a "
                         f"point has no resolved decision on one side")
    if counts["points_unfinished"]:
        raise ValueError(f"the slicer bench printed points_unfinished = {counts['points_unfinished']:.0f}, so a "
                         f"bracket was not confirmed by two agreeing decisions at its ends")
    columns = {"threshold": {}, "bracket": {}}
    for name, value in figures.items():
        found = TABLE_NAME.match(name)
        if not found:
            continue
        code = int(found.group(3)) * (-1 if found.group(2) == "m" else 1)
        if code in columns[found.group(1)]:
            raise ValueError(f"the slicer bench printed {name} twice")
        columns[found.group(1)][code] = spice.number("slicer", name, value)
    table, brackets = columns["threshold"], columns["bracket"]
    missing = sorted((set(TABLE_CODES) | set(table) | set(brackets)) - (set(table) & set(brackets)))
    if missing:
        raise ValueError(f"the slicer bench printed no threshold or no bracket at codes {missing}")
    loose = sorted(code for code, width in brackets.items() if not 0 < width <= BRACKET_LIMIT_MV)
    if loose:
        raise ValueError(f"the thresholds at codes {loose} are not bracketed within {BRACKET_LIMIT_MV} mV")
    codes = np.array(sorted(table))
    thresholds = np.array([table[code] for code in codes]) * 1e-3
    if np.any(np.diff(thresholds) <= 0):
        raise ValueError("the measured threshold does not rise with the code")
    return codes, thresholds


def hold_figures(setting):
    """Kickback on the CTLE output and memory of the sample before, each a fraction of the volt held,
    from one run of the sample-and-hold bench, and the figure that the memory comes from."""
    _, figures = setting.bench("sample_hold")
    kick = fraction(figures, "sample_hold", "kickback_ctle_mv_per_v")
    return kick, fraction(figures, "sample_hold", "memory_mv_per_v"), "memory_mv_per_v"


def fraction(figures, bench, name):
    if name not in figures:
        raise spice.SimulationError(f"the {bench} bench printed no {name}")
    return spice.number(bench, name, figures[name]) * 1e-3


def worst_slicer_noise(figures):
    """Largest slicer noise of the bench's points, in volts rms. Every point must be printed and be
    positive."""
    found = {}
    for name, value in figures.items():
        match = SLICER_NOISE.match(name)
        if match:
            found[match.group(1)] = spice.number("slicer noise", name, value)
    missing = [point for point in SLICER_NOISE_POINTS if point not in found]
    if missing:
        raise ValueError(f"the slicer noise bench printed no slicer noise at {missing}")
    if any(value <= 0 for value in found.values()):
        raise ValueError("the slicer noise bench printed a noise that is not positive")
    return max(found.values()) * 1e-3


def slicer_noise(setting, bias):
    """The slicer noise bench's points at the bias code, in mV rms."""
    _, figures = setting.simulate(set_parameter("slicer_noise", "bias_code", bias), "slicer_noise")
    worst_slicer_noise(figures)
    return {f"slicer_noise_mv_rms_{point}": figures[f"slicer_noise_mv_rms_{point}"] for point in SLICER_NOISE_POINTS}


def rate_bit(rate):
    """The level of a bench's rate parameter, 1 at 8 GBd and 0 at 16."""
    if rate not in RATE_BITS:
        raise ValueError(f"the benches run at 16 or 8 GBd, not {rate}")
    return RATE_BITS[rate]


def replica_sweep_deck(rate):
    """The replica bench's circuit, stepped through every bias code at the given rate with chop low,
    printing L1's differential input at its own clock edge."""
    circuit, marker, _ = set_parameter("replica", "rate", rate_bit(rate)).partition(".control")
    if not marker or "Xreplica " not in circuit or "Vchop chop_source 0 0\n" not in circuit:
        raise ValueError("benches/replica.sp no longer has the circuit that the replica sweep expects")
    lines = [f"replica l1 input against vref at its own clock edge at every bias code at {rate} gbd",
             circuit.partition("\n")[2],
             ".control",
             "setplot const",
             "let stretch = 1",
             "let edge = 0",
             "let stop = 0",
             "let step = 0",
             "let level = 0",
             "let input_mv = 0",
             "op",
             "let stretch = 1+@vrate[dc]/@vdd[dc]",
             "let edge = 312.5e-12*stretch",
             f"let stop = edge+{REPLICA_STOP_PS}e-12",
             "let step = 0.5e-12*stretch",
             f"foreach trial {' '.join(str(code) for code in range(BIAS_CODES))}"]
    for bit, weight in enumerate((8, 4, 2, 1)):
        lines += [f"  let level = @vdd[dc]*(floor($trial/{weight})-2*floor($trial/{2 * weight}))",
                  f"  alter vcode{3 - bit} dc = $&level"]
    lines += ["  tran $&step $&stop",
              "  let half = @vdd[dc]/2",
              "  meas tran l1_edge when v(xreplica.latch_late)=$&half rise=1 td=$&edge",
              "  let l1_input = v(xreplica.chopped_p)-v(xreplica.chopped_n)",
              "  meas tran input_at_edge find l1_input at=$&l1_edge",
              "  let input_mv = 1000*input_at_edge",
              "  echo \"l1_input_mv_$trial = $&input_mv\"",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def replica_inputs(figures, log_text):
    """L1's input in mV at every bias code, which must fall from code to code."""
    if FAILED_MEASURE.search(log_text):
        raise spice.SimulationError(f"the replica sweep failed a measurement: {FAILED_MEASURE.search(log_text).group(0).strip()}")
    missing = [code for code in range(BIAS_CODES) if f"l1_input_mv_{code}" not in figures]
    if missing:
        raise spice.SimulationError(f"the replica sweep printed no l1 input at codes {missing}")
    inputs = [spice.number("replica sweep", f"l1_input_mv_{code}", figures[f"l1_input_mv_{code}"])
              for code in range(BIAS_CODES)]
    if np.any(np.diff(inputs) >= 0):
        raise ValueError("the replica's l1 input does not fall from one bias code to the next")
    return [round(value, 3) for value in inputs]


def replica_sweep(setting, rate=16):
    """L1's differential input in mV at its own clock edge at every bias code, from the replica of the
    lane deck. Its sign is the decision that cal_integrator reads."""
    name = f"replica_sweep_{rate}"
    folder, figures = setting.simulate(replica_sweep_deck(rate), name)
    return replica_inputs(figures, (folder / f"{name}.log").read_text())


def table_at(setting, bias, rate=16):
    """Signed codes and thresholds in volts of the table bench at the bias code and rate."""
    deck = set_parameter("slicer_dac", "rate", rate_bit(rate), set_parameter("slicer_dac", "bias_code", bias))
    _, figures = setting.simulate(deck, "slicer_dac")
    return threshold_table(figures)
