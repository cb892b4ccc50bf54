import re

import numpy as np
import pytest

from quoinrx import blocks, gain_bench, spice

LEVELS = np.array([-40.0, -20.0, 0.0, 20.0, 40.0])
CENTRES = {0: 0.0, 34: 115.6, -34: -115.6, 50: 170.0}
GAINS = {0: 0.85, 34: 0.57, -34: 0.56, 50: 0.48}
THRESHOLDS = {0: -0.4, 34: 107.0, -34: -106.5, 50: 160.0}


def line_points(slope, zero, inputs=LEVELS):
    return inputs, slope * (inputs - zero)


def bench_figures(gains=GAINS, thresholds=THRESHOLDS, bend=0.0):
    figures = {}
    for code, slicer in blocks.GAIN_SLICERS.items():
        inputs = LEVELS + CENTRES[code]
        offset = inputs - thresholds[code]
        sensed = gains[code] * offset + bend * offset ** 2
        for level in range(blocks.GAIN_LEVELS):
            figures[f"input_mv_{slicer}_{level}"] = inputs[level]
            figures[f"sense_mv_{slicer}_{level}"] = sensed[level]
    return figures


@pytest.mark.parametrize("slope, zero", [(0.85, 3.2), (1.7, 3.2), (0.85, -3.2), (-0.85, 3.2), (0.425, 31.0),
                                         (2.0, -38.5)])
def test_crossing_of_a_line_is_its_zero_and_slope(slope, zero):
    found, gain = blocks.crossing(*line_points(slope, zero))
    assert found == pytest.approx(zero, abs=1e-9)
    assert gain == pytest.approx(slope, rel=1e-9)


def test_crossing_of_a_bent_curve_takes_the_slope_at_the_zero():
    inputs = LEVELS + 100.0
    sensed = 0.6 * (inputs - 107.0) - 2e-3 * (inputs - 107.0) ** 2
    zero, slope = blocks.crossing(inputs, sensed)
    assert zero == pytest.approx(107.0, abs=1e-9)
    assert slope == pytest.approx(0.6, rel=1e-9)


def test_crossing_on_a_point_is_that_point():
    zero, slope = blocks.crossing(LEVELS, 0.5 * LEVELS)
    assert zero == pytest.approx(0.0, abs=1e-12) and slope == pytest.approx(0.5)


@pytest.mark.parametrize("inputs, sensed", [
    (LEVELS, 0.8 * (LEVELS + 45.0)),
    (LEVELS, 0.8 * (LEVELS - 45.0)),
    (LEVELS, -0.8 * (LEVELS - 45.0)),
])
def test_no_crossing_inside_the_span_is_refused(inputs, sensed):
    with pytest.raises(ValueError, match="does not cross zero"):
        blocks.crossing(inputs, sensed)


@pytest.mark.parametrize("sensed", [[-30.0, -10.0, 5.0, 4.0, 20.0], [-30.0, -10.0, -10.0, 10.0, 30.0],
                                    [-30.0, 10.0, -5.0, 15.0, 30.0]])
def test_points_that_are_not_monotonic_are_refused(sensed):
    with pytest.raises(ValueError, match="not monotonic"):
        blocks.crossing(LEVELS, np.array(sensed))


@pytest.mark.parametrize("inputs", [[-40.0, -20.0, -20.0, 20.0, 40.0], [40.0, 20.0, 0.0, -20.0, -40.0]])
def test_inputs_that_do_not_rise_are_refused(inputs):
    with pytest.raises(ValueError, match="inputs do not rise"):
        blocks.crossing(np.array(inputs), np.array([-30.0, -10.0, 5.0, 15.0, 30.0]))


def test_gains_are_read_per_code_from_the_bench_figures():
    gains = blocks.gains_from_figures(bench_figures())
    for code in GAINS:
        assert gains[code] == pytest.approx(GAINS[code], rel=1e-9)


def test_a_bent_slicer_gives_the_slope_at_its_own_zero():
    gains = blocks.gains_from_figures(bench_figures(bend=-1e-3))
    assert gains[50] == pytest.approx(GAINS[50], rel=1e-9)


def test_a_falling_sensed_differential_is_refused():
    figures = bench_figures(gains={**GAINS, -34: -0.56})
    with pytest.raises(ValueError, match="code -34 is -0.560, not positive"):
        blocks.gains_from_figures(figures)


@pytest.mark.parametrize("change", [
    lambda figures: figures.pop("sense_mv_plus50_4"),
    lambda figures: figures.pop("input_mv_zero_0"),
    lambda figures: figures.update(sense_mv_minus34_2=float("nan")),
    lambda figures: figures.update(input_mv_plus34_1="1.2.3"),
    lambda figures: figures.update(sense_mv_zero_3=None),
    lambda figures: figures.clear(),
])
def test_a_missing_or_garbled_figure_is_refused(change):
    figures = bench_figures()
    change(figures)
    with pytest.raises(ValueError):
        blocks.gains_from_figures(figures)


