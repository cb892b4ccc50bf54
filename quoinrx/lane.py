import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from quoinrx import blocks, channel, logic, logic_model, measure, model, model_bench, prbs, spice, training, words
from quoinrx.eye import ctle_centres

START_SYMBOLS = 40
COMPARED_SYMBOLS = 256
LATENCY_SYMBOLS = 32
SYMBOLS = START_SYMBOLS + COMPARED_SYMBOLS + LATENCY_SYMBOLS
RATES = (16, 8)
TRANSMIT_DELAY = 1.0e-9
RESET_RELEASE = 0.6e-9
SLICERS = ("low", "mid", "high", "error")
MAGNITUDE_BITS = 6
MAXIMUM_STEP = 2e-12
# the transient's own operating point failed at ff under every option set tried, while a plain .op
# of the same deck converged, so the .op runs first and its node voltages seed the transient as
# nodesets. Its convergence hangs on the order of the matrix, so each set is tried in turn. gmin
# stepping fails on the bias loops, so source stepping goes alone first, and a shunt on every node
# (under 1 nA a node) keeps it off floating nodes
OPERATING_POINTS = ("gminsteps=0 rshunt=1e9", "rshunt=1e9", "gminsteps=0 noopiter rshunt=1e8")
# the bench clock rests with both sides high, so that both halves' latches sit in reset at the
# operating point. With one side high, one half's strongarms decided equal inputs there and left their
# SR latches half-way, and the falling-edge demux capture behind them broke source stepping. The
# operating point is then the end of a supply ramp, with the resting clock and the reference current
# following the supply, because ngspice's own source stepping still failed at ff. A ramp from zero
# failed at 52 mV at tt, so it starts at 0.1 V
RAMP_START = 0.1
RAMP_STEP = 2.5e-3
# gear, because at ff the trapezoidal rule stopped on a step of 2.5e-24 s, at 1.374 ns with the
# bridges of the old deck and at 2.31 ns in the channel ladder without them
TRANSIENT_OPTIONS = "gminsteps=0 rshunt=1e9 method=gear"


class Timing:
    """Symbol and bench clock timing of the lane at one rate in GBd, with the level of rx_top's rate pin."""

    def __init__(self, rate):
        if rate not in RATES:
            raise ValueError(f"the lane runs at {' or '.join(map(str, RATES))} GBd, not {rate}")
        self.rate = rate
        self.unit_interval = logic_model.UNIT_INTERVALS[rate]
        self.clock_period = 2 * self.unit_interval
        self.bit_rate = 2 / self.unit_interval
        self.rate_pin = "vdd" if rate == 8 else "0"


def code_bits(code):
    magnitude = min(abs(code), 2 ** MAGNITUDE_BITS - 1)
    return [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS - 1, -1, -1)] + [int(code >= 0)]


