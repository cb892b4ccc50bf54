import numpy as np
import pytest
from scipy.special import ndtr

from quoinrx import eye, model, prbs

STEP = model.STEP
UI = prbs.UNIT_INTERVAL
PATTERN = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
# volts of one unit of level for a cursor of 1
UNIT = prbs.SWING / 6
# Q(1e-12), the Gaussian's upper quantile
Q = 7.034483825
PHASE = 100e-12
QUIET = dict(jitter=0.0)


def cursor_pulse(cursors, offset=PHASE, first_lag=0):
    """Pulse holding cursors[i] at offset + (first_lag + i) UI and 0 at every other sample."""
    pulse = np.zeros(int(model.DURATION / STEP))
    for i, value in enumerate(cursors):
        pulse[int(round((offset + (first_lag + i) * UI) / STEP))] = value
    return pulse


def trapezoid_pulse(amplitude=0.6, centre=190e-12, ramp=25e-12):
    """Symbols flat for UI - ramp and crossfading linearly over ramp with their neighbours."""
    time = np.arange(int(model.DURATION / STEP)) * STEP
    flat = UI - ramp
    return amplitude * np.clip((flat / 2 + ramp - np.abs(time - centre)) / ramp, 0, 1)


def brute_heights(samples, noise):
    """Cloud heights of samples less 2 Q noise, worked out apart from the eye module."""
    clouds = [samples[PATTERN == level] for level in (-3, -1, 1, 3)]
    return np.array([upper.min() - lower.max() for lower, upper in zip(clouds[:-1], clouds[1:])]) - 2 * Q * noise


def test_single_cursor_gives_the_height_less_two_q_sigma():
    heights = eye.heights_at(cursor_pulse([1.0]), PATTERN, PHASE, **QUIET)
    assert heights == pytest.approx([2 * UNIT - 2 * Q * 0.5e-3] * 3, abs=1e-9)


def test_jitter_leaves_a_flat_top_alone():
    heights = eye.heights_at(trapezoid_pulse(), PATTERN, 190e-12)
    assert heights == pytest.approx([2 * 0.6 * UNIT - 2 * Q * 0.5e-3] * 3, abs=1e-9)


@pytest.mark.parametrize("cursors, first_lag, eye_units", [
    ([1.0, 0.25], 0, 2 - 6 * 0.25),
    ([1.0, 0.0, -0.1], 0, 2 - 6 * 0.1),
    ([0.2, 1.0], -1, 2 - 6 * 0.2),
    ([0.1, 1.0, -0.15], -1, 2 - 6 * 0.25),
])
def test_known_cursors_move_the_eye_by_their_known_amounts(cursors, first_lag, eye_units):
    # the worst neighbours of each eye lie in the pattern, so each cursor takes 6 units of its size
    heights = eye.heights_at(cursor_pulse(cursors, first_lag=first_lag), PATTERN, PHASE, **QUIET)
    assert heights == pytest.approx([eye_units * UNIT - 2 * Q * 0.5e-3] * 3, abs=1e-9)


def test_noise_doubled_takes_twice_as_much():
    pulse = cursor_pulse([1.0, 0.25])
    single = eye.heights_at(pulse, PATTERN, PHASE, noise=1e-3, **QUIET)
    double = eye.heights_at(pulse, PATTERN, PHASE, noise=2e-3, **QUIET)
    assert single - double == pytest.approx([2 * Q * 1e-3] * 3, abs=1e-9)


def test_other_rate_takes_its_own_quantile():
    heights = eye.heights_at(cursor_pulse([1.0]), PATTERN, PHASE, rate=1e-6, **QUIET)
    # Q(1e-6) is 4.753424
    assert heights == pytest.approx([2 * UNIT - 2 * 4.753424 * 0.5e-3] * 3, abs=1e-7)


@pytest.mark.parametrize("sign", [1, -1])
def test_kickback_sees_the_sign_of_the_cursor_two_back(sign):
    # the kickback adds 0.05 of the sample 2 UI back, so the cursor there becomes 0.05 + sign 0.1
    pulse = cursor_pulse([1.0, 0.0, sign * 0.1])
    heights = eye.heights_at(pulse, PATTERN, PHASE, kickback=0.05, **QUIET)
    plain = (PATTERN + sign * 0.1 * np.roll(PATTERN, 2)) * UNIT
    expected = brute_heights(plain + 0.05 * np.roll(plain, 2), 0.5e-3)
    assert heights == pytest.approx(expected, abs=1e-9)