def test_a_garbled_line_in_the_log_is_refused():
    with pytest.raises(ValueError):
        spice.figures("sense_mv_zero_0 = 1.2.3\n")


def test_strongarm_slope_of_the_design_review_gains():
    # G(0)/G(c) - 1 of 0.512 at 34 and 0.826 at 50 give 0.0158 a code, 16.2 in 1/1024
    assert blocks.strongarm_slope({0: 1.158, 34: 0.766, -34: 0.766, 50: 0.634}) == 16


def test_strongarm_slope_of_an_exact_line():
    k = 20
    gains = {0: 0.9, **{code: 0.9 / (1 + k * abs(code) / 1024) for code in (34, -34, 50)}}
    assert blocks.strongarm_slope(gains) == k


def test_strongarm_slope_of_rising_gains_is_negative():
    k = -8
    gains = {0: 0.6, **{code: 0.6 / (1 + k * abs(code) / 1024) for code in (34, -34, 50)}}
    assert blocks.strongarm_slope(gains) == k


@pytest.mark.parametrize("plus, minus", [(0.55, 0.65), (0.65, 0.55)])
def test_unequal_gains_in_either_order(plus, minus):
    gains = {0: 0.85, 34: plus, -34: minus, 50: 0.48}
    printed = gain_bench.summary(gains)
    assert printed["ratio_34"] == pytest.approx(0.85 / plus)
    assert printed["ratio_minus_34"] == pytest.approx(0.85 / minus)
    assert printed["ratio_50"] == pytest.approx(0.85 / 0.48)
    excess = (0.85 / plus - 1) * 34 + (0.85 / minus - 1) * 34 + (0.85 / 0.48 - 1) * 50
    expected = round(1024 * excess / (2 * 34 ** 2 + 50 ** 2))
    assert printed["strongarm_slope"] == expected == blocks.strongarm_slope({0: 0.85, 34: minus, -34: plus, 50: 0.48})


def test_summary_prints_every_figure():
    printed = gain_bench.summary(GAINS)
    assert list(printed) == ["gain_code_0", "gain_code_34", "gain_code_minus_34", "gain_code_50", "ratio_34",
                             "ratio_minus_34", "ratio_50", "strongarm_slope"]
    assert printed["gain_code_minus_34"] == GAINS[-34] and printed["ratio_minus_34"] == pytest.approx(0.85 / 0.56)
    assert isinstance(printed["strongarm_slope"], int)


@pytest.mark.parametrize("gains", [{0: 0.85, 34: 0.57, 50: 0.48}, {34: 0.57, -34: 0.56, 50: 0.48},
                                   {0: 0.85, 34: 0.0, -34: 0.56, 50: 0.48}, {0: float("nan"), 34: 0.57, -34: 0.56,
                                                                             50: 0.48}])
def test_summary_refuses_a_missing_or_bad_gain(gains):
    with pytest.raises(ValueError):
        gain_bench.summary(gains)


def test_bias_code_of_each_corner():
    assert [gain_bench.bias_code(corner) for corner in ("tt", "ss", "ff")] == [4, 6, 2]
    assert [gain_bench.bias_code(corner, 8) for corner in ("tt", "ss", "ff")] == [6, 8, 3]
    with pytest.raises(ValueError):
        gain_bench.bias_code("sf")


def test_the_deck_holds_no_ideal_controlled_source():
    text = gain_bench.DECK.read_text()
    body = text.partition("\n")[2].partition(".control")[0]
    lines = [line for line in body.splitlines() if line.strip() and not line.lstrip().startswith(("*", "+"))]
    assert lines and not [line for line in lines if re.match(r"[efghEFGH]", line.lstrip())]
    assert "b" not in {line.lstrip()[0].lower() for line in lines}


def test_the_deck_sets_rate_and_bias_code_once():
    deck = blocks.set_parameter("slicer_gain", "rate", 1, blocks.set_parameter("slicer_gain", "bias_code", 6))
    assert re.search(r"^\.param rate=1$", deck, re.MULTILINE) and re.search(r"^\.param bias_code=6$", deck, re.MULTILINE)
    assert re.search(r"^\.param bias_code_ss=6$", deck, re.MULTILINE)


def test_the_deck_reads_each_slicer_it_holds():
    text = gain_bench.DECK.read_text()
    assert re.search(r"^foreach slicer " + " ".join(blocks.GAIN_SLICERS.values()) + "$", text, re.MULTILINE)
    for slicer in blocks.GAIN_SLICERS.values():
        assert re.search(rf"^X{slicer} ", text, re.MULTILINE)
