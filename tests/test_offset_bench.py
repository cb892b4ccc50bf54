import itertools
import re
import subprocess

import numpy as np
import pytest

from quoinrx import logic_model, offset_bench, spice

COUNTS = {"points_unbracketed": 0, "points_unfinished": 0, "trim_unresolved": 0, "unresolved_decisions": 0}
LEVEL = 50
SLOPE = 16
OPERATING = {"low": -34, "mid": 0, "high": 34, "error": 50}
NOMINAL = {"low": -107.5, "mid": -0.3, "high": 107.2, "error": 159.0}



def first_order_code(trim, swapped_trim, slope, target):
    """The earlier first-order code c + t0 + (t0 - t1) k |c| / 2048, rounded half away from zero and
    clamped, which the solved code replaced."""
    scaled = (trim - swapped_trim) * slope * abs(target)
    correction = (abs(scaled) + 1024) // 2048
    code = target + trim + (correction if scaled >= 0 else -correction)
    return max(-63, min(63, code))

def half_figures(half, thresholds, trims=None, swapped=None):
    trims = trims or {slicer: 0 for slicer in offset_bench.SLICERS}
    swapped = swapped or {slicer: 0 for slicer in offset_bench.SLICERS}
    figures = {}
    for slicer in offset_bench.SLICERS:
        figures[f"threshold_mv_{half}_{slicer}"] = thresholds[slicer]
        figures[f"bracket_mv_{half}_{slicer}"] = 0.15
        figures[f"trim_{half}_{slicer}"] = trims[slicer]
        figures[f"trim_swapped_{half}_{slicer}"] = swapped[slicer]
        figures[f"code_{half}_{slicer}"] = logic_model.solved_code(trims[slicer], swapped[slicer], SLOPE,
                                                                   OPERATING[slicer])
    return figures


def reference_figures():
    return {**COUNTS, **half_figures(offset_bench.REFERENCE_HALF, NOMINAL)}


def seeded_figures(shifts=None, trims=None, hits=0, swapped=None):
    shifts = shifts or {}
    figures = {**COUNTS, "limit_hits": hits, "trim_rechecked": 0}
    for half, names in offset_bench.HALVES.items():
        thresholds = {slicer: NOMINAL[slicer] + shifts.get(name, 0.5) for slicer, name in zip(offset_bench.SLICERS, names)}
        half_trims = {slicer: (trims or {}).get(name, 3) for slicer, name in zip(offset_bench.SLICERS, names)}
        half_swapped = {slicer: (swapped or {}).get(name, 1) for slicer, name in zip(offset_bench.SLICERS, names)}
        figures.update(half_figures(half, thresholds, half_trims, half_swapped))
    return figures


def summary(reference, seeded, level=LEVEL, slope=SLOPE):
    return offset_bench.summary(reference, seeded, level, slope)


def test_residual_is_the_seed_less_the_reference_at_the_same_slicer():
    printed, notes = summary(reference_figures(), seeded_figures({"high_2": -2.5, "forced": 1.25},
                                                                 {"high_2": -7, "forced": 9}, swapped={"high_2": 4}))
    assert printed["offset_seed_high_2_mv"] == pytest.approx(-2.5)
    assert printed["offset_forced_mv"] == pytest.approx(1.25)
    assert printed["offset_seed_low_1_mv"] == pytest.approx(0.5)
    assert printed["trim_seed_high_2"] == -7 and printed["trim_forced"] == 9 and printed["trim_seed_mid_3"] == 3
    assert printed["trim_swapped_seed_high_2"] == 4 and printed["trim_swapped_forced"] == 1
    assert printed["offset_mv"] == pytest.approx(2.5)
    assert printed["limit_hits"] == 0 and printed["strongarm_slope"] == SLOPE and notes == []


