import shutil

import pytest

from quoinrx import logic_bench

RESULTS = """<testsuites><testsuite name="all">
<testcase name="train_20mm_tt" classname="quoinrx.logic_loop"/>
<testcase name="train_20mm_ss" classname="quoinrx.logic_loop"><failure message="checks"/></testcase>
<testcase name="reset_mid_training_tt" classname="quoinrx.logic_loop"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_outcomes_read_passes_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic_bench.outcomes(path) == {"train_20mm_tt": (True, ""), "train_20mm_ss": (False, "checks"),
                                          "reset_mid_training_tt": (False, "crash")}


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", ""])
def test_outcomes_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.outcomes(path)


def test_outcomes_refuse_a_missing_file(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.outcomes(tmp_path / "results.xml")


def test_misses_name_every_failed_or_missing_case():
    expected = ["train_20mm_tt", "train_20mm_ss", "reset_mid_training_tt", "apb_errors_tt", "train_20mm_ff"]
    passed = {"train_20mm_tt": (True, ""), "train_20mm_ss": (False, "ready never rose"),
              "reset_mid_training_tt": (False, "KeyError: 'level'"), "train_20mm_ff": (True, "")}
    recorded = {"train_20mm_tt": {"passed": True, "errors": [], "corner": "tt"},
                "train_20mm_ss": {"passed": False, "errors": ["ready never rose", "the flag is raised"], "corner": "ss"},
                "train_20mm_ff": {"passed": False, "errors": [], "corner": "ff"}}
    lines = logic_bench.misses(expected, passed, recorded)
    assert lines == ["miss: train_20mm_ss at ss: ready never rose; the flag is raised",
                     "miss: reset_mid_training_tt crashed before it recorded a result: KeyError: 'level'",
                     "miss: apb_errors_tt did not run to its end",
                     "miss: train_20mm_ff at ff: the test failed outside its checks"]


def test_misses_are_none_when_every_case_passed():
    recorded = {"a_tt": {"passed": True, "errors": [], "corner": "tt"}}
    assert logic_bench.misses(["a_tt"], {"a_tt": (True, "")}, recorded) == []


def test_cases_list_every_test_of_the_loop():
    found = logic_bench.cases()
    assert found[0] == "train_20mm_tt"
    assert {"untrainable_80mm_ss", "l1_offset_minus3_tt", "apb_errors_tt"} <= set(found)
    assert "trained" not in found and "rate_change" not in found


def test_bench_fails_without_the_simulator(monkeypatch, capsys):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert logic_bench.main([]) == 1
    output = capsys.readouterr().out
    assert "failures" not in output and "not installed" in output


def test_bench_fails_without_a_corner_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic_bench.logic_model, "CASES", tmp_path)
    monkeypatch.setattr(logic_bench.logic_model.load, "__defaults__", (tmp_path,))
    assert logic_bench.main(["--build", str(tmp_path / "build")]) == 1
    assert "logic_model_tt.json cannot be read" in capsys.readouterr().out
