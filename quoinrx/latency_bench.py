import argparse
import sys

import numpy as np

from quoinrx import blocks, lane, logic, measure, prbs, spice, training

DECK = spice.ROOT / "benches" / "latency.sp"
UNIT_INTERVAL = prbs.UNIT_INTERVAL
CLOCK_PERIOD = lane.Timing(16).clock_period
WORD_PERIOD = 8 * CLOCK_PERIOD
# rx_word's early register takes half a's outputs at the falling edge of ck1, a quarter cycle after the
# demux loads them, and its word register takes them half a cycle later at the rising edge
RTL_CYCLES = 0.75
CLOCK_FALL = 100e-12
RESET_RELEASE = 0.3e-9
# the demux first loads half a's outputs 1.12 ns into the run at ss, so data sampled from 1 ns on
# reaches them a load later, behind a group of the zeros before it
SAMPLE_START = 1.0e-9
PROBE_STOP = 0.7e-9
PROBE_MARKER = 1
# the marker is a half b symbol, so that half a never decides it, and the gap keeps the data's
# first edge off its pulse at the pads and at the ctle output
MARKER_LEAD = 7
PULSE_WINDOW = 6 * UNIT_INTERVAL
DATA_WORD = (1, 1, 0, 1)
DATA_GROUPS = 12
MINIMUM_GROUPS = 4
LAST_WORDS = 2
SLOTS = 4
SLOT_BITS = 3
OUTPUTS = [f"q{bit}" for bit in range(11, -1, -1)]
PROBE_VECTORS = ["v(padp)-v(padn)", "v(ctle_p)-v(ctle_n)", "v(track_a)"]
VECTORS = PROBE_VECTORS + ["v(ck1)"] + [f"v({node})" for node in OUTPUTS]


def setting_for(corner):
    return blocks.Setting.from_environment(corner, "latency")