@pytest.mark.parametrize("first, second, expected", [(4.1, -6.2, 6.2), (-6.2, 4.1, 6.2), (6.2, -4.1, 6.2),
                                                     (-4.1, 6.2, 6.2), (-4.1, 3.0, 4.1)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second, expected):
    printed, _ = summary(reference_figures(), seeded_figures({"low_1": first, "error_2": second}))
    assert printed["offset_mv"] == pytest.approx(expected)


def test_a_trim_at_the_end_is_counted_and_kept():
    seeded = seeded_figures({"forced": 9.0}, {"forced": 63}, hits=1)
    printed, notes = summary(reference_figures(), seeded)
    assert seeded["code_c_error"] == 63
    assert printed["limit_hits"] == 1 and printed["trim_forced"] == 63
    assert printed["offset_mv"] == pytest.approx(9.0)
    assert any("forced" in note for note in notes)


@pytest.mark.parametrize("case, trim, swapped, solved, first_order", [("high_1", -9, 4, 24, 22),
                                                                   ("error_1", -9, 4, 38, 36),
                                                                   ("low_3", 6, -8, -26, -24),
                                                                   ("high_2", -4, 7, 28, 27)])
def test_codes_are_checked_against_the_solved_code(case, trim, swapped, solved, first_order):
    seeded = seeded_figures(trims={case: trim}, swapped={case: swapped})
    half, slicer = next((half, slicer) for half, names in offset_bench.HALVES.items()
                        for slicer, name in zip(offset_bench.SLICERS, names) if name == case)
    assert seeded[f"code_{half}_{slicer}"] == solved
    assert first_order_code(trim, swapped, SLOPE, OPERATING[slicer]) == first_order
    printed, _ = summary(reference_figures(), seeded)
    assert printed[f"trim_seed_{case}"] == trim and printed[f"trim_swapped_seed_{case}"] == swapped
    seeded[f"code_{half}_{slicer}"] = first_order
    with pytest.raises(ValueError):
        summary(reference_figures(), seeded)


@pytest.mark.parametrize("level, outer", [(50, 34), (45, 30), (42, 28), (48, 32), (1, 1)])
def test_targets_take_43_64_of_the_level_rounded(level, outer):
    assert offset_bench.targets(level) == {"low": -outer, "mid": 0, "high": outer, "error": level}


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
                                    lambda figures: figures.pop("trim_swapped_b_low"),
                                    lambda figures: figures.update(trim_swapped_a_error="-3x"),
                                    lambda figures: figures.update(trim_swapped_c_mid=1.5),
                                    lambda figures: figures.update(trim_swapped_c_mid=-64),
                                    lambda figures: figures.update(trim_swapped_a_high=0),
                                    lambda figures: figures.update(code_b_high=37),
                                    lambda figures: figures.update(limit_hits=-1),
                                    lambda figures: figures.pop("trim_rechecked"),
                                    lambda figures: figures.update(trim_rechecked=0.5),
                                    lambda figures: figures.update(trim_rechecked=float("nan")),
                                    lambda figures: figures.clear()])
def test_a_missing_or_garbled_seeded_figure_fails(change):
    seeded = seeded_figures(swapped={"high_1": -5})
    change(seeded)
    with pytest.raises(ValueError):
        summary(reference_figures(), seeded)


@pytest.mark.parametrize("slope", [256, -1, 2.5, float("nan")])
def test_a_slope_outside_the_register_fails(slope):
    with pytest.raises(ValueError):
        summary(reference_figures(), seeded_figures(), slope=slope)
    with pytest.raises(ValueError):
        offset_bench.compose("tt", slope=slope)


def test_codes_are_checked_at_the_run_slope_and_level():
    seeded = seeded_figures(swapped={"high_1": -5})
    with pytest.raises(ValueError):
        summary(reference_figures(), seeded, slope=SLOPE + 8)
    with pytest.raises(ValueError):
        summary(reference_figures(), seeded, level=45)


@pytest.mark.parametrize("change", [lambda figures: figures.pop("threshold_mv_a_error"),
                                    lambda figures: figures.update(trim_a_mid=1),
                                    lambda figures: figures.update(trim_swapped_a_low=-1),
                                    lambda figures: figures.pop("trim_swapped_a_mid"),
                                    lambda figures: figures.update(points_unbracketed=1)])
def test_a_missing_or_trimmed_reference_fails(change):
    reference = reference_figures()
    change(reference)
    with pytest.raises(ValueError):
        summary(reference, seeded_figures())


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


@pytest.mark.parametrize("corner, level, bias", [("tt", 50, 4), ("ss", 45, 6), ("ff", 42, 2)])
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
    error_2 = {device: float(value) for half, slicer, device, value in alters if (half, slicer) == ("b", "error")}
    assert error_2 == pytest.approx(offset_bench.draws("error_2", 7.07e-3), rel=1e-5)
    low_1 = {device: float(value) for half, slicer, device, value in alters if (half, slicer) == ("a", "low")}
    assert low_1 == pytest.approx(offset_bench.draws("low_1", 7.07e-3), rel=1e-5)
    assert "set halves = ( a b c )" in text and "let trimming = 1\n" in text


