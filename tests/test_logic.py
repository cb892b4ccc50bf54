import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from quoinrx import logic, prbs

CASES = Path(__file__).parent / "cases"
PLANTED = CASES / "logic_unreset_peaking.patch"
TRAINING = CASES / "rx_logic_training.sv"
LSB_MV = 3.5
OFFSETS_MV = (12.0, -20.0, 7.0, -25.0, -9.0, 15.0, -30.0, 18.0)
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
    # prdata 32, pready, pslverr, peaking 3, rate, bias 4, trim, chop, 8 slicers of 7, ready, flag, pattern 32
    assert logic.output_bits(logic.RTL) == 32 + 2 + 3 + 1 + 4 + 2 + 8 * 7 + 2 + 32


def test_bench_that_misses_output_bits_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path)
    source = rtl / "rx_logic.sv"
    text = source.read_text()
    assert "output logic [31:0] pattern" in text
    source.write_text(text.replace("output logic [31:0] pattern", "output logic [32:0] pattern"))
    status, out = run_main(capsys, "--rtl", str(rtl), "--build", str(tmp_path / "build"))
    assert status == 1
    assert "rx_logic declares 135" in out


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


def test_trims_cancel_each_offset_within_one_code(training):
    for slicer, offset in enumerate(OFFSETS_MV):
        assert abs(training[f"trim_{slicer}"] + offset / LSB_MV) < 1.0, slicer


def test_level_is_the_mean_of_the_median_phase(training):
    # the first update of the spread phase is from the start code, so at least 64 more follow
    assert training["level_updates"] > 64
    mean = training["level_sum_of_last_64"] / 64
    assert abs(mean - OUTER_MV / LSB_MV) <= 1
    assert training["level"] == (training["level_sum_of_last_64"] + 32) // 64


def test_codes_follow_level_ratio_and_trims(training):
    level = training["level"]
    assert abs(level - OUTER_MV / LSB_MV) <= 1
    outer = (RATIO * level + 32) >> 6
    for half in (0, 4):
        assert training[f"code_{half}"] == training[f"trim_{half}"] - outer
        assert training[f"code_{half + 1}"] == training[f"trim_{half + 1}"]
        assert training[f"code_{half + 2}"] == training[f"trim_{half + 2}"] + outer
        assert training[f"code_{half + 3}"] == training[f"trim_{half + 3}"] + level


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