def lane_deck(levels, peak, bias, codes, clock_fall, nodesets=None, options=TRANSIENT_OPTIONS, supply=None, rate=16):
    """The lane's transient from the given nodesets, or without them its operating point alone, reached
    by a supply ramp to supply volts, whose node voltages go to nodes.txt."""
    if nodesets is None and supply is None:
        raise ValueError("the lane's operating point needs the corner's supply for its ramp")
    timing = Timing(rate)
    unit_interval = timing.unit_interval

    def level(bit):
        return "vdd" if bit else "0"

    peak_nodes = [level((peak >> bit) & 1) for bit in (2, 1, 0)]
    bias_nodes = [level((bias >> bit) & 1) for bit in (3, 2, 1, 0)]
    # chop stays low and the replica's decision open until the calibration logic drives them
    chop_node = level(0)
    code_nodes = []
    for half in "ab":
        for slicer in SLICERS:
            code_nodes += [level(bit) for bit in code_bits(codes[(half, slicer)])]
    outputs = [f"{half}_q{bit}" for half in "ab" for bit in range(11, -1, -1)]
    time, plus, minus = prbs.transmitter_waveform(levels, TRANSMIT_DELAY, unit_interval)
    stop = TRANSMIT_DELAY + (len(levels) + 2) * unit_interval
    resting = nodesets is None
    lines = [f"quoinrx lane, PAM4 PRBS7 at {rate} GBd from the far-end transmitter to the 32-bit word",
             ".param wire_scale=1",
             "vdd vdd 0 {vdd}",
             ".include $ROOT/benches/channel.sp",
             ".include $ROOT/spice/slicer.sp",
             ".include $ROOT/spice/half_path.sp",
             ".include $ROOT/spice/replica.sp",
             ".include $ROOT/spice/rx_top.sp", "",
             "* far end, 50 ohm per side",
             prbs.pwl_source("tx_p", "tx_source_p", "0", time, plus),
             prbs.pwl_source("tx_n", "tx_source_n", "0", time, minus),
             "rtx_p tx_source_p txp 50",
             "rtx_n tx_source_n txn 50",
             "xchannel txp txn padp padn 0 channel", "",
             "* bench clock through 50 ohm per side, ckp falling at the chosen instant",
             *bench_clock(clock_fall, resting, timing.clock_period),
             "rck_p ck_source_p ckp 50",
             "rck_n ck_source_n ckn 50",
             bench_reference(resting),
             reset_source(RESET_RELEASE),
             "rreset reset_source rst_n 1k", "",
             spice_wrap(["Xrx", "padp", "padn", "ckp", "ckn", "iref", "rst_n", "0", timing.rate_pin] + peak_nodes + bias_nodes
                        + [chop_node] + code_nodes + outputs + ["ck1", "replica_decision", "vdd", "0", "rx_top"]), "",
             ".options " + options] + (nodesets or []) + [
             ".control",
             *([f"dc vdd {RAMP_START:.4g} {supply:.4f} {RAMP_STEP:.4g}", "wrnodev nodes.txt"] if nodesets is None else [
                 f"tran 1p {stop:.6e} 0 {MAXIMUM_STEP:.1e}",
                 "wrdata lane_analog.txt v(xrx.ctle_p)-v(xrx.ctle_n) v(xrx.track_a) v(xrx.track_b)",
                 f"meas tran supply_current avg i(vdd) from={TRANSMIT_DELAY + START_SYMBOLS * unit_interval:.6e} "
                 f"to={TRANSMIT_DELAY + (START_SYMBOLS + COMPARED_SYMBOLS) * unit_interval:.6e}",
                 "wrdata lane_outputs.txt " + " ".join(f"v({node})" for node in REPLAY_NODES)]),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def bench_clock(clock_fall, resting, period=Timing(16).clock_period):
    """The bench clock's two sources, at rest with both sides following the supply, or running with ckp
    falling at clock_fall."""
    if resting:
        return ["* bench clock at rest, both sides at the supply as it ramps",
                "eck_p ck_source_p 0 vdd 0 1",
                "eck_n ck_source_n 0 vdd 0 1"]
    half_period = period / 2
    clock_start = clock_fall - prbs.EDGE / 2 - half_period
    return ["* both sides rest high until ckn first falls, like a cml driver with its tail off",
            f"vck_p ck_source_p 0 pulse({{vdd}} 0 {clock_start + half_period:.6e} {prbs.EDGE:.3e} "
            f"{prbs.EDGE:.3e} {half_period - prbs.EDGE:.6e} {period:.6e})",
            f"vck_n ck_source_n 0 pulse({{vdd}} 0 {clock_start:.6e} {prbs.EDGE:.3e} "
            f"{prbs.EDGE:.3e} {half_period - prbs.EDGE:.6e} {period:.6e})"]


def bench_reference(resting):
    """The 20 uA reference, following the supply while it ramps."""
    return "giref vdd iref vdd 0 {20u/vdd}" if resting else "iref vdd iref 20u"


def reset_source(release):
    return f"vreset reset_source 0 pwl(0 0 {release:.4e} 0 {release + prbs.EDGE:.4e} {{vdd}})"


def operating_point(setting, deck):
    """Node voltages of the first option set whose .op converges, as nodeset lines."""
    for attempt, options in enumerate(OPERATING_POINTS):
        try:
            folder, _ = setting.simulate(deck(options), "operating_point")
        except spice.SimulationError as problem:
            if attempt == len(OPERATING_POINTS) - 1:
                raise
            print(f"note: the operating point failed with {options}: {problem}", file=sys.stderr)
            continue
        lines = (folder / "nodes.txt").read_text().splitlines()
        nodesets = [".nodeset" + line[len(".ic"):] for line in lines if line.startswith(".ic v(")]
        if not nodesets:
            raise spice.SimulationError(f"{folder / 'nodes.txt'} holds no node voltage")
        return nodesets


def spice_wrap(words_list, width=100):
    lines, line = [], words_list[0]
    for word in words_list[1:]:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


# rx_word's inputs, most significant first, as rx_word_cosim takes them
REPLAY_NODES = ["rst_n", "ck1"] + [f"{half}_q{bit}" for half in "ba" for bit in range(11, -1, -1)]
REPLAY = spice.ROOT / "build" / "rtl" / "rx_word_replay.vvp"


def crossings(time, value, level):
    """Interpolated instants where value crosses level, and whether each crossing rises."""
    above = value >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    instants = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return instants, above[index + 1]


def replay_words(folder, vdd):
    """Run rx_word in Icarus on the demux outputs that the transient recorded, each node read at half the
    supply, and leave its trace in words.vcd."""
    folder = Path(folder)
    columns = read_table(folder / "lane_outputs.txt", len(REPLAY_NODES))
    time = columns[0]
    events = []
    for position, value in enumerate(columns[1:]):
        bit = len(REPLAY_NODES) - 1 - position
        events.append((0.0, bit, int(value[0] >= vdd / 2)))
        instants, rising = crossings(time, value, vdd / 2)
        events += [(instant, bit, int(rise)) for instant, rise in zip(instants, rising)]
    events.sort(key=lambda event: event[0])
    (folder / "replay_events.txt").write_text("".join(f"{instant * 1e12:.4f} {bit} {value}\n"
                                                      for instant, bit, value in events))
    result = subprocess.run(["vvp", "-n", str(REPLAY), "+events=replay_events.txt", "+vcd=words.vcd"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise spice.SimulationError(f"the rx_word replay failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return folder / "words.vcd"


def sampling_instants(time, track):
    """Falling mid-supply crossings of a track clock, interpolated."""
    instants, rising = crossings(time, track, (track.max() + track.min()) / 2)
    return instants[~rising]


def pad_arrival(termination=channel.MATCHED, step=model.STEP, rate=16):
    """Time from the start of a sent symbol to the peak of its pulse at the pads, from the channel model
    ended in termination ohms differential."""
    _, pulse = model.pulse_response(termination=termination, step=step, unit_interval=Timing(rate).unit_interval)
    return float(np.argmax(pulse) * step)


def run(corner, rate=16):
    timing = Timing(rate)
    unit_interval = timing.unit_interval
    setting = blocks.Setting.from_environment(corner)
    setting.folder = model_bench.rate_folder(setting.folder, rate)
    vdd = setting.vdd()
    levels = prbs.prbs7_levels(SYMBOLS)

    # the model bench's walk through the corner, whose trained codes the deck takes
    found = model_bench.walk(setting, rate)
    peak, bias, offset, pulse, kick, curve = found.peak, found.bias, found.phase, found.pulse, found.kick, found.curve
    codes = {(half, slicer): found.trained[f"code_{half}_{slicer}"] for half in "ab" for slicer in SLICERS}

    # outer level in the middle of the +3 cloud, with the CTLE's large-signal curve at the chosen code
    pattern = levels[:prbs.PERIOD_SYMBOLS]
    linear = model.symbol_samples(pulse, pattern, offset, unit_interval=unit_interval, kickback=kick)[pattern == 3].mean()
    outer = float(model.symbol_samples(pulse, pattern, offset, unit_interval=unit_interval, kickback=kick,
                                       curve=curve)[pattern == 3].mean())

    # sample half a's symbols at the model's phase, the first a whole clock period after reset
    first_sample = TRANSMIT_DELAY + offset
    while first_sample - found.delay < RESET_RELEASE + 2 * timing.clock_period:
        first_sample += timing.clock_period
    clock_fall = first_sample - found.delay

    def operating_deck(options):
        return lane_deck(levels, peak, bias, codes, clock_fall, options=options, supply=vdd, rate=rate)

    nodesets = operating_point(setting, operating_deck)
    folder, figures = setting.simulate(lane_deck(levels, peak, bias, codes, clock_fall, nodesets, rate=rate), "lane")
    replay_words(folder, vdd)

    print(f"peak_code = {peak}")
    print(f"bias_code = {bias}")
    print(f"sampling_offset_ps = {offset * 1e12:.2f}")
    print(f"clock_delay_ps = {found.delay * 1e12:.2f}")
    print(f"outer_level_mv = {outer * 1e3:.2f}")
    print(f"outer_compression_pct = {(1 - outer / linear) * 100:.2f}")
    print(f"kickback_mv_per_v = {kick * 1e3:.2f}")
    print(f"termination_ohm = {found.load:.2f}")
    for (half, slicer), code in codes.items():
        print(f"code_{half}_{slicer} = {code}")
    print_figures(analyse(folder, figures["supply_current"], vdd, levels, offset, pulse,
                          pad_arrival(found.load, rate=rate), kick, curve, rate))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.2f')}}")


COMPARE_WINDOW = 63
CURSOR_LAGS = np.arange(-3, 7)
CURSOR_EARLY = 9e-12
EYES = ("lower", "middle", "upper")
FORMATS = {"symbols": "d", "symbol_errors": "d", "lag_symbols": "d", "latency_ns": ".4f", "energy_pj_per_bit": ".4f",
           "eye_width_ctle_ui": ".4f", "model_eye_width_ctle_ui": ".4f", "eye_centre_error_ui": ".4f",
           **{f"{source}eye_centre_{name}_ctle_ui": ".4f" for source in ("", "model_") for name in EYES}}


def read_table(path, vectors):
    """Time and each vector from a wrdata table, whose columns are time and value for each vector in turn."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise measure.MeasurementError(f"{path} is garbled: {problem}") from None
    if table.shape[0] < 100 or table.shape[1] != 2 * vectors:
        raise measure.MeasurementError(f"{path} holds no table of time and {vectors} vectors")
    time = table[:, 0]
    if any(not np.array_equal(table[:, column], time) for column in range(2, 2 * vectors, 2)):
        raise measure.MeasurementError(f"{path} holds vectors on different time points")
    return [time] + [table[:, column] for column in range(1, 2 * vectors, 2)]


def read_analog(path):
    """Time, CTLE output and the two track clocks from the lane's wrdata table."""
    return tuple(read_table(path, 3))


def analyse(folder, supply_current, vdd, levels, offset, pulse, arrival, kick=0.0, curve=None, rate=16):
    """Figures of a finished lane run: the sampling phase, the symbol compare with its lag and the
    pad-to-word latency, the eye at the CTLE output against the model's at the same phase and node
    (height, width and the cursor 2 UI back), and the energy per bit. arrival is the time from a
    symbol's start at the transmitter to the peak of its pulse at the pads, kick the hold
    capacitors' kickback that the model adds, and curve the CTLE's large-signal curve that the
    model's eye height and width pass through. The model's cursors are those of its pulse. The centre
    of each eye, the middle of its open phases, is in UI from the symbol's start at the transmitter,
    as the sampling phase is, and is given only for an eye open in both."""
    timing = Timing(rate)
    unit_interval = timing.unit_interval
    folder = Path(folder)
    time, ctle, track_a, track_b = read_analog(folder / "lane_analog.txt")

    # sampling phase of the compared symbols
    instants = np.sort(np.concatenate([sampling_instants(time, track_a), sampling_instants(time, track_b)]))
    index = np.round((instants - TRANSMIT_DELAY - offset) / unit_interval).astype(int)
    compared = (index >= START_SYMBOLS) & (index < START_SYMBOLS + COMPARED_SYMBOLS)
    if compared.sum() < COMPARED_SYMBOLS // 2:
        raise measure.MeasurementError("the track clocks sample too few of the compared symbols")
    phase = float(np.median(instants[compared] - TRANSMIT_DELAY - index[compared] * unit_interval))

    # transistor eye at the CTLE output and the model's at the same phase
    block = levels[START_SYMBOLS:START_SYMBOLS + COMPARED_SYMBOLS]
    start = TRANSMIT_DELAY + START_SYMBOLS * unit_interval
    eye = measure.smallest_eye(time, ctle, unit_interval, phase / unit_interval, block, start)
    width = measure.eye_width(time, ctle, unit_interval, block, start, phase / unit_interval)
    pattern = levels[:prbs.PERIOD_SYMBOLS]
    model_eye = model.eye_heights(model.symbol_samples(pulse, pattern, phase, unit_interval=unit_interval, kickback=kick,
                                                       curve=curve), pattern).min()
    model_width = model.eye_width(pulse, pattern, phase, unit_interval=unit_interval, kickback=kick, curve=curve)
    centres = measure.eye_centres(time, ctle, unit_interval, block, start, phase / unit_interval)
    model_centres = [None if centre is None else centre / unit_interval
                     for centre in ctle_centres(pulse, pattern, phase, kickback=kick, curve=curve,
                                                unit_interval=unit_interval)]

    # cursor 2 UI back, at the sampling phase and earlier
    rows = np.arange(START_SYMBOLS, START_SYMBOLS + COMPARED_SYMBOLS)
    back = int(np.flatnonzero(CURSOR_LAGS == 2)[0])
    cursor, early = (measure.cursors(time, ctle, unit_interval, (phase - shift) / unit_interval, levels,
                                     TRANSMIT_DELAY, rows, CURSOR_LAGS)[back] for shift in (0.0, CURSOR_EARLY))

    # symbols from the words, their lag and latency
    found = words.read_words(folder / "words.vcd")
    received_codes, _ = words.symbols(found)
    received = [prbs.GRAY_LEVEL[(code >> 1, code & 1)] for code in received_codes]
    comparison = measure.compare_symbols(block, received, window=COMPARE_WINDOW)
    energy = -supply_current * vdd / timing.bit_rate
    if energy <= 0:
        raise measure.MeasurementError("the supply current flows the wrong way")

    figures = {"sampling_phase_ps": phase * 1e12,
               "symbols": comparison.compared,
               "symbol_errors": comparison.errors,
               "lag_symbols": START_SYMBOLS + comparison.lag}
    if comparison.errors == 0:
        delays = words.latencies([word_time for word_time, _, _ in found], comparison.lag, start + arrival,
                                 unit_interval, COMPARED_SYMBOLS)
        # a lag beyond the window is read a pattern off, which puts a word before its own symbols
        if min(delays) <= 0:
            raise measure.MeasurementError(f"a word is strobed before its first symbol reaches the pads, "
                                           f"so the lag of {START_SYMBOLS + comparison.lag} symbols is a pattern off")
        figures["latency_ns"] = max(delays) * 1e9
    figures.update({"eye_ctle_mv": eye * 1e3,
                    "model_eye_ctle_mv": model_eye * 1e3,
                    "eye_width_ctle_ui": width,
                    "model_eye_width_ctle_ui": model_width,
                    "cursor_2ui_back_mv": cursor * 1e3,
                    "cursor_2ui_back_early_mv": early * 1e3,
                    "model_cursor_2ui_back_mv": model_back(pulse, phase, kick, unit_interval) * 1e3,
                    "model_cursor_2ui_back_early_mv": model_back(pulse, phase - CURSOR_EARLY, kick, unit_interval) * 1e3,
                    "energy_pj_per_bit": energy * 1e12})
    for name, centre, model_centre in zip(EYES, centres, model_centres):
        if centre is not None and model_centre is not None:
            figures[f"eye_centre_{name}_ctle_ui"] = centre
            figures[f"model_eye_centre_{name}_ctle_ui"] = model_centre
    if None not in centres and None not in model_centres:
        figures["eye_centre_error_ui"] = centre_error(centres, model_centres)
    if eye > 0:
        figures["model_error_pct"] = abs(model_eye - eye) / eye * 100
    return figures


def centre_error(centres, model_centres):
    """Largest difference between the transistors' and the model's centres of the same eye."""
    if len(centres) != len(EYES) or len(model_centres) != len(EYES):
        raise measure.MeasurementError("an eye centre is missing")
    return max(abs(centre - model_centre) for centre, model_centre in zip(centres, model_centres))


def model_back(pulse, phase, kick, unit_interval=logic_model.UNIT_INTERVALS[16]):
    """The model's cursor 2 UI back, the pulse's own and the kickback of that symbol's sample."""
    return (model.cursor(pulse, phase, 2, unit_interval=unit_interval)
            + kick * model.cursor(pulse, phase, 0, unit_interval=unit_interval))


def main():
    parser = argparse.ArgumentParser(description="PAM4 PRBS7 lane from pad to word at one corner")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--rate", default=16, type=int, choices=RATES, help="symbol rate in GBd")
    args = parser.parse_args()
    try:
        run(args.corner, args.rate)
    except (spice.SimulationError, measure.MeasurementError, training.TrainingError, logic.LogicError, ValueError,
            OSError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
