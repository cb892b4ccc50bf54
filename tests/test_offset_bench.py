import re
import subprocess

import numpy as np
import pytest

from quoinrx import offset_bench, spice

COUNTS = {"points_unbracketed": 0, "points_unfinished": 0, "trim_unresolved": 0, "unresolved_decisions": 0}
OPERATING = {"low": -34, "mid": 0, "high": 34, "error": 50}
NOMINAL = {"low": -107.5, "mid": -0.3, "high": 107.2, "error": 159.0}


def half_figures(half, thresholds, trims=None, codes=None):
    trims = trims or {slicer: 0 for slicer in offset_bench.SLICERS}
    codes = codes or {slicer: OPERATING[slicer] + trims[slicer] for slicer in offset_bench.SLICERS}
    figures = {}
    for slicer in offset_bench.SLICERS:
        figures[f"threshold_mv_{half}_{slicer}"] = thresholds[slicer]
        figures[f"bracket_mv_{half}_{slicer}"] = 0.15
        figures[f"trim_{half}_{slicer}"] = trims[slicer]
        figures[f"code_{half}_{slicer}"] = codes[slicer]
    return figures


def reference_figures():
    return {**COUNTS, **half_figures(offset_bench.REFERENCE_HALF, NOMINAL)}


def seeded_figures(shifts=None, trims=None, hits=0):
    shifts = shifts or {}
    figures = {**COUNTS, "limit_hits": hits}
    for half, names in offset_bench.HALVES.items():
        thresholds = {slicer: NOMINAL[slicer] + shifts.get(name, 0.5) for slicer, name in zip(offset_bench.SLICERS, names)}
        half_trims = {slicer: (trims or {}).get(name, 3) for slicer, name in zip(offset_bench.SLICERS, names)}
        figures.update(half_figures(half, thresholds, half_trims))
    return figures


def test_residual_is_the_seed_less_the_reference_at_the_same_slicer():
    printed, notes = offset_bench.summary(reference_figures(), seeded_figures({"high_2": -2.5, "forced": 1.25},
                                                                              {"high_2": -7, "forced": 9}))
    assert printed["offset_seed_high_2_mv"] == pytest.approx(-2.5)
    assert printed["offset_forced_mv"] == pytest.approx(1.25)
    assert printed["offset_seed_low_1_mv"] == pytest.approx(0.5)
    assert printed["trim_seed_high_2"] == -7 and printed["trim_forced"] == 9 and printed["trim_seed_mid_3"] == 3
    assert printed["offset_mv"] == pytest.approx(2.5)
    assert printed["limit_hits"] == 0 and notes == []