def test_swapped_cursor_sign_changes_the_eye_with_kickback():
    positive = eye.heights_at(cursor_pulse([1.0, 0.0, 0.1]), PATTERN, PHASE, kickback=0.05, **QUIET)
    negative = eye.heights_at(cursor_pulse([1.0, 0.0, -0.1]), PATTERN, PHASE, kickback=0.05, **QUIET)
    assert negative.min() - positive.min() > 5e-3


def held_by_recursion(samples, memory, periods=40):
    """z[n] = (1 - m) x[n] + m z[n - 2], run from zero over many periods and the last one kept."""
    stream = np.tile(samples, periods)
    held = np.zeros(stream.size)
    for n in range(stream.size):
        held[n] = (1 - memory) * stream[n] + memory * (held[n - 2] if n >= 2 else 0.0)
    return held[-samples.size:]


def test_held_is_the_periodic_recursion():
    samples = PATTERN * UNIT + 0.3 * np.roll(PATTERN, 1) * UNIT
    assert eye.held(samples, 0.056) == pytest.approx(held_by_recursion(samples, 0.056), abs=1e-12)
    assert eye.held(samples, 0.0) is not None and np.array_equal(eye.held(samples, 0.0), samples)


@pytest.mark.parametrize("memory", [0.02, 0.06])
def test_memory_of_the_sample_before_on_the_hold_node(memory):
    pulse = cursor_pulse([1.0, 0.2])
    heights = eye.heights_at(pulse, PATTERN, PHASE, memory=memory, **QUIET)
    samples = (PATTERN + 0.2 * np.roll(PATTERN, 1)) * UNIT
    assert heights == pytest.approx(brute_heights(held_by_recursion(samples, memory), 0.5e-3), abs=1e-9)


def test_memory_and_kickback_take_the_sign_of_the_cursor_two_back():
    plus = eye.heights_at(cursor_pulse([1.0, 0.0, 0.05]), PATTERN, PHASE, memory=0.05, **QUIET)
    minus = eye.heights_at(cursor_pulse([1.0, 0.0, -0.05]), PATTERN, PHASE, memory=0.05, **QUIET)
    assert minus.min() - plus.min() > 10e-3


def test_compression_curve_reaches_the_eye():
    curve = (np.array([0, 0.1, 0.3]), np.array([0, 0.1, 0.24]))
    heights = eye.heights_at(cursor_pulse([1.0, 0.25]), PATTERN, PHASE, curve=curve, **QUIET)
    # as the ISI-only eye of the model, 0.35, 0.5 and 0.35 units, less the noise
    assert heights == pytest.approx(np.array([0.35, 0.5, 0.35]) * UNIT - 2 * Q * 0.5e-3, abs=1e-9)


def test_width_without_jitter_is_the_crossfade_less_the_noise():
    # the smallest eye grows 12.8 mV a ps from each crossing of the 25 ps crossfades
    width = eye.width(trapezoid_pulse(), PATTERN, 190e-12, noise=0.02e-3, **QUIET)
    assert width == pytest.approx(0.8 - 2 * 2 * Q * 0.02e-3 / 12.8e9 / UI, abs=1e-3)


@pytest.mark.parametrize("jitter", [0.01, 0.02])
def test_jitter_narrows_the_width_by_two_q_sigma(jitter):
    pulse = trapezoid_pulse()
    quiet = eye.width(pulse, PATTERN, 190e-12, noise=0.02e-3, jitter=0.0)
    jittered = eye.width(pulse, PATTERN, 190e-12, noise=0.02e-3, jitter=jitter)
    assert quiet - jittered == pytest.approx(2 * Q * jitter, abs=0.01)


def test_offset_is_taken_twice():
    pulse = trapezoid_pulse()
    plain = eye.evaluate(pulse, PATTERN, 190e-12, noise=0.02e-3, **QUIET)
    offset = eye.evaluate(pulse, PATTERN, 190e-12, offset=8e-3, noise=0.02e-3, **QUIET)
    assert offset.heights == pytest.approx(plain.heights, abs=1e-12)
    assert offset.height == pytest.approx(plain.height - 16e-3, abs=1e-12)
    assert offset.net_heights == pytest.approx(plain.heights - 16e-3, abs=1e-12)
    # 16 mV at 12.8 mV a ps takes 1.25 ps from each side
    assert plain.width - offset.width == pytest.approx(2 * 1.25e-12 / UI, abs=1e-3)