def test_slope_reaches_the_deck_once():
    text = offset_bench.compose("ss", slope=23)
    assert "\n.param strongarm_slope=23\n" in text and text.count(".param strongarm_slope=") == 1
    assert "\n.param strongarm_slope=16\n" in offset_bench.compose("ss")


def test_every_slicer_runs_on_its_half_bias_block_and_swap():
    text = offset_bench.DECK.read_text().partition("\n.control\n")[0]
    assert re.findall(r"^[EFGH]\w* ", text, re.MULTILINE | re.IGNORECASE) == []
    sources = re.findall(r"^I\w* .*$", text, re.MULTILINE | re.IGNORECASE)
    assert sources and all("{" not in line for line in sources)
    half = re.search(r"^\.subckt trim_half .*?^\.ends trim_half", text, re.MULTILINE | re.DOTALL).group(0)
    assert re.search(r"^Xbias iref .* ibias_int ibias_dac .* bias$", half, re.MULTILINE)
    assert re.search(r"^Vswap swap_source 0 0$", half, re.MULTILINE)
    instances = re.findall(r"^X(low|mid|high|error) (.*(?:\n\+.*)*)", half, re.MULTILINE)
    assert len(instances) == 4
    assert all(" swap rate ibias_int ibias_dac vdd trim_slicer" in " ".join(line.replace("\n+", " ").split())
               for _, line in instances)


