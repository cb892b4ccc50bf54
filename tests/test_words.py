import subprocess
from pathlib import Path

import pytest

from quoinrx import prbs, words

CASES = Path(__file__).parent / "cases"


def two_word_trace():
    """a strobe and 48 bits, with word 0x0123abcd and error 0x8001 at 2.6075 ns, then 0xffff0000 and
    0x00f0 at 3.6075 ns on the strobe's falling edge"""
    names = ["strobe"] + [f"error{bit}" for bit in range(15, -1, -1)] + [f"word{bit}" for bit in range(31, -1, -1)]
    codes = [chr(33 + index) for index in range(len(names))]
    lines = ["$timescale 1 fs $end", *(f"$var wire 1 {code} {name} $end" for code, name in zip(codes, names)),
             "$enddefinitions $end", "$dumpvars", *(f"0{code}" for code in codes), "$end"]
    for time, strobe, word, error in ((2607500, 1, 0x0123ABCD, 0x8001), (3607500, 0, 0xFFFF0000, 0x00F0)):
        bits = [(error >> bit) & 1 for bit in range(15, -1, -1)] + [(word >> bit) & 1 for bit in range(31, -1, -1)]
        lines += [f"#{time}", f"{strobe}!", *(f"{bit}{code}" for bit, code in reversed(list(zip(bits, codes[1:]))))]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def two(tmp_path_factory):
    path = tmp_path_factory.mktemp("words") / "words_two.vcd"
    path.write_text(two_word_trace())
    return path


def test_reads_both_words_on_either_strobe_edge(two):
    found = words.read_words(two)
    assert [(word, error) for _, word, error in found] == [(0x0123ABCD, 0x8001), (0xFFFF0000, 0x00F0)]
    assert found[0][0] == pytest.approx(2.6075e-9, abs=1e-15)
    assert found[1][0] == pytest.approx(3.6075e-9, abs=1e-15)


def test_symbols_in_sent_order_msb_first():
    codes, errors = words.symbols([(0.0, 0x0123ABCD, 0x8001)])
    assert codes[:4] == [1, 3, 0, 3]
    assert codes[-2:] == [0, 0]
    assert errors[0] == 1 and errors[15] == 1 and sum(errors) == 2


def test_align_finds_offset_and_counts_mismatches():
    codes = [prbs.GRAY_BITS[level][0] * 2 + prbs.GRAY_BITS[level][1] for level in prbs.prbs7_levels(60)]
    assert words.align(codes, codes[7:47]) == (7, 0)
    sent = codes[7:47]
    sent[3] ^= 1
    sent[30] ^= 3
    assert words.align(codes, sent) == (7, 2)
    assert words.align(codes[:40], codes[:40]) == (0, 0)


def test_align_refuses_a_short_or_unaligned_record():
    with pytest.raises(ValueError):
        words.align([1, 2], [1, 2, 3])
    codes = [prbs.GRAY_BITS[level][0] * 2 + prbs.GRAY_BITS[level][1] for level in prbs.prbs7_levels(60)]
    with pytest.raises(ValueError):
        words.align([0] * 60, codes[:40])
    with pytest.raises(ValueError):
        words.align(codes[::-1], codes[:40])


def test_latencies_count_from_the_first_symbol_of_each_word():
    times = [2.0e-9, 3.0e-9, 4.0e-9]
    assert words.latencies(times, 0, 0.5e-9, 62.5e-12, 32) == pytest.approx([1.5e-9, 2.5e-9 - 16 * 62.5e-12])
    # with the stream 5 symbols behind, word 1 starts with sent symbol 11 and word 2 with 27
    assert words.latencies(times, -5, 0.5e-9, 62.5e-12, 30) == pytest.approx(
        [3.0e-9 - 0.5e-9 - 11 * 62.5e-12, 4.0e-9 - 0.5e-9 - 27 * 62.5e-12])
    with pytest.raises(ValueError):
        words.latencies(times, 40, 0.5e-9, 62.5e-12, 30)


def test_main_prints_figures(two, capsys):
    codes, errors = words.symbols(words.read_words(two))
    sent = "".join(map(str, codes[3:19]))
    flags = "".join(map(str, errors[3:19]))
    assert words.main([str(two), "--sent", sent, "--errors", flags, "--first", "1p", "--period", "62.5p"]) == 0
    out = capsys.readouterr().out
    assert "symbol_mismatches = 0" in out
    assert "mismatched_error_bits = 0" in out
    assert "latency_ns = 2.7940" in out