@pytest.mark.parametrize("first, second, expected", [(4.1, -6.2, 6.2), (-6.2, 4.1, 6.2), (6.2, -4.1, 6.2),
                                                     (-4.1, 6.2, 6.2), (-4.1, 3.0, 4.1)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second, expected):
    printed, _ = offset_bench.summary(reference_figures(), seeded_figures({"low_1": first, "error_2": second}))
    assert printed["offset_mv"] == pytest.approx(expected)


def test_a_trim_at_the_end_is_counted_and_kept():
    seeded = seeded_figures({"forced": 9.0}, {"forced": 63}, hits=1)
    seeded["code_c_error"] = 63
    printed, notes = offset_bench.summary(reference_figures(), seeded)
    assert printed["limit_hits"] == 1 and printed["trim_forced"] == 63
    assert printed["offset_mv"] == pytest.approx(9.0)
    assert any("forced" in note for note in notes)


@pytest.mark.parametrize("change", [lambda figures: figures.pop("threshold_mv_b_mid"),
                                    lambda figures: figures.pop("limit_hits"),
                                    lambda figures: figures.pop("trim_unresolved"),
                                    lambda figures: figures.update(threshold_mv_c_error=float("nan")),
                                    lambda figures: figures.update(threshold_mv_a_low="1.2.3"),
                                    lambda figures: figures.update(bracket_mv_a_high=0.0),
                                    lambda figures: figures.pop("points_unfinished"),
                                    lambda figures: figures.update(bracket_mv_a_high=0.85),
                                    lambda figures: figures.update(unresolved_decisions=2),
                                    lambda figures: figures.update(trim_b_low=2.5),
                                    lambda figures: figures.update(trim_b_low=64),
                                    lambda figures: figures.update(limit_hits=-1),
                                    lambda figures: figures.clear()])
def test_a_missing_or_garbled_seeded_figure_fails(change):
    seeded = seeded_figures()
    change(seeded)
    with pytest.raises(ValueError):
        offset_bench.summary(reference_figures(), seeded)


@pytest.mark.parametrize("change", [lambda figures: figures.pop("threshold_mv_a_error"),
                                    lambda figures: figures.update(trim_a_mid=1),
                                    lambda figures: figures.update(points_unbracketed=1)])
def test_a_missing_or_trimmed_reference_fails(change):
    reference = reference_figures()
    change(reference)
    with pytest.raises(ValueError):
        offset_bench.summary(reference, seeded_figures())


def test_draws_follow_the_seed_name_and_the_sigma():
    first = offset_bench.draws("low_1", 7.07e-3)
    assert first == offset_bench.draws("low_1", 7.07e-3)
    assert first != offset_bench.draws("low_2", 7.07e-3)
    doubled = offset_bench.draws("low_1", 14.14e-3)
    assert all(doubled[device] == pytest.approx(2 * value) for device, value in first.items())
    assert list(first) == list(offset_bench.PAIR_DEVICES)


def test_forced_case_puts_thirty_millivolts_on_the_input_pair_alone():
    values = offset_bench.forced(7.07e-3)
    assert values["xintegrator.nin_p"] == pytest.approx(15.0e-3, rel=1e-3)
    assert values["xintegrator.nin_n"] == pytest.approx(-15.0e-3, rel=1e-3)
    assert values["xintegrator.nin_p"] - values["xintegrator.nin_n"] == pytest.approx(30.0e-3, rel=1e-3)
    assert all(value == 0 for device, value in values.items() if not device.startswith("xintegrator"))


@pytest.mark.parametrize("corner, level, bias", [("tt", 50, 5), ("ss", 45, 6), ("ff", 42, 4)])
def test_seeded_deck_takes_the_corner_codes_and_every_draw(corner, level, bias):
    text = offset_bench.compose(corner)
    assert f"\n.param level_code={level}\n" in text and f"\n.param bias_code={bias}\n" in text
    assert "Vfar_p far_p 0 0.45" not in text and "Vfar_p far_p 0 PWL(" in text
    alters = re.findall(r"^alter @n\.x([abc])\.x(\w+)\.xslicer\.(\S+)\[delvtrand\] = (\S+)$", text, re.MULTILINE)
    seeds = 11
    assert len(alters) == seeds * len(offset_bench.PAIR_DEVICES) + 2
    forced = {device: float(value) for half, slicer, device, value in alters if (half, slicer) == ("c", "error")}
    assert set(forced) == {"xintegrator.nin_p", "xintegrator.nin_n"}
    assert forced["xintegrator.nin_p"] == pytest.approx(15.0e-3, rel=1e-3)
    low_1 = {device: float(value) for half, slicer, device, value in alters if (half, slicer) == ("a", "low")}
    assert low_1 == pytest.approx(offset_bench.draws("low_1", 7.07e-3), rel=1e-5)
    assert "set halves = ( a b c )" in text and "let trimming = 1\n" in text


def test_reference_deck_holds_one_half_without_mismatch_or_trim():
    text = offset_bench.compose("ss", reference=True)
    assert "[delvtrand]" not in text
    assert re.findall(r"^X[abc] ", text, re.MULTILINE) == ["Xa "]
    assert "set halves = ( a )" in text and "let trimming = 0\n" in text
    assert "\n.param level_code=45\n" in text


@pytest.mark.parametrize("edit", [lambda text: text.replace(".param mismatch_sigma=7.07e-3\n", ""),
                                  lambda text: text.replace(".param level_code_ss=45\n", ""),
                                  lambda text: text.replace("* mismatch draws\n", ""),
                                  lambda text: text.replace("Vfar_n far_n 0 0.45\n", "Vfar_n far_n 0 0.4\n")])
def test_a_deck_without_its_anchors_fails(edit):
    with pytest.raises(ValueError):
        offset_bench.compose("ss", text=edit(offset_bench.DECK.read_text()))


def test_an_unknown_corner_fails():
    with pytest.raises(ValueError):
        offset_bench.compose("nokit")


def test_far_end_sends_every_pam4_level_through_the_whole_run():
    points = [line.split()[1:] for line in offset_bench.far_end().splitlines() if len(line.split()) == 3]
    plus = np.array([float(value) for _, value in points[:len(points) // 2]]) - 0.45
    assert sorted(set(np.round(plus * 3 / 0.2).astype(int))) == [-3, -1, 0, 1, 3]
    assert float(points[len(points) // 2 - 1][0]) > 10e-9


LSB = 3.5e-3
MOCK_SLICER = """.subckt trim_slicer ctle_p ctle_n q offset=0
Vinput_p ctle_p inp 0
Vinput_n ctle_n inn 0
Vmag_32 mag5 0 0
Vmag_16 mag4 0 0
Vmag_8 mag3 0 0
Vmag_4 mag2 0 0
Vmag_2 mag1 0 0
Vmag_1 mag0 0 0
Vsign sign 0 0.7
Bcode code_source 0 v=2*(2*v(sign)/0.7-1)*(32*v(mag5)+16*v(mag4)+8*v(mag3)+4*v(mag2)+2*v(mag1)+v(mag0))/0.7
Rcode_source code_source code_line 50
Tcode code_line 0 code 0 z0=50 td=50p
Rcode code 0 50
Binput input_source 0 v=2*(v(inp)-v(inn))
Rinput_source input_source input_line 50
Tinput input_line 0 input 0 z0=50 td=150p
Rinput input 0 50
Bq q 0 v=0.7*u(v(input)-offset-{lsb}*v(code))
Bqb qb 0 v=0.7-v(q)
.ends trim_slicer
.subckt trim_half ctle_p ctle_n low=0 mid=0 high=0 error=0
Xlow ctle_p ctle_n q_low trim_slicer offset={low}
Xmid ctle_p ctle_n q_mid trim_slicer offset={mid}
Xhigh ctle_p ctle_n q_high trim_slicer offset={high}
Xerror ctle_p ctle_n q_error trim_slicer offset={error}
.ends trim_half
"""


def mock_run(tmp_path, offsets, level=50):
    """The deck's own control section on ideal slicers, each a comparator whose threshold is its offset
    plus a linear dac's. A code acts 50 ps after it is set, before the next trim read, and an input
    150 ps after, between the next search read and the one after, as the sample-hold makes it. The
    transient takes 5 ps steps, since the ideal slicers have no edges to follow."""
    control = offset_bench.DECK.read_text().partition(".control\n")[2]
    control = offset_bench.replace_once(control, "tran 1e-12 10e-9 0 1e-12\n", "tran 5e-12 10e-9 0 5e-12\n")
    halves = "".join(f"X{half} ctle_p ctle_n trim_half " + " ".join(f"{slicer}={offset:g}" for slicer, offset in
                                                                    zip(offset_bench.SLICERS, offsets[half])) + "\n"
                     for half in "abc")
    deck = (f"mock slicers\n.param vdd=0.7\n.param lsb={LSB:g}\n.param level_code={level}\n"
            f".csparam level_code={{level_code}}\nvdd vdd 0 0.7\nVp ctle_p 0 0.5\nVn ctle_n 0 0.5\n"
            f"{MOCK_SLICER}{halves}.control\n{control}")
    (tmp_path / "mock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return spice.figures(result.stdout)


def successive_approximation(offset):
    """cal_offset's search on an ideal slicer: keep the tested bit while the slicer reads zero as high."""
    trial = 64
    for bit in range(6, -1, -1):
        code = -63 if trial == 0 else trial - 64
        if not offset + LSB * code < 0:
            trial -= 1 << bit
        if bit:
            trial += 1 << (bit - 1)
    return (-63 if trial == 0 else trial - 64), trial <= 1 or trial == 127


def test_control_trims_and_measures_ideal_slicers_to_the_known_codes(tmp_path):
    offsets = {"a": (10e-3, -4e-3, 0.6e-3, 7.9e-3), "b": (-25e-3, 30e-3, -1.7e-3, 2e-3), "c": (0.3, -0.12, 0.05, -0.3)}
    figures = mock_run(tmp_path, offsets)
    operating = {"low": -34, "mid": 0, "high": 34, "error": 50}
    hits = 0
    for half in "abc":
        for slicer, offset in zip(offset_bench.SLICERS, offsets[half]):
            trim, at_end = successive_approximation(offset)
            hits += at_end
            code = max(-63, min(63, operating[slicer] + trim))
            assert figures[f"trim_{half}_{slicer}"] == trim
            assert figures[f"code_{half}_{slicer}"] == code
            assert figures[f"threshold_mv_{half}_{slicer}"] == pytest.approx((offset + LSB * code) * 1e3, abs=0.4)
    assert figures["limit_hits"] == hits == 2
    assert figures["points_unfinished"] == 0 and figures["trim_unresolved"] == 0


def test_an_unconfirmed_threshold_is_noted_and_kept():
    seeded = seeded_figures({"mid_2": -1.5})
    seeded["points_unfinished"] = 2
    printed, notes = offset_bench.summary(reference_figures(), seeded)
    assert printed["offset_seed_mid_2_mv"] == pytest.approx(-1.5)
    assert notes == ["2 thresholds of the seeded run were bracketed but not confirmed by two more agreeing decisions"]
