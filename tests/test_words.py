from pathlib import Path

import pytest

from quoinrx import words

CASES = Path(__file__).parent / "cases"
TWO = CASES / "words_two.vcd"


def test_reads_both_words_on_either_strobe_edge():
    found = words.read_words(TWO)
    assert [(word, error) for _, word, error in found] == [(0x0123ABCD, 0x8001), (0xFFFF0000, 0x00F0)]
    assert found[0][0] == pytest.approx(2.6075e-9, abs=1e-15)
    assert found[1][0] == pytest.approx(3.6075e-9, abs=1e-15)


def test_symbols_in_sent_order_msb_first():
    codes, errors = words.symbols([(0.0, 0x0123ABCD, 0x8001)])
    assert codes[:4] == [1, 3, 0, 3]
    assert codes[-2:] == [0, 0]
    assert errors[0] == 1 and errors[15] == 1 and sum(errors) == 2


def test_align_finds_offset_and_counts_mismatches():
    recovered = [0, 0, 0, 1, 2, 3, 2, 1, 0]
    assert words.align(recovered, [1, 2, 3, 2]) == (3, 0)
    assert words.align(recovered, [1, 2, 0, 2]) == (3, 1)
    assert words.align([3, 2, 1, 0], [3, 2, 1, 0]) == (0, 0)
    assert words.align([0, 1, 2, 3], [3, 2, 1, 0]) == (0, 4)


def test_align_refuses_a_short_record():
    with pytest.raises(ValueError):
        words.align([1, 2], [1, 2, 3])


def test_latency_counts_from_the_first_symbol_of_a_word():
    found = [(2.0e-9, 0, 0), (3.0e-9, 0, 0)]
    assert words.latency(found, 0, 0.5e-9, 62.5e-12) == pytest.approx(1.5e-9)
    # with 5 symbols of the first word before the sent ones, the second word starts with symbol 11
    assert words.latency(found, 5, 0.5e-9, 62.5e-12) == pytest.approx(3.0e-9 - 0.5e-9 - 11 * 62.5e-12)


def test_main_prints_figures(capsys):
    codes, errors = words.symbols(words.read_words(TWO))
    sent = "".join(map(str, codes[3:19]))
    flags = "".join(map(str, errors[3:19]))
    assert words.main([str(TWO), "--sent", sent, "--errors", flags, "--first", "1p", "--period", "62.5p"]) == 0
    out = capsys.readouterr().out
    assert "symbol_mismatches = 0" in out
    assert "mismatched_error_bits = 0" in out
    assert "latency_ns = 2.7940" in out


def test_main_counts_a_wrong_symbol(capsys):
    codes, errors = words.symbols(words.read_words(TWO))
    codes[20] ^= 1
    sent = "".join(map(str, codes))
    flags = "".join(map(str, errors))
    assert words.main([str(TWO), "--sent", sent, "--errors", flags, "--first", "0", "--period", "62.5p"]) == 0
    assert "symbol_mismatches = 1" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        words.read_words(tmp_path / "none.vcd")
    assert words.main([str(tmp_path / "none.vcd"), "--sent", "0", "--errors", "0", "--first", "0", "--period", "1p"]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_garbled_files_fail(tmp_path):
    text = TWO.read_text()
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


def test_garbled_sequence_fails(capsys):
    assert words.main([str(TWO), "--sent", "01x3", "--errors", "0101", "--first", "0", "--period", "1p"]) == 1
    assert words.main([str(TWO), "--sent", "0123", "--errors", "010", "--first", "0", "--period", "1p"]) == 1
