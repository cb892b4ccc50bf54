import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from quoinrx import logic, logic_model, prbs

CASES = Path(__file__).parent / "cases"
PLANTED = CASES / "logic_unreset_peaking.patch"
TRAINING = CASES / "rx_logic_training.sv"
SOLVE_BENCH = CASES / "cal_solve_bench.sv"
SOLVED = re.compile(r"^code (-?\d+) (-?\d+) (\d+) (-?\d+) (-?\d+) ([01])$", re.MULTILINE)
SOLVE_CYCLES = 400
LSB_MV = 3.5
OFFSETS_MV = (12.0, -20.0, 7.0, -25.0, -9.0, 15.0, -30.0, 18.0)
STRONGARM_MV = (6.0, -9.0, 8.0, 3.0, -7.0, 5.0, 10.0, -4.0)
GAIN_SLOPE = 16
OUTER_MV = 140.0
LOWER_OUTER_MV = 100.0
RATIO = 43
LOCK_WAIT_CYCLES = 8
LOCK_WORDS = 32


def printed_figure(out):
    return re.search(r"^\s*unknown_outputs\s*=", out, re.MULTILINE) is not None


def copy_rtl(folder):
    target = folder / "rtl"
    shutil.copytree(logic.RTL, target)
    return target


def run_main(capsys, *arguments):
    status = logic.main(list(arguments))
    return status, capsys.readouterr().out


def test_reset_leaves_no_unknown_output(tmp_path, capsys):
    status, out = run_main(capsys, "--build", str(tmp_path))
    assert status == 0
    assert "unknown_outputs = 0" in out


def test_planted_register_without_reset_is_counted(tmp_path, capsys):
    rtl = copy_rtl(tmp_path)
    assert PLANTED.read_text().startswith("Deliberate test bug")
    subprocess.run(["git", "apply", "-p1", str(PLANTED)], cwd=rtl, check=True)
    status, out = run_main(capsys, "--rtl", str(rtl), "--build", str(tmp_path / "build"))
    assert status == 0
    assert "unknown_outputs = 3" in out


def test_missing_simulator_fails_without_a_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = run_main(capsys, "--build", str(tmp_path))
    assert status == 1
    assert "iverilog is not installed" in out
    assert not printed_figure(out)


def test_crashed_run_fails_without_a_figure(tmp_path, capsys, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    crash = tools / "vvp"
    crash.write_text("#!/bin/sh\necho 'unknown_outputs = 0'\nkill -SEGV $$\n")
    crash.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    status, out = run_main(capsys, "--build", str(tmp_path))
    assert status == 1
    assert "vvp failed" in out
    assert not printed_figure(out)


def test_garbled_rtl_fails_without_a_figure(tmp_path, capsys):
    rtl = copy_rtl(tmp_path)
    source = rtl / "rx_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul"))
    status, out = run_main(capsys, "--rtl", str(rtl), "--build", str(tmp_path / "build"))
    assert status == 1
    assert "iverilog failed" in out
    assert not printed_figure(out)


def test_missing_module_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path)
    (rtl / "cal_level.sv").unlink()
    status, out = run_main(capsys, "--rtl", str(rtl), "--build", str(tmp_path / "build"))
    assert status == 1
    assert "cal_level.sv" in out


def test_output_bits_sum_every_port():
    # prdata 32, pready, pslverr, peaking 3, rate, bias 4, trim, chop, swap, 8 slicers of 7, ready, flag,
    # pattern 32
    assert logic.output_bits(logic.RTL) == 32 + 2 + 3 + 1 + 4 + 3 + 8 * 7 + 2 + 32


def test_bench_that_misses_output_bits_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path)
    source = rtl / "rx_logic.sv"
    text = source.read_text()
    assert "output logic [31:0] pattern" in text
    source.write_text(text.replace("output logic [31:0] pattern", "output logic [32:0] pattern"))
    status, out = run_main(capsys, "--rtl", str(rtl), "--build", str(tmp_path / "build"))
    assert status == 1
    assert "rx_logic declares 136" in out


def test_figures_refuse_a_repeated_or_missing_name():
    with pytest.raises(logic.LogicError):
        logic.figures("unknown_outputs = 0\nunknown_outputs = 1\n", ("unknown_outputs",))
    with pytest.raises(logic.LogicError):
        logic.figures("output_bits = 134\n", ("output_bits", "unknown_outputs"))
    assert logic.figures("trim_0 = -4\n", ("trim_0",)) == {"trim_0": -4}