def test_evaluate_finds_the_flat_top():
    found = eye.evaluate(trapezoid_pulse(centre=200e-12), PATTERN)
    assert 181.25e-12 < found.phase < 218.75e-12
    assert found.height == pytest.approx(2 * 0.6 * UNIT - 2 * Q * 0.5e-3, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_larger_smallest_eye(order):
    pulses = [trapezoid_pulse(amplitude=0.5), trapezoid_pulse(amplitude=0.6, centre=180e-12)][::order]
    code, phase = eye.choose(pulses, PATTERN)
    assert code == (1 if order == 1 else 0)
    assert 161.25e-12 < phase < 198.75e-12


def test_ctle_centres_of_a_shifted_pulse():
    centres = eye.ctle_centres(trapezoid_pulse(centre=197e-12), PATTERN, 190e-12)
    assert centres == pytest.approx([197e-12] * 3, abs=1e-14)


def test_ctle_centres_of_a_closed_eye_are_none():
    centres = eye.ctle_centres(trapezoid_pulse(amplitude=-0.6), PATTERN, 190e-12)
    assert centres == [None, None, None]


@pytest.mark.parametrize("pulse", [np.full(100, np.nan), np.zeros(100), np.array([]), np.ones((10, 10))])
def test_garbled_pulse_raises(pulse):
    with pytest.raises(ValueError):
        eye.heights_at(pulse, PATTERN, PHASE)


@pytest.mark.parametrize("levels", [[], [-3, -1, 1, 2], [-3, -1, 1], [[-3, -1, 1, 3]]])
def test_garbled_pattern_raises(levels):
    with pytest.raises(ValueError):
        eye.heights_at(cursor_pulse([1.0]), levels, PHASE)


@pytest.mark.parametrize("conditions", [{"noise": 0.0}, {"noise": -0.5e-3}, {"noise": np.nan}, {"jitter": -0.01},
                                        {"memory": 1.0}, {"memory": -0.01}, {"kickback": np.inf}, {"rate": 0.0},
                                        {"rate": 0.6}])
def test_conditions_out_of_range_raise(conditions):
    with pytest.raises(ValueError):
        eye.heights_at(cursor_pulse([1.0]), PATTERN, PHASE, **conditions)


def test_negative_offset_raises():
    with pytest.raises(ValueError):
        eye.evaluate(cursor_pulse([1.0]), PATTERN, PHASE, offset=-1e-3)


def test_choose_refuses_no_pulse():
    with pytest.raises(ValueError):
        eye.choose([], PATTERN)



# bathtub
def test_bathtub_of_a_flat_top_is_the_gaussian_tail_of_half_the_net_height():
    # 80 mV eyes less 16 mV of offset, read against 5 mV of noise from the threshold halfway
    _, rates = eye.bathtub(trapezoid_pulse(), PATTERN, 190e-12, 1, offset=8e-3, noise=5e-3)
    assert rates[0] == pytest.approx([ndtr(-6.4)] * 3, rel=1e-6)


@pytest.mark.parametrize("cursors, first_lag", [([1.0, 0.25], 0), ([1.0, -0.25], 0), ([0.25, 1.0], -1)])
def test_bathtub_takes_the_worst_symbol_of_each_cloud(cursors, first_lag):
    # a cursor of 0.25 leaves an eye of half a unit, 33.3 mV
    _, rates = eye.bathtub(cursor_pulse(cursors, first_lag=first_lag), PATTERN, PHASE, 1, offset=8e-3, noise=2e-3,
                           **QUIET)
    assert rates[0] == pytest.approx([ndtr(-(UNIT / 2 - 16e-3) / 4e-3)] * 3, rel=1e-6)


def test_bathtub_without_jitter_follows_the_isi_only_eye():
    pulse = trapezoid_pulse()
    phases, rates = eye.bathtub(pulse, PATTERN, 209e-12, 24, offset=8e-3, noise=0.5e-3, **QUIET)
    isi = np.array([model.eye_heights(model.symbol_samples(pulse, PATTERN, phase), PATTERN) for phase in phases])
    expected = ndtr(-(isi - 16e-3) / 1e-3)
    assert np.any((expected > 1e-20) & (expected < 1e-3))
    assert rates == pytest.approx(expected, rel=1e-6, abs=1e-300)


def test_bathtub_width_is_the_crossfade_less_noise_and_offset():
    # the smallest eye grows 12.8 mV a ps from each crossing, and must clear 2 Q sigma and twice the offset
    phases, rates = eye.bathtub(trapezoid_pulse(), PATTERN, 190e-12 - UI, 500, offset=8e-3, noise=0.5e-3, **QUIET)
    expected = 0.8 - 2 * (2 * Q * 0.5e-3 + 16e-3) / 12.8e9 / UI
    assert eye.bathtub_width(phases, rates) / UI == pytest.approx(expected, abs=1e-3)


def test_bathtub_closes_where_the_scan_at_its_rate_closes():
    # jitter, memory, kickback and compression together, on the falling wall of a pulse with ISI
    pulse = trapezoid_pulse() + 0.1 * trapezoid_pulse(centre=190e-12 + UI) - 0.05 * trapezoid_pulse(centre=190e-12 - UI)
    conditions = dict(noise=1e-3, jitter=0.01, memory=0.03, kickback=0.02,
                      curve=(np.array([0, 0.1, 0.3]), np.array([0, 0.1, 0.24])))
    phases, rates = eye.bathtub(pulse, PATTERN, 205e-12, 12, offset=4e-3, resolution=1e-12, **conditions)
    checked = 0
    for phase, row in zip(phases, rates):
        for column, rate in enumerate(row):
            if 1e-250 < rate < 0.4:
                height = eye.heights_at(pulse, PATTERN, phase, rate=rate, resolution=1e-12, **conditions)[column]
                assert height == pytest.approx(8e-3, abs=1e-6)
                checked += 1
    assert checked > 10


@pytest.mark.parametrize("order", [1, -1])
def test_bathtub_width_takes_the_worst_eye(order):
    # log10 rates of -20 + 40 |x| and -20 + 80 |x| reach 1e-12 at 0.2 and 0.1
    phases = np.linspace(-0.5, 0.5, 101)
    rates = np.column_stack([10.0 ** (-20 + 40 * np.abs(phases)), 10.0 ** (-20 + 80 * np.abs(phases))]).clip(max=0.5)
    assert eye.bathtub_width(phases, rates[:, ::order]) == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("change", [{"pulse": np.full(100, np.nan)}, {"levels": [-3, -1, 1]}, {"noise": 0.0},
                                    {"offset": -1e-3}, {"offset": np.nan}, {"count": 0}, {"jitter": -0.01}])
def test_bathtub_refuses_garbled_input(change):
    arguments = dict(pulse=cursor_pulse([1.0]), levels=PATTERN, first=PHASE, count=3, offset=8e-3, noise=0.5e-3)
    arguments.update(change)
    with pytest.raises(ValueError):
        eye.bathtub(**arguments)


@pytest.mark.parametrize("phases, rates", [
    (np.arange(5.0), np.full((5, 3), np.nan)),
    (np.arange(5.0), np.full((5, 3), 1.5)),
    (np.arange(5.0), np.full((4, 3), 1e-3)),
    (np.arange(5.0)[::-1], np.full((5, 3), 1e-3)),
    (np.arange(5.0), np.full(5, 1e-3)),
])
def test_bathtub_width_refuses_a_garbled_bathtub(phases, rates):
    with pytest.raises(ValueError):
        eye.bathtub_width(phases, rates)

# decisions of one slicer
TABLE = (np.array([-63, 0, 63]), np.array([-0.21, 0.0, 0.21]))


def decide(levels, pulse=None, phase=PHASE, code=0, offset=0.0, seed=1, **options):
    options = {"noise": 0.0, "jitter": 0.0, "memory": 0.0, "kickback": 0.0, **options}
    pulse = cursor_pulse([1.0]) if pulse is None else pulse
    return eye.decisions(levels, pulse, phase, options.pop("memory"), options.pop("kickback"), TABLE, code, offset,
                         seed, **options)


def test_decisions_of_a_clean_pulse_are_the_thermometer():
    levels = prbs.prbs7_levels(300)
    # code 40 sits at 133.3 mV, between +1 (66.7 mV) and +3 (200 mV)
    assert np.array_equal(decide(levels, code=0), (levels > 0).astype(int))
    assert np.array_equal(decide(levels, code=40), (levels > 2).astype(int))
    assert np.array_equal(decide(levels, code=-40), (levels > -2).astype(int))


@pytest.mark.parametrize("offset, expected", [(5e-3, 1), (-5e-3, 0)])
def test_offset_adds_to_the_input(offset, expected):
    # +1 gives 66.7 mV, which is the threshold of code 20
    assert np.all(decide(np.ones(20), code=20, offset=offset) == expected)


def test_post_cursor_starts_from_a_silent_line():
    # a post-cursor of -0.5 takes +3 after +3 to 1.5 units, under code 40 at 2 units
    levels = np.array([3, 3, 3, -3])
    assert list(decide(levels, pulse=cursor_pulse([1.0, -0.5]), code=40)) == [1, 0, 0, 0]


def test_pre_cursor_reaches_the_symbol_after():
    # a pre-cursor of 0.5 takes +1 before +3 to 2.5 units and +1 before -3 to -0.5
    levels = np.array([1, 3, 1, -3, 1])
    decisions = decide(levels, pulse=cursor_pulse([0.5, 1.0], first_lag=-1), code=40)
    assert list(decisions) == [1, 1, 0, 0, 0]


def test_memory_keeps_the_sample_two_back():
    # with m = 0.5 the node holds 1.5, 0.5, 1.25, 0.75 and 1.125 units, all under code 39 at 1.95 units
    levels = np.array([3, 1, 1, 1, 1])
    assert list(decide(levels, code=39, memory=0.5)) == [0, 0, 0, 0, 0]
    assert list(decide(levels, code=20, memory=0.5)) == [1, 0, 1, 0, 1]


def test_kickback_adds_the_sample_two_back():
    levels = np.array([3, -3, 1, 1])
    # +1 with 0.5 of +3 two back is 2.5 units, with 0.5 of -3 it is -0.5
    assert list(decide(levels, code=40, kickback=0.5)) == [1, 0, 1, 0]


def test_noise_flips_the_share_its_sigma_gives():
    levels = np.ones(4000)
    # +1 is 66.7 mV and code 21 sits 3.33 mV above it: one sigma of 3.33 mV, half a sigma of 6.67 mV
    one = decide(levels, code=21, noise=3.3333e-3).mean()
    half = decide(levels, code=21, noise=6.6667e-3).mean()
    assert one == pytest.approx(0.1587, abs=0.02)
    assert half == pytest.approx(0.3085, abs=0.02)


def test_decisions_repeat_for_a_seed_and_change_with_it():
    levels = prbs.prbs7_levels(500)
    first = decide(levels, code=20, noise=5e-3, jitter=0.01, seed=3)
    assert np.array_equal(first, decide(levels, code=20, noise=5e-3, jitter=0.01, seed=3))
    assert not np.array_equal(first, decide(levels, code=20, noise=5e-3, jitter=0.01, seed=4))


def test_a_code_for_each_symbol():
    levels = np.array([1, 1, 1, 1])
    assert list(decide(levels, code=[0, 40, -40, 21])) == [1, 0, 1, 0]


def test_jitter_reaches_a_sloped_pulse():
    # halfway through the crossfade +3 then -3 gives 0 V, moving 9.6 mV a ps, under code 1 at 3.3 mV
    levels = np.tile([3, -3], 1000)
    halfway = 190e-12 + 31.25e-12
    still = decide(levels, pulse=trapezoid_pulse(), phase=halfway, code=1)
    jittered = decide(levels, pulse=trapezoid_pulse(), phase=halfway, code=1, jitter=0.02)
    assert still.sum() == 0
    assert 0.2 < jittered.mean() < 0.6


@pytest.mark.parametrize("change", [
    {"levels": np.array([])},
    {"levels": np.array([1, 2, 3])},
    {"pulse": np.full(100, np.nan)},
    {"code": [0, 0, 0]},
    {"code": 64},
    {"code": 2.5},
    {"noise": -1e-3},
    {"jitter": -0.01},
    {"memory": 1.0},
    {"offset": np.nan},
    {"table": (np.array([-63, 63]), np.array([-0.21]))},
    {"table": (np.array([-63, 63]), np.array([0.21, -0.21]))},
    {"table": (np.array([-63, 63]), np.array([-0.21, np.nan]))},
])
def test_decisions_refuse_garbled_input(change):
    arguments = dict(levels=np.array([1, -1, 3, -3]), pulse=cursor_pulse([1.0]), phase=PHASE, memory=0.0, kickback=0.0,
                     table=TABLE, code=0, offset=0.0, seed=1, noise=0.5e-3, jitter=0.0)
    arguments.update(change)
    with pytest.raises(ValueError):
        eye.decisions(**arguments)