def test_main_gives_no_latency_for_a_wrong_symbol(two, capsys):
    codes, errors = words.symbols(words.read_words(two))
    codes[20] ^= 1
    sent = "".join(map(str, codes))
    flags = "".join(map(str, errors))
    assert words.main([str(two), "--sent", sent, "--errors", flags, "--first", "0", "--period", "62.5p"]) == 1
    out = capsys.readouterr().out
    assert "symbol_mismatches = 1" in out
    assert "latency_ns" not in out


def test_main_gives_no_latency_for_a_wrong_error_bit(two, capsys):
    codes, errors = words.symbols(words.read_words(two))
    errors[4] ^= 1
    assert words.main([str(two), "--sent", "".join(map(str, codes)), "--errors", "".join(map(str, errors)),
                       "--first", "0", "--period", "62.5p"]) == 1
    out = capsys.readouterr().out
    assert "mismatched_error_bits = 1" in out
    assert "latency_ns" not in out


def test_main_fails_on_an_all_zero_stream(two, tmp_path, capsys):
    codes, errors = words.symbols(words.read_words(two))
    header, marker, body = two.read_text().partition("$enddefinitions")
    cleared = "\n".join("0" + line[1:] if line.startswith("1") and line[1:] != "!" else line for line in body.split("\n"))
    zeros = tmp_path / "zeros.vcd"
    zeros.write_text(header + marker + cleared)
    assert all(word == 0 for _, word, _ in words.read_words(zeros))
    assert words.main([str(zeros), "--sent", "".join(map(str, codes[3:19])), "--errors", "0" * 16,
                       "--first", "0", "--period", "62.5p"]) == 1
    out = capsys.readouterr().out
    assert "latency_ns" not in out
    assert "error:" in out


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        words.read_words(tmp_path / "none.vcd")
    assert words.main([str(tmp_path / "none.vcd"), "--sent", "0", "--errors", "0", "--first", "0", "--period", "1p"]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_garbled_files_fail(two, tmp_path):
    text = two.read_text()
    cases = {
        "truncated": text[:200],
        "noise": text.replace("#3607500", "#3607500\nhello"),
        "unknown_strobe": text.replace("#3607500\n0!", "#3607500\nx!"),
        "unknown_bit": text.replace("#3607500\n0!\n0Q", "#3607500\n0!\nxQ"),
        "no_strobe": text.replace("$var wire 1 ! strobe $end", ""),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name}.vcd"
        path.write_text(body)
        with pytest.raises(ValueError, match=".") as raised:
            words.read_words(path)
        assert str(path) in str(raised.value) or name == "truncated", name


def test_garbled_sequence_fails(two, capsys):
    assert words.main([str(two), "--sent", "01x3", "--errors", "0101", "--first", "0", "--period", "1p"]) == 1
    assert words.main([str(two), "--sent", "0123", "--errors", "010", "--first", "0", "--period", "1p"]) == 1


def group(m):
    return (m * 1237 + 91) % 4096, (m * 2741 + 1500) % 4096


def half_word(half_a, half_b):
    """Data and error bits of eight symbols, half a's slot i being symbol 2i and half b's 2i + 1, each
    slot {msb, lsb, error} from bit 3i + 2 down."""
    data = error = 0
    for symbol in range(8):
        half = half_b if symbol % 2 else half_a
        slot = symbol // 2
        msb, lsb, flag = (half >> (3 * slot + 2)) & 1, (half >> (3 * slot + 1)) & 1, (half >> (3 * slot)) & 1
        data |= ((msb << 1) | lsb) << (2 * symbol)
        error |= flag << symbol
    return data, error


def test_rx_word_puts_the_earlier_half_word_first(tmp_path):
    root = Path(__file__).parent.parent
    build = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "rx_word_bench", "-o", str(build), str(root / "rtl" / "rx_word.sv"),
                    str(CASES / "rx_word_bench.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(build)], check=True, capture_output=True, text=True).stdout.split("\n")
    rows = [line.split()[1:] for line in lines if line.startswith("word ")]
    found = {int(m): (int(word, 16), int(error, 16)) for m, word, error in rows}
    assert sorted(found) == list(range(0, 24, 2))
    # group m - 1 is taken on the falling edge before the rising edge that takes group m and updates the word
    for m in range(4, 24, 2):
        early_data, early_error = half_word(*group(m - 1))
        late_data, late_error = half_word(*group(m))
        assert found[m] == (late_data << 16 | early_data, late_error << 8 | early_error), m
    assert found[0] == (0, 0)
    assert found[2] == (half_word(*group(2))[0] << 16, half_word(*group(2))[1] << 8)


VECTOR_TRACE = """$timescale 1ps $end
$var reg 4 ! nibble [3:0] $end
$var reg 1 " flag $end
$enddefinitions $end
#0
b1010 !
0"
#25
b1 !
1"
"""


def test_reads_vector_bits_by_index_and_extends_short_values(tmp_path):
    trace = tmp_path / "vector.vcd"
    trace.write_text(VECTOR_TRACE)
    changes = words.read_vcd(trace)
    at_start = {name: value for time, name, value in changes if time == 0}
    assert at_start == {"nibble3": "1", "nibble2": "0", "nibble1": "1", "nibble0": "0", "flag": "0"}
    later = {name: value for time, name, value in changes if time > 0}
    assert later == {"nibble3": "0", "nibble2": "0", "nibble1": "0", "nibble0": "1", "flag": "1"}
    assert max(time for time, _, _ in changes) == pytest.approx(25e-12)


@pytest.mark.parametrize("line", ["b1020 !", "b10101 !", "b1 ?"])
def test_refuses_a_garbled_vector_value(tmp_path, line):
    trace = tmp_path / "garbled.vcd"
    trace.write_text(VECTOR_TRACE.replace("b1 !", line))
    with pytest.raises(ValueError):
        words.read_vcd(trace)


@pytest.mark.parametrize("value, bits", [("bx", "xxxx"), ("bz", "zzzz"), ("bx1", "xxx1"), ("b1x", "001x"), ("bZ0", "zzz0")])
def test_short_unknown_values_extend_with_their_own_state(tmp_path, value, bits):
    trace = tmp_path / "unknown.vcd"
    trace.write_text(VECTOR_TRACE.replace("b1 !", f"{value} !"))
    later = {name: level for time, name, level in words.read_vcd(trace) if time > 0 and name.startswith("nibble")}
    assert "".join(later[f"nibble{bit}"] for bit in (3, 2, 1, 0)) == bits


WORD_TRACE = """$timescale 1ps $end
$var wire 32 ! word [31:0] $end
$var wire 16 " error [15:0] $end
$var wire 1 # strobe $end
$enddefinitions $end
#0
b0 !
b0 "
0#
#1000
b101 !
b11 "
1#
#2000
WORD
0#
"""


def test_reads_vector_words(tmp_path):
    trace = tmp_path / "words.vcd"
    trace.write_text(WORD_TRACE.replace("WORD", "b1" + "0" * 30 + " !"))
    assert [(word, error) for _, word, error in words.read_words(trace)] == [(5, 3), (1 << 30, 3)]


@pytest.mark.parametrize("line", ["bx !", "bz !", "bx0 !", "b1x0 !", 'bx "', "b10z !"])
def test_unknown_word_bits_are_refused(tmp_path, line):
    trace = tmp_path / "words.vcd"
    trace.write_text(WORD_TRACE.replace("WORD", line))
    with pytest.raises(ValueError, match="unknown bit"):
        words.read_words(trace)


@pytest.mark.parametrize("strobe, latency", [("#3707500", "2.7075"), ("#3507500", "2.6075")],
                         ids=["second_word_late", "first_word_late"])
def test_main_prints_the_latest_word(two, tmp_path, capsys, strobe, latency):
    # both words start with a sent symbol, 2.6075 ns after it unless the second strobe moves
    trace = tmp_path / "moved.vcd"
    trace.write_text(two.read_text().replace("#3607500", strobe))
    codes, errors = words.symbols(words.read_words(trace))
    assert words.main([str(trace), "--sent", "".join(map(str, codes)), "--errors", "".join(map(str, errors)),
                       "--first", "0", "--period", "62.5p"]) == 0
    assert f"latency_ns = {latency}" in capsys.readouterr().out