@pytest.fixture(scope="module")
def training(tmp_path_factory):
    text = logic.simulate(TRAINING, "rx_logic_training", logic.RTL, tmp_path_factory.mktemp("training"))
    return logic.figures(text, ("ready_cycles", "closed_flag"))


def test_pattern_words_follow_the_prbs(training):
    bits = prbs.prbs7_bits(64)
    for number in range(2):
        word = 0
        for slot in range(16):
            word |= int(bits[32 * number + 2 * slot]) << (2 * slot + 1) | int(bits[32 * number + 2 * slot + 1]) << (2 * slot)
        assert training[f"pattern_{number}"] == word


def test_power_up_training_reaches_ready(training):
    assert training["settle_cycles"] == 64
    assert training["bias_cycles"] < 768
    # six searches of 7 steps of 16 cycles, and a cycle each to start and to finish
    assert training["offset_cycles"] == 6 * 7 * 16 + 2
    assert training["offset_cycles"] < 1024
    assert training["level_cycles"] < 2048
    assert training["lock_cycles"] < 256
    assert training["ready_cycles"] < 4160
    assert training["flag"] == 0
    assert training["lock"] == 1
    assert training["prbs_errors"] == 0
    assert training["access_failures"] == 0


def test_bias_search_cancels_the_comparator_offset(training):
    # the replica crosses vref at 9.4 with an l1 offset of 2.5 codes, so one polarity alone ends at 11 or 6
    assert training["bias_code"] == 9


def test_bias_search_drops_the_bit_on_a_tie(training):
    # the replica sits at vref at code 9 in both polarities, so both searches tie there and end at 8
    assert training["tie_bias_code"] == 8


def cancelling_code(pair, strongarm):
    """Fractional code that cancels the testbench slicer's offsets, its StrongARM share grown at that
    code."""
    code = 0.0
    for _ in range(50):
        code = -(pair + strongarm * (1 + GAIN_SLOPE * abs(code) / 1024)) / LSB_MV
    return code


def test_trims_cancel_each_offset_within_one_code_in_both_swaps(training):
    for slicer, (pair, strongarm) in enumerate(zip(OFFSETS_MV, STRONGARM_MV)):
        assert abs(training[f"trim_{slicer}"] - cancelling_code(pair, strongarm)) < 1.0, slicer
        assert abs(training[f"swapped_trim_{slicer}"] - cancelling_code(pair, -strongarm)) < 1.0, slicer


def test_swap_rises_only_in_trim(training):
    assert training["stray_swap_cycles"] == 0


def test_level_is_the_mean_of_the_median_phase(training):
    # the first update of the spread phase is from the start code, so at least 64 more follow
    assert training["level_updates"] > 64
    mean = training["level_sum_of_last_64"] / 64
    assert abs(mean - OUTER_MV / LSB_MV) <= 1
    assert training["level"] == (training["level_sum_of_last_64"] + 32) // 64


def test_codes_follow_level_ratio_slope_and_both_trims(training):
    level = training["level"]
    assert abs(level - OUTER_MV / LSB_MV) <= 1
    assert training["slope"] == GAIN_SLOPE
    outer = (RATIO * level + 32) >> 6
    corrected = 0
    for slicer, target in enumerate((-outer, 0, outer, level) * 2):
        trim, swapped = training[f"trim_{slicer}"], training[f"swapped_trim_{slicer}"]
        code = logic_model.solved_code(trim, swapped, GAIN_SLOPE, target)
        assert training[f"code_{slicer}"] == code, slicer
        corrected += code != trim + target
    assert corrected >= 4


def test_slope_write_reruns_the_level_alone_and_zero_leaves_trim_plus_target(training):
    assert training["slope_high_refused"] == 1
    assert training["slope_ready_drop"] == 1
    assert training["slope_trim_cycles"] == 0
    assert 0 < training["slope_ready_cycles"] < 4160
    level = training["slope_level"]
    assert abs(level - LOWER_OUTER_MV / LSB_MV) <= 1
    outer = (RATIO * level + 32) >> 6
    for slicer, target in enumerate((-outer, 0, outer, level) * 2):
        assert training[f"slope_code_{slicer}"] == training[f"slope_trim_{slicer}"] + target, slicer