def test_run_measures_the_slope_at_the_corner_bias_code_first(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(offset_bench.blocks, "slicer_gains",
                        lambda setting, bias, rate=16: calls.append((setting.corner, bias, rate)) or {0: 1.0},
                        raising=False)
    monkeypatch.setattr(offset_bench.blocks, "strongarm_slope", lambda gains: 27, raising=False)
    decks = []

    class Setting:
        corner = "ss"

        def simulate(self, deck, name):
            decks.append(deck)
            if name == "offset_reference":
                return tmp_path, reference_figures()
            raise offset_bench.spice.SimulationError("stop")

    monkeypatch.setattr(offset_bench, "setting_for", lambda corner: Setting())
    with pytest.raises(offset_bench.spice.SimulationError):
        offset_bench.run("ss")
    assert calls == [("ss", 6, 16)]
    assert len(decks) == 2 and all("\n.param strongarm_slope=27\n" in deck for deck in decks)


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
MOCK_SLICER = """.subckt trim_slicer ctle_p ctle_n q swap offset=0 latch=0 growth=0 stall=-1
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
Bq q 0 v=(time>stall)*(time<stall+50p)*0.35+(1-(time>stall)*(time<stall+50p))*0.7*u((1-2*v(swap)/0.7)*(v(input)
+ -offset-{lsb}*v(code))+latch*(1+growth*abs(v(code))/1024))
Bqb qb 0 v=0.7-v(q)
.ends trim_slicer
.subckt trim_half ctle_p ctle_n low=0 mid=0 high=0 error=0 low_latch=0 mid_latch=0 high_latch=0 error_latch=0
+ growth=0 stall=-1
Vswap swap 0 0
Xlow ctle_p ctle_n q_low swap trim_slicer offset={low} latch={low_latch} growth={growth} stall={stall}
Xmid ctle_p ctle_n q_mid swap trim_slicer offset={mid} latch={mid_latch} growth={growth}
Xhigh ctle_p ctle_n q_high swap trim_slicer offset={high} latch={high_latch} growth={growth}
Xerror ctle_p ctle_n q_error swap trim_slicer offset={error} latch={error_latch} growth={growth}
.ends trim_half
"""


def mock_run(tmp_path, offsets, latches, growth, slope, level=50, stall=None):
    """The deck's own control section on ideal slicers, each a comparator whose threshold is its pair
    offset plus a linear dac's, less its latch offset grown by 1 + growth |code| / 1024, which swap adds
    instead while it inverts the decision. A code acts 50 ps after it is set, before the next trim read,
    and an input 150 ps after, between the next search read and the one after, as the sample-hold makes
    it. The transient takes 5 ps steps, since the ideal slicers have no edges to follow."""
    control = offset_bench.DECK.read_text().partition(".control\n")[2]
    control = offset_bench.replace_once(control, "tran 1e-12 10e-9 0 1e-12\n", "tran 5e-12 10e-9 0 5e-12\n")
    halves = "".join(f"X{half} ctle_p ctle_n trim_half "
                     + " ".join(f"{slicer}={offset:g} {slicer}_latch={latch:g}" for slicer, offset, latch in
                                zip(offset_bench.SLICERS, offsets[half], latches[half]))
                     + f" growth={growth:g}" + (f" stall={stall:g}" if stall and half == "a" else "") + "\n"
                     for half in "abc")
    deck = (f"mock slicers\n.param vdd=0.7\n.param lsb={LSB:g}\n.param level_code={level}\n"
            f".csparam level_code={{level_code}}\n.param strongarm_slope={slope}\n"
            f".csparam strongarm_slope={{strongarm_slope}}\nvdd vdd 0 0.7\nVp ctle_p 0 0.5\nVn ctle_n 0 0.5\n"
            f"{MOCK_SLICER}{halves}.control\n{control}")
    (tmp_path / "mock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return spice.figures(result.stdout)


TRIMS = (-63, -20, -9, -6, -2, -1, 0, 1, 3, 6, 11, 40, 63)
SLOPES = (0, 10, 16, 25, 255)
TARGETS = (-63, -34, -28, 0, 28, 34, 50, 63)


def deck_codes(tmp_path):
    """The operating codes that the deck's own arithmetic makes for every trim pair, slope and target,
    run alone in ngspice."""
    control = offset_bench.DECK.read_text().partition("\n.control\n")[2]
    arithmetic = re.search(r"^ *if pass eq 3\n(.*?)^ *else\n", control, re.MULTILINE | re.DOTALL)
    assert arithmetic
    loops = (f"foreach t0 {' '.join(map(str, TRIMS))}\nforeach t1 {' '.join(map(str, TRIMS))}\n"
             f"foreach k {' '.join(map(str, SLOPES))}\nforeach c {' '.join(map(str, TARGETS))}\n")
    deck = ("operating code arithmetic\n.control\nset half = x\nset slicer = low\nlet index = 0\n" + loops
            + "let trim_x_low = $t0\nlet trim_swapped_x_low = $t1\nlet strongarm_slope = $k\n"
            + "let operating_low = $c\n" + arithmetic.group(1)
            + 'echo "code_$&index = $&code"\nlet index = index + 1\nend\nend\nend\nend\n.endc\n.end\n')
    (tmp_path / "arithmetic.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "arithmetic.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = spice.figures(result.stdout)
    cases = list(itertools.product(TRIMS, TRIMS, SLOPES, TARGETS))
    return [(case, figures.get(f"code_{index}")) for index, case in enumerate(cases)]


def test_deck_arithmetic_is_the_solved_code(tmp_path):
    found = deck_codes(tmp_path)
    wrong = [(case, code) for case, code in found if code != logic_model.solved_code(*case)]
    assert wrong == []
    # the set reaches the clamp and many codes where the first-order code differs
    assert sum(logic_model.solved_code(*case) != first_order_code(*case) for case, _ in found) > 1000
    assert {-63, 63} <= {code for _, code in found}
    # a divisor of 21421 is held at 32768 here, which would otherwise give -63
    assert ((-63, -9, 255, 0), -41) in found


def successive_approximation(threshold):
    """cal_offset's search on an ideal slicer whose threshold at a code is given: keep the tested bit while
    the slicer reads zero as high."""
    trial = 64
    for bit in range(6, -1, -1):
        code = -63 if trial == 0 else trial - 64
        if not threshold(code) < 0:
            trial -= 1 << bit
        if bit:
            trial += 1 << (bit - 1)
    return (-63 if trial == 0 else trial - 64), trial <= 1 or trial == 127


def test_control_trims_and_measures_ideal_slicers_to_the_known_codes(tmp_path):
    offsets = {"a": (10e-3, -4e-3, 0.6e-3, 7.9e-3), "b": (-25e-3, 30e-3, -1.7e-3, 2e-3), "c": (0.3, -0.12, 0.05, -0.3)}
    latches = {"a": (6e-3, -9e-3, 0.0, 12e-3), "b": (-4e-3, 0.0, 11e-3, -15e-3), "c": (0.0, 5e-3, -7e-3, 0.0)}
    growth, slope = 20, 20
    figures = mock_run(tmp_path, offsets, latches, growth, slope)
    operating = {"low": -34, "mid": 0, "high": 34, "error": 50}
    hits = 0
    for half in "abc":
        for slicer, offset, latch in zip(offset_bench.SLICERS, offsets[half], latches[half]):
            def threshold(code, sign=-1):
                return offset + LSB * code + sign * latch * (1 + growth * abs(code) / 1024)

            trim, low_end = successive_approximation(threshold)
            swapped, high_end = successive_approximation(lambda code: threshold(code, 1))
            hits += low_end or high_end
            code = logic_model.solved_code(trim, swapped, slope, operating[slicer])
            assert figures[f"trim_{half}_{slicer}"] == trim
            assert figures[f"trim_swapped_{half}_{slicer}"] == swapped
            assert figures[f"code_{half}_{slicer}"] == code
            assert figures[f"threshold_mv_{half}_{slicer}"] == pytest.approx(threshold(code) * 1e3, abs=0.4)
            if abs(offset) < 0.1 and latch:
                assert trim != swapped
    assert figures["limit_hits"] == hits == 2
    assert figures["points_unfinished"] == 0 and figures["trim_unresolved"] == 0 and figures["trim_rechecked"] == 0


def test_control_applies_the_solved_code_that_cancels_a_grown_latch_offset(tmp_path):
    # the first-order code would put b's high and error slicers at 29 and 44 and c's at 26 and 40, 2.4 to
    # 6.1 mV off, and without the strongarm part a's error slicer would sit 13.0 mV off
    offsets = {"a": (0.0,) * 4, "b": (0.0,) * 4, "c": (-6e-3,) * 4}
    latches = {"a": (10.5e-3,) * 4, "b": (-9e-3,) * 4, "c": (-18e-3,) * 4}
    figures = mock_run(tmp_path, offsets, latches, 24, 24)
    expected = {"a": (3, -4, {"low": -29, "mid": 3, "high": 40, "error": 57}),
                "b": (-3, 2, {"low": -39, "mid": -3, "high": 30, "error": 45}),
                "c": (-4, 7, {"low": -42, "mid": -4, "high": 27, "error": 42})}
    for half, (trim, swapped, codes) in expected.items():
        for slicer, code in codes.items():
            assert figures[f"trim_{half}_{slicer}"] == trim and figures[f"trim_swapped_{half}_{slicer}"] == swapped
            assert figures[f"code_{half}_{slicer}"] == code
    for half in "abc":
        for slicer, target in (("high", 34), ("error", 50)):
            assert figures[f"threshold_mv_{half}_{slicer}"] == pytest.approx(LSB * target * 1e3, abs=2.2)


def test_a_rechecked_trim_decision_is_noted():
    seeded = seeded_figures()
    seeded["trim_rechecked"] = 1
    _, notes = summary(reference_figures(), seeded)
    assert notes == ["1 trim decisions unresolved at their read were read again before the next latch edge"]


def test_control_reads_an_unresolved_trim_decision_again_before_the_next_latch_edge(tmp_path):
    # the sixth read, at 650 ps, is a step of the low slicers' first search; a's low slicer sits at mid-rail
    # from 640 to 690 ps
    offsets = {"a": (10e-3, -4e-3, 0.6e-3, 7.9e-3), "b": (-25e-3, 30e-3, -1.7e-3, 2e-3), "c": (3e-3, 1e-3, 0.4e-3, -0.9e-3)}
    latches = {half: (2e-3, 0.0, 0.0, -2e-3) for half in "abc"}
    figures = mock_run(tmp_path, offsets, latches, 0, 0, stall=640e-12)
    for half in "abc":
        for slicer, offset, latch in zip(offset_bench.SLICERS, offsets[half], latches[half]):
            trim, _ = successive_approximation(lambda code: offset + LSB * code - latch)
            swapped, _ = successive_approximation(lambda code: offset + LSB * code + latch)
            assert figures[f"trim_{half}_{slicer}"] == trim and figures[f"trim_swapped_{half}_{slicer}"] == swapped
    assert figures["trim_rechecked"] == 1 and figures["trim_unresolved"] == 0


def test_an_unconfirmed_threshold_is_noted_and_kept():
    seeded = seeded_figures({"mid_2": -1.5})
    seeded["points_unfinished"] = 2
    printed, notes = summary(reference_figures(), seeded)
    assert printed["offset_seed_mid_2_mv"] == pytest.approx(-1.5)
    assert notes == ["2 thresholds of the seeded run were bracketed but not confirmed by two more agreeing decisions"]
