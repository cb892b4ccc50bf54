import argparse
import re
import sys
from pathlib import Path

from quoinrx import measure

WORD_BITS = 32
ERROR_BITS = 16
SYMBOLS_PER_WORD = 16
CODES = (0, 1, 2, 3)
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


VARIABLE = re.compile(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+([^\s\[]+)(?:\s*\[(\d+)(?::(\d+))?\])?\s+\$end")


def read_vcd(path):
    """Return the value changes in order as (time in seconds, one-bit name, value); bit i of a vector v is
    named vi."""
    text = Path(path).read_text()
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise ValueError(f"{path}: no $enddefinitions, not a VCD file")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", header)
    if not scale or scale.group(2) not in UNITS:
        raise ValueError(f"{path}: no readable $timescale")
    step = int(scale.group(1)) * UNITS[scale.group(2)]
    names = {}
    for width, identifier, name, most, least in VARIABLE.findall(header):
        width = int(width)
        if width == 1 and not least:
            bits = [name]
        else:
            most = int(most) if most else width - 1
            least = int(least) if least else most
            if abs(most - least) + 1 != width:
                raise ValueError(f"{path}: {name} declares {width} bits over [{most}:{least}]")
            order = range(most, least - 1, -1) if most >= least else range(most, least + 1)
            bits = [f"{name}{index}" for index in order]
        names.setdefault(identifier, []).append(bits)
    if not names:
        raise ValueError(f"{path}: no signals declared")
    changes = []
    time = None
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            time = int(line[1:]) * step
            continue
        if line[0] in "bB":
            value, _, identifier = line[1:].partition(" ")
            identifier = identifier.strip()
        else:
            value, identifier = line[0], line[1:]
        value = value.lower()
        if identifier not in names or not value or set(value) - set("01xz"):
            raise ValueError(f"{path}: unreadable line {line!r}")
        for bits in names[identifier]:
            if len(value) > len(bits):
                raise ValueError(f"{path}: {line!r} is wider than its signal")
            # a shorter vector value extends left with 0, or with its own x or z
            padded = value.rjust(len(bits), value[0] if value[0] in "xz" else "0")
            if time is None:
                time = 0.0
            changes += [(time, bit, level) for bit, level in zip(bits, padded)]
    return changes


def read_words(path):
    """Return (time, data word, error bits) at every toggle of the strobe, in order."""
    changes = read_vcd(path)
    wanted = {f"word{i}" for i in range(WORD_BITS)} | {f"error{i}" for i in range(ERROR_BITS)} | {"strobe"}
    present = {name for _, name, _ in changes}
    missing = sorted(wanted - present)
    if missing:
        raise ValueError(f"{path}: signals missing from the trace: {' '.join(missing[:4])}")
    state = {}
    words = []
    index = 0
    while index < len(changes):
        time = changes[index][0]
        strobe_before = state.get("strobe")
        while index < len(changes) and changes[index][0] == time:
            _, name, value = changes[index]
            state[name] = value
            index += 1
        if state.get("strobe") not in ("0", "1"):
            raise ValueError(f"{path}: strobe unknown at {time:.4g} s")
        if strobe_before is None or state["strobe"] == strobe_before:
            continue
        bits = [state[f"word{i}"] for i in range(WORD_BITS)] + [state[f"error{i}"] for i in range(ERROR_BITS)]
        if any(bit not in "01" for bit in bits):
            raise ValueError(f"{path}: unknown bit in the word at {time:.4g} s")
        word = sum(int(state[f"word{i}"]) << i for i in range(WORD_BITS))
        error = sum(int(state[f"error{i}"]) << i for i in range(ERROR_BITS))
        words.append((time, word, error))
    return words


def symbols(words):
    """Return the symbols (Gray code, msb first) and their error bits in the order they were sent."""
    codes, errors = [], []
    for _, word, error in words:
        for slot in range(SYMBOLS_PER_WORD):
            codes.append((word >> (2 * slot)) & 3)
            errors.append((error >> slot) & 1)
    return codes, errors


def align(recovered, sent):
    """Offset into recovered where sent starts whole, and the count of mismatches there, by the
    symbol compare of the lane. A stream that cannot be aligned raises."""
    if not sent:
        raise ValueError("no sent symbols to compare")
    if len(recovered) < len(sent):
        raise ValueError(f"only {len(recovered)} symbols recovered for {len(sent)} sent")
    comparison = measure.compare_symbols(sent, recovered, window=len(recovered), shortest=len(sent), levels=CODES)
    return -comparison.lag, comparison.errors


def latencies(times, lag, first, period, count):
    """For every word whose first slot carries one of count sent symbols (slot j of the stream
    carries sent symbol j + lag), its strobe time less the instant of that symbol, first being the
    instant of sent symbol 0."""
    found = []
    for number, time in enumerate(times):
        symbol = number * SYMBOLS_PER_WORD + lag
        if 0 <= symbol < count:
            found.append(time - (first + symbol * period))
    if not found:
        raise ValueError("no word starts with a sent symbol")
    return found


def seconds(text):
    text = text.strip().lower().rstrip("s")
    if text and text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def digits(text, allowed):
    if not text or any(character not in allowed for character in text):
        raise ValueError(f"garbled sequence {text[:20]!r}")
    return [int(character) for character in text]


def main(argv=None):
    parser = argparse.ArgumentParser(description="read rx_word's words from a trace and compare them with the sent symbols")
    parser.add_argument("trace")
    parser.add_argument("--sent", required=True, help="sent symbols in Gray code, one digit 0 to 3 each")
    parser.add_argument("--errors", required=True, help="sent error bits, one digit each")
    parser.add_argument("--first", required=True, help="instant of the first sent symbol, the start of the latency")
    parser.add_argument("--period", required=True, help="symbol period")
    args = parser.parse_args(argv)
    try:
        sent = digits(args.sent, "0123")
        sent_errors = digits(args.errors, "01")
        if len(sent_errors) != len(sent):
            raise ValueError("the error bits and the symbols differ in length")
        words = read_words(args.trace)
        codes, errors = symbols(words)
        offset, mismatches = align(codes, sent)
        error_mismatches = sum(a != b for a, b in zip(errors[offset:offset + len(sent)], sent_errors))
    except (OSError, ValueError) as problem:
        print(f"error: {problem}")
        return 1
    print("recovered " + "".join(map(str, codes[offset:offset + len(sent)])))
    print(f"words = {len(words)}")
    print(f"symbols = {len(sent)}")
    print(f"symbol_mismatches = {mismatches}")
    print(f"mismatched_error_bits = {error_mismatches}")
    if mismatches or error_mismatches:
        print("error: the words differ from the sent symbols, so they give no latency")
        return 1
    try:
        delay = max(latencies([time for time, _, _ in words], -offset, seconds(args.first), seconds(args.period), len(sent)))
    except ValueError as problem:
        print(f"error: {problem}")
        return 1
    print(f"latency_ns = {delay * 1e9:.4f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