def test_checker_counts_a_flipped_bit_three_times(training):
    assert training["prbs_errors_one_flip"] == 3
    assert training["prbs_errors_cleared"] == 0


def test_refused_writes_change_nothing(training):
    for name in ("ratio_low_refused", "peaking_high_refused", "unknown_read_refused", "status_write_refused"):
        assert training[name] == 1, name
    assert training["ratio"] == RATIO
    assert training["ready_after_refused"] == 1


def test_peaking_write_reruns_level(training):
    assert training["peaking_ready_drop"] == 1
    assert training["peaking_trim_cycles"] == training["offset_cycles"]
    assert 0 < training["peaking_ready_cycles"] < 4160
    assert abs(training["peaking_level"] - LOWER_OUTER_MV / LSB_MV) <= 1


def test_peaking_write_in_the_level_step_reruns_offset_trim(training):
    assert training["level_write_step"] == 4
    assert training["level_write_trim_cycles"] == training["offset_cycles"]
    assert 0 < training["level_write_ready_cycles"] < 4160
    assert abs(training["level_write_level"] - LOWER_OUTER_MV / LSB_MV) <= 1


def test_rate_write_waits_for_the_confirm(training):
    assert training["rate_waiting_step"] == 1
    assert training["rate_waiting_ready"] == 0
    assert 0 < training["rate_ready_cycles"] < 4160
    assert training["confirmed_rate_step"] != 1
    assert 0 < training["confirmed_rate_ready_cycles"] < 4160


def test_closed_eye_times_out_with_the_flag(training):
    assert training["closed_ready"] == 0
    assert training["closed_failed"] == 1
    assert training["closed_failed_step"] == 5
    assert training["closed_flag"] == 1


def test_lock_counts_no_word_before_its_wait(training):
    assert training["lock_cycles"] >= LOCK_WAIT_CYCLES + LOCK_WORDS


def test_zero_words_never_lock(training):
    assert training["zero_ready"] == 0
    assert training["zero_failed_step"] == 5


@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    """Each (t0, t1, k, c, code, clamped) that cal_solve and cal_code gave in their bench, and its figures."""
    text = logic.simulate(SOLVE_BENCH, "cal_solve_bench", logic.RTL, tmp_path_factory.mktemp("solve"))
    rows = [tuple(int(value) for value in row) for row in SOLVED.findall(text)]
    return rows, logic.figures(text, ("solve_cycles", "restarted_done"))


def limited(trim, swapped, slope, target):
    """Whether the reference's code was clamped at 63 or took its divisor at a half."""
    divided = logic_model.divided
    strongarm = divided(-(trim - swapped) * 65536, 2048 + slope * (abs(trim) + abs(swapped)))
    pair = divided(-(trim + swapped) * 64, 2) - divided(strongarm * slope * (abs(trim) - abs(swapped)), 2048)
    numerator = 64 * target - pair - strongarm
    divisor = 65536 + (1 if numerator >= 0 else -1) * strongarm * slope
    code = divided(numerator * divided(2**30, max(divisor, 32768)), 2**20)
    return int(divisor < 32768 or abs(code) > 63)


def test_solved_codes_match_the_reference(solved):
    rows, _ = solved
    assert len(rows) == 24 * 8 * 8
    for trim, swapped, slope, target, code, _ in rows:
        assert code == logic_model.solved_code(trim, swapped, slope, target), (trim, swapped, slope, target)


def test_solved_codes_reach_the_extremes(solved):
    rows, _ = solved
    trims, swapped, slopes, targets, codes, _ = (set(column) for column in zip(*rows))
    assert {-63, 63} <= trims and {-63, 63} <= swapped and {0, 255} <= slopes and {-63, 63} <= targets
    assert {-63, 63} <= codes
    assert len(slopes) > 10 and len(targets) > 100


def test_solved_codes_flag_a_clamp_or_a_floored_divisor(solved):
    rows, _ = solved
    flags = [limited(*row[:4]) for row in rows]
    assert [row[5] for row in rows] == flags
    floored = [row for row, flag in zip(rows, flags) if flag and abs(row[4]) < 63]
    assert floored and 0 < sum(flags) < len(rows)


def test_solve_takes_its_cycles_and_restarts_on_a_start(solved):
    _, figures = solved
    assert figures["solve_cycles"] == SOLVE_CYCLES
    assert figures["restarted_done"] == 0