def data_bit(index):
    """Half a's decision on its index-th data symbol. Each group of four is the complement of the one
    before, so every slot of the demux changes at every load whichever slot the data starts in, and
    every four in a row hold a one, so no group of the data passes for the zeros before it."""
    return DATA_WORD[index % SLOTS] ^ (index // SLOTS) % 2


def pattern(data_symbol, groups=DATA_GROUPS):
    """Levels from the start: -3, the isolated +3 marker MARKER_LEAD symbols before the data, and from
    data_symbol half a's data bits as -3 and +3, each sent twice so that half b's symbol repeats it."""
    marker = data_symbol - MARKER_LEAD
    if marker < 0 or MARKER_LEAD % 2 == 0:
        raise ValueError(f"the marker needs an odd lead inside the pattern, not symbol {marker}")
    levels = [-3] * (data_symbol + 2 * SLOTS * groups)
    levels[marker] = 3
    for index in range(SLOTS * groups):
        level = 3 if data_bit(index) else -3
        levels[data_symbol + 2 * index] = levels[data_symbol + 2 * index + 1] = level
    return np.array(levels)


def resting_waveform(levels, delay):
    """The far end's waveform with the first symbol's level held from time zero, so that the operating
    point already carries it."""
    time, plus, minus = prbs.transmitter_waveform(levels, delay)
    settled = np.flatnonzero(time >= delay + prbs.EDGE / 2)[0]
    plus[:settled], minus[:settled] = plus[settled], minus[settled]
    return time, plus, minus


def latency_deck(levels, delay, bias, stop, vectors, nodesets=None, options=lane.TRANSIENT_OPTIONS, supply=None):
    """The bench deck's transient to stop, writing vectors to latency.txt, or without nodesets its
    operating point alone, reached by a supply ramp to supply volts."""
    if nodesets is None and supply is None:
        raise ValueError("the operating point needs the corner's supply for its ramp")
    resting = nodesets is None
    time, plus, minus = resting_waveform(levels, delay)
    lines = [DECK.read_text().rstrip("\n"), "",
             prbs.pwl_source("tx_p", "tx_source_p", "0", time, plus),
             prbs.pwl_source("tx_n", "tx_source_n", "0", time, minus),
             *lane.bench_clock(CLOCK_FALL, resting),
             lane.bench_reference(resting),
             lane.reset_source(RESET_RELEASE), "",
             "* integrator bias code"]
    lines += [f"rbias{bit} bias{bit} {'vdd' if (bias >> bit) & 1 else '0'} 1k" for bit in range(3, -1, -1)]
    lines += ["", ".options " + options] + (nodesets or []) + [".control"]
    if resting:
        lines += [f"dc vdd {lane.RAMP_START:.4g} {supply:.4f} {lane.RAMP_STEP:.4g}", "wrnodev nodes.txt"]
    else:
        lines += [f"tran 1p {stop:.6e} 0 {lane.MAXIMUM_STEP:.1e}", "wrdata latency.txt " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def peak_time(time, value, start, stop):
    """Instant of the largest value within start to stop, through a parabola on the three points around
    it. A largest value at either end of the window is no peak."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 3:
        raise measure.MeasurementError(f"too few points from {start:.4g} to {stop:.4g} s for a peak")
    top = inside[np.argmax(value[inside])]
    if top in (inside[0], inside[-1]):
        raise measure.MeasurementError(f"the largest value from {start:.4g} to {stop:.4g} s lies at the window's end")
    (t0, t1, t2), (v0, v1, v2) = time[top - 1:top + 2], value[top - 1:top + 2]
    # vertex of the parabola through the three points, on an uneven grid
    slope_left, slope_right = (v1 - v0) / (t1 - t0), (v2 - v1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature >= 0:
        return float(t1)
    return float((t0 + t1) / 2 - slope_left / (2 * curvature))


def pulse_delays(time, pad, ctle, start):
    """Delays from a marker's start at the far end to its pulse peak at the pads and at the ctle output."""
    return (peak_time(time, pad, start, start + PULSE_WINDOW) - start,
            peak_time(time, ctle, start, start + PULSE_WINDOW) - start)


def placement(time, pad, ctle, track, marker_start):
    """The far end's delay for the main run, putting the first data symbol's ctle peak on a falling
    track_a edge after SAMPLE_START, and the data symbol's index from the start of the pattern."""
    _, ctle_delay = pulse_delays(time, pad, ctle, marker_start)
    falls = lane.sampling_instants(time, track)
    if len(falls) < 2:
        raise measure.MeasurementError("the probe run shows fewer than two falling track_a edges")
    last = falls[-1]
    sample = last + CLOCK_PERIOD * max(0, int(np.ceil((SAMPLE_START - last) / CLOCK_PERIOD)))
    data_start = sample - ctle_delay
    data_symbol = int(np.floor((data_start - prbs.EDGE) / UNIT_INTERVAL))
    return data_start - data_symbol * UNIT_INTERVAL, data_symbol


def read_groups(time, clock, outputs, vdd):
    """At every crossing of ck1, its instant, whether it rises, and the twelve demux outputs as bits,
    q11 first."""
    if len(outputs) != SLOTS * SLOT_BITS:
        raise measure.MeasurementError(f"{len(outputs)} demux outputs where {SLOTS * SLOT_BITS} were recorded")
    instants, rising = lane.crossings(time, clock, vdd / 2)
    bits = np.array([[int(np.interp(instant, time, output) > vdd / 2) for output in outputs] for instant in instants])
    return instants, rising, bits.reshape(len(instants), SLOTS * SLOT_BITS)


def slot_bits(bits, slot):
    """msb, lsb and error bit of a slot, slot 0 the oldest, from outputs ordered q11 to q0."""
    first = (SLOTS - 1 - slot) * SLOT_BITS
    return bits[..., first], bits[..., first + 1], bits[..., first + 2]


def expected(index, count):
    """Half a's msb for its index-th data symbol: low before the data, and None past its end."""
    if index < 0:
        return 0
    return data_bit(index) if index < count else None


def align(bits, count):
    """The offset at which slot k of group n holds data symbol 4n + k + offset, the only one under which
    every group from the one before the data to the end of the data matches the sent bits, with the lsb
    low and the error bit equal to the msb."""
    found = []
    for offset in range(-SLOTS * len(bits), SLOTS):
        first = -((offset + SLOTS - 1) // SLOTS) - 1
        if first < 0:
            continue
        compared, errors = 0, 0
        for group in range(first, len(bits)):
            for slot in range(SLOTS):
                want = expected(SLOTS * group + slot + offset, count)
                if want is None:
                    continue
                msb, lsb, error = slot_bits(bits[group], slot)
                compared += 1
                errors += (msb != want) + (lsb != 0) + (error != want)
        if compared >= SLOTS * MINIMUM_GROUPS and errors == 0:
            found.append(offset)
    if len(found) != 1:
        raise measure.MeasurementError(f"the demux outputs match the sent data at {len(found)} offsets, not one")
    return found[0]


def word_delays(time, q_msb, q_error, instants, rising, bits, offset, arrival, vdd):
    """For each group that ck1's falling edge takes as the early half of a word and whose slot 0 changes
    there: the delay from its slot 0 symbol's arrival at the pads to the later of that slot's msb and
    error crossings, and from that crossing to the next rising edge of ck1. arrival(index) is the pad
    arrival of data symbol index."""
    delays = []
    for group in range(1, len(instants) - 1):
        index = SLOTS * group + offset
        if rising[group] or not rising[group + 1] or index < 0:
            continue
        if slot_bits(bits[group], 0)[0] == slot_bits(bits[group - 1], 0)[0]:
            continue
        changes = []
        for output in (q_msb, q_error):
            found, _ = lane.crossings(time, output, vdd / 2)
            found = found[(found > instants[group - 1]) & (found < instants[group])]
            if len(found) != 1:
                raise measure.MeasurementError(f"slot 0 crosses {len(found)} times before the ck1 edge at "
                                               f"{instants[group]:.4g} s, not once")
            changes.append(found[0])
        change = max(changes)
        delays.append((change - arrival(index), instants[group + 1] - change))
    if not delays:
        raise measure.MeasurementError("no early group changes its slot 0 within the run")
    return delays


def probe(setting, bias, nodesets):
    """Far-end delay and data symbol of the main run, from the marker alone."""
    levels = np.full(PROBE_MARKER + MARKER_LEAD, -3)
    levels[PROBE_MARKER] = 3
    deck = latency_deck(levels, prbs.EDGE, bias, PROBE_STOP, PROBE_VECTORS, nodesets)
    folder, _ = setting.simulate(deck, "probe")
    time, pad, ctle, track = lane.read_table(folder / "latency.txt", len(PROBE_VECTORS))
    return placement(time, pad, ctle, track, prbs.EDGE + PROBE_MARKER * UNIT_INTERVAL)


def analyse(folder, vdd, delay, data_symbol):
    """The bench's figures from the main run's table."""
    time, pad, ctle, track, clock, *outputs = lane.read_table(folder / "latency.txt", len(VECTORS))
    marker = data_symbol - MARKER_LEAD
    marker_start = delay + marker * UNIT_INTERVAL
    pad_delay, ctle_delay = pulse_delays(time, pad, ctle, marker_start)

    def arrival(index):
        return marker_start + pad_delay + (2 * index + MARKER_LEAD) * UNIT_INTERVAL

    falls = lane.sampling_instants(time, track)
    peak = marker_start + ctle_delay + MARKER_LEAD * UNIT_INTERVAL
    if len(falls) == 0:
        raise measure.MeasurementError("track_a never falls")
    sampling = falls[np.argmin(np.abs(falls - peak))] - peak

    instants, rising, bits = read_groups(time, clock, outputs, vdd)
    offset = align(bits, SLOTS * DATA_GROUPS)
    delays = word_delays(time, outputs[OUTPUTS.index("q2")], outputs[OUTPUTS.index("q0")], instants, rising, bits,
                         offset, arrival, vdd)
    transistor, to_clock = max(delays)
    return {"latency_ns": (transistor + RTL_CYCLES * WORD_PERIOD) * 1e9,
            "pad_to_demux_ns": transistor * 1e9,
            "rtl_cycles": RTL_CYCLES,
            "demux_to_word_clock_ns": to_clock * 1e9,
            "pad_to_word_clock_ns": (transistor + to_clock) * 1e9,
            "pad_arrival_ps": pad_delay * 1e12,
            "sampling_after_ctle_peak_ps": sampling * 1e12,
            "words_measured": len(delays)}


def run(corner):
    setting = setting_for(corner)
    vdd = setting.vdd()

    # integrator bias code from the replica sweep and cal_integrator, as the model bench finds it
    bias = training.bias_search(setting.corner, blocks.replica_sweep(setting), setting.folder / "training")

    def operating_deck(options):
        return latency_deck(np.array([-3]), prbs.EDGE, bias, None, None, options=options, supply=vdd)

    nodesets = lane.operating_point(setting, operating_deck)
    delay, data_symbol = probe(setting, bias, nodesets)

    # main run to the rising ck1 edge after the last early group wanted, whichever edge of ck1 takes
    # the first group of the data
    levels = pattern(data_symbol)
    stop = delay + data_symbol * UNIT_INTERVAL + (LAST_WORDS + 1.5) * WORD_PERIOD
    folder, _ = setting.simulate(latency_deck(levels, delay, bias, stop, VECTORS, nodesets), "latency")
    figures = analyse(folder, vdd, delay, data_symbol)
    figures["bias_code"] = bias
    return figures


FORMATS = {"latency_ns": ".4f", "pad_to_demux_ns": ".4f", "rtl_cycles": ".2f", "demux_to_word_clock_ns": ".4f",
           "pad_to_word_clock_ns": ".4f", "words_measured": "d", "bias_code": "d"}


def main():
    parser = argparse.ArgumentParser(description="pad to word register latency of half a at one corner")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        figures = run(args.corner)
    except (spice.SimulationError, measure.MeasurementError, training.TrainingError, logic.LogicError, ValueError,
            OSError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
    print("note: the pad arrival is the peak of the isolated marker pulse at the pads, half a samples the first "
          "data symbol at its ctle peak, and the transistor part ends at the later half-supply crossing of slot 0's "
          "msb and error bit")
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.2f')}}")


if __name__ == "__main__":
    main()
