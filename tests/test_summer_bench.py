import subprocess

import numpy as np
import pytest

from quoinrx import blocks, summer_bench


def search_figures(low=3, high=6, applied=5, unresolved=0):
    figures = {"unresolved_decisions": unresolved}
    for case, (case_low, case_high, case_applied) in enumerate([(1, 7, 4), (7, 1, 4), (low, high, applied)]):
        figures.update({f"chop_low_code_{case}": case_low, f"chop_high_code_{case}": case_high,
                        f"bias_code_{case}": case_applied})
    return figures


NAMES = ["plus_3_sigma", "minus_3_sigma", "seed_1"]


@pytest.mark.parametrize("value, rate", [("16", 16), ("8", 8), ("8.0", 8)])
def test_rate_comes_from_signoff_under_signoff(monkeypatch, value, rate):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_RATE", value)
    assert summer_bench.rate_from("16" if rate == 8 else "8") == rate


def test_rate_comes_from_the_command_line_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_RATE", "16")
    assert summer_bench.rate_from("8") == 8


@pytest.mark.parametrize("value", ["", "eight", "32", "nan"])
def test_rate_refuses_a_garbled_or_unknown_rate(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.setenv("SIGNOFF_RATE", value)
    with pytest.raises(ValueError):
        summer_bench.rate_from("16")


def test_rate_refuses_a_signoff_run_without_one(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    monkeypatch.delenv("SIGNOFF_RATE", raising=False)
    with pytest.raises(ValueError):
        summer_bench.rate_from("16")


def test_draws_repeat_and_differ_from_seed_to_seed():
    first, again = summer_bench.draws(), summer_bench.draws()
    assert list(first) == list(summer_bench.SEEDS)
    for name in first:
        assert first[name].shape == (len(summer_bench.DEVICES),)
        np.testing.assert_array_equal(first[name], again[name])
    assert not np.allclose(first["seed_1"], first["seed_2"])


def test_calibration_deck_appends_each_seed_after_the_forced_cases():
    offsets = {"seed_1": np.arange(8) - 3.5, "seed_2": np.linspace(1, 2, 8)}
    deck = summer_bench.calibration_deck(8, offsets)
    assert ".param rate=1\n" in deck and ".param rate=0\n" not in deck
    assert "compose input_p values (-2.12132) 2.12132 (-3.500000) (1.000000)\n" in deck
    assert "compose integrator_n values 0 0 (3.500000) (2.000000)\n" in deck
    assert "foreach case 0 1 2 3\n" in deck
    assert ".param rate=0\n" in summer_bench.calibration_deck(16, offsets)


@pytest.mark.parametrize("change", [lambda text: text.replace("compose load_n values 0 0\n", ""),
                                    lambda text: text.replace("compose load_n values 0 0\n", "compose load_n values 0\n"),
                                    lambda text: text.replace("foreach case 0 1\n", ""),
                                    lambda text: text.replace(".param rate=0\n", "")])
def test_calibration_deck_refuses_a_deck_it_does_not_know(change):
    text = (summer_bench.spice.ROOT / "benches" / "summer_calibration.sp").read_text()
    with pytest.raises(ValueError):
        summer_bench.calibration_deck(16, summer_bench.draws(), change(text))


def test_common_mode_deck_runs_each_code_once():
    deck = summer_bench.common_mode_deck(16, [6, 4, 6, 5])
    assert "foreach code 4 5 6\n" in deck and ".param rate=0\n" in deck
    with pytest.raises(ValueError):
        summer_bench.common_mode_deck(16, [4], "no loop\n.param rate=0\n")


def test_searches_read_each_case_and_check_the_rounding():
    found = summer_bench.searches(search_figures(), NAMES)
    assert found == {"plus_3_sigma": (1, 7, 4), "minus_3_sigma": (7, 1, 4), "seed_1": (3, 6, 5)}
    assert summer_bench.searches(search_figures(5, 4, 5), NAMES)["seed_1"] == (5, 4, 5)


@pytest.mark.parametrize("figures", [search_figures(3, 6, 4), search_figures(4, 5, 4), search_figures(unresolved=1),
                                     search_figures(15, 15, 16), search_figures(3, 6, 5.5),
                                     search_figures(3, "six", 5),
                                     {key: value for key, value in search_figures().items() if key != "bias_code_2"},
                                     {key: value for key, value in search_figures().items()
                                      if key != "unresolved_decisions"}])
def test_searches_refuse_a_wrong_missing_or_garbled_code(figures):
    with pytest.raises(ValueError):
        summer_bench.searches(figures, NAMES)


def test_common_mode_errors_by_code_and_point():
    figures = {"cm_zero_mv_4": 6.4, "cm_plus_mv_4": -13.8, "cm_minus_mv_4": -13.9, "cm_zero_mv_5": -3.0,
               "cm_plus_mv_5": -20.1, "cm_minus_mv_5": -20.2}
    figures.update({f"drift_{point}_mv_{code}": 0.4 for point in summer_bench.POINTS for code in (4, 5)})
    errors = summer_bench.common_mode_errors(figures, [5, 4, 5])
    assert errors == {4: {"zero": 6.4, "plus": -13.8, "minus": -13.9}, 5: {"zero": -3.0, "plus": -20.1, "minus": -20.2}}


@pytest.mark.parametrize("figures", [{"cm_zero_mv_4": 6.4, "cm_plus_mv_4": -13.8},
                                     {"cm_zero_mv_4": 6.4, "cm_plus_mv_4": -13.8, "cm_minus_mv_4": "-1.3.9"},
                                     {"cm_zero_mv_4": 6.4, "cm_plus_mv_4": float("inf"), "cm_minus_mv_4": -13.9}])
def test_common_mode_errors_refuse_a_missing_or_garbled_point(figures):
    with pytest.raises(ValueError):
        summer_bench.common_mode_errors(figures, [4])


@pytest.mark.parametrize("values, found", [((6.4, -13.9), -13.9), ((-13.9, 6.4), -13.9), ((24.9, -13.9), 24.9),
                                           ((-13.9, 24.9), 24.9)])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, found):
    assert summer_bench.worst(values) == found


def test_worst_refuses_nothing_to_judge():
    with pytest.raises(ValueError):
        summer_bench.worst([])


@pytest.mark.parametrize("search, hit", [((0, 6, 3), True), ((5, 15, 10), True), ((1, 14, 8), False)])
def test_limited_flags_a_search_at_either_end(search, hit):
    assert summer_bench.limited(search) is hit


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_case_in_either_order(order):
    errors = {4: {"zero": 6.4, "plus": -13.8, "minus": -13.9}, 5: {"zero": 24.9, "plus": -20.1, "minus": -20.2}}
    found = dict(list({"seed_1": (4, 5, 5), "seed_2": (0, 7, 4)}.items())[::order])
    figures = summer_bench.summary(found, errors)
    assert figures["cm_error_mv"] == pytest.approx(24.9)
    assert figures["cm_error_mv_seed_1"] == pytest.approx(24.9)
    assert figures["cm_error_mv_seed_2"] == pytest.approx(-13.9)
    assert (figures["bias_code_seed_1"], figures["bias_code_seed_2"], figures["limit_hits"]) == (5, 4, 1)


def test_summary_refuses_a_code_that_was_not_measured():
    with pytest.raises(KeyError):
        summer_bench.summary({"seed_1": (4, 5, 5)}, {4: {"zero": 6.4, "plus": -13.8, "minus": -13.9}})


MOCK_SUMMER = """mock summers
.param vdd=0.7
.param rate=0
vdd vdd 0 0.7
Vreference vref 0 0.55
Vctle_p ctle_p 0 0.57
Vctle_n ctle_n 0 0.53
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vrate rate 0 {0.7*rate}
.subckt mock_integrator anchor
Blate integb_late 0 v=pwl(time, 0, 0, 318p, 0, 328p, 0.7)
Breset rstb_local 0 v=pwl(time, 0, 0.7, 348p, 0.7, 356p, 0)
Ranchor anchor 0 1k
.ends mock_integrator
.subckt mock_slicer input code3 code2 code1 code0 level=0.5 slope=0
Xintegrator input mock_integrator
Bcommon common 0 v=pwl(time, 0, 0.7, 200p, 0.7, 334p, {level}, 350p, {level}, 360p, 0.7)
+ - {slope}*max(time-334p, 0) - 0.004*(8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/0.7
Bsum_p sum_p 0 v=v(common)+0.02
Bsum_n sum_n 0 v=v(common)-0.02
Rinput input 0 1k
.ends mock_slicer
"""


def mock_common_mode(tmp_path, levels, slopes=(0, 0, 0), codes=(5, 4)):
    """The common mode deck's own control section on mock slicers. Each end common mode falls until
    334 ps, is flat at its level less 4 mV a bias code until 350 ps and then resets, with the dumps on
    at 327 ps and the local reset falling at 348.8 ps (90% of the supply). A slope keeps it falling
    after 334 ps."""
    control = (summer_bench.spice.ROOT / "benches" / f"{summer_bench.COMMON_MODE}.sp").read_text()
    control = ".control\n" + control.partition(".control\n")[2]
    slicers = "".join(f"Vinput_{point}_p input_{point} 0 0.5\nVinput_{point}_n input_{point}_n 0 0.5\n"
                      f"X{point} input_{point} code3 code2 code1 code0 mock_slicer level={level} slope={slope}\n"
                      for point, level, slope in zip(summer_bench.POINTS, levels, slopes))
    deck = summer_bench.common_mode_deck(16, codes, MOCK_SUMMER + slicers + control)
    (tmp_path / "mock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and not blocks.FAILED_MEASURE.search(result.stdout)
    return summer_bench.spice.figures(result.stdout, summer_bench.spice.loop_measures(deck))


def test_control_reads_each_end_common_mode_once_integration_has_ended(tmp_path):
    figures = mock_common_mode(tmp_path, (0.56, 0.53, 0.531))
    errors = summer_bench.common_mode_errors(figures, [5, 4])
    assert errors[4] == pytest.approx({"zero": -6.0, "plus": -36.0, "minus": -35.0}, abs=0.05)
    assert errors[5] == pytest.approx({"zero": -10.0, "plus": -40.0, "minus": -39.0}, abs=0.05)
    assert figures["ctle_cm_v"] == pytest.approx(0.55) and figures["vref_v"] == pytest.approx(0.55)
    assert all(abs(figures[f"drift_{point}_mv_4"]) < 0.05 for point in summer_bench.POINTS)


@pytest.mark.parametrize("slopes", [(0, 1e9, 0), (0, 0, -1e9)])
def test_a_common_mode_still_moving_after_its_reading_fails(tmp_path, slopes):
    figures = mock_common_mode(tmp_path, (0.56, 0.53, 0.531), slopes, codes=(4,))
    moving = summer_bench.POINTS[[bool(slope) for slope in slopes].index(True)]
    assert abs(figures[f"drift_{moving}_mv_4"]) == pytest.approx(3.0, abs=0.05)
    with pytest.raises(ValueError):
        summer_bench.common_mode_errors(figures, [4])


@pytest.mark.parametrize("drift", [1.2, -1.2, "1..2"])
def test_common_mode_errors_refuse_an_unsettled_or_garbled_drift(drift):
    figures = {f"{kind}_{point}_mv_4": 0.0 for kind in ("cm", "drift") for point in summer_bench.POINTS}
    figures["drift_minus_mv_4"] = drift
    with pytest.raises(ValueError):
        summer_bench.common_mode_errors(figures, [4])
