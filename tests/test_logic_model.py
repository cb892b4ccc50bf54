import json

import numpy as np
import pytest

from quoinrx import eye, logic_model, prbs, words
from quoinrx.logic_model import PATTERN


def corner_data(cursors=(0.0, 10.0, 0.0), first_lag=-1, kickback=0.0, memory=0.0, noise=1e-6, lsb=2.0):
    codes = list(range(-63, 64, 9)) + [63]
    codes = sorted(set(codes))
    curve = {"linear_mv": [0.0, 100.0, 1000.0], "output_mv": [0.0, 100.0, 1000.0]}
    entry = {"peak_code": 0, "codes": [{"phase_ps": 0.0, "eye_mv": 1.0, "first_lag": first_lag,
                                        "cursors_mv": list(cursors)}]}
    return {"generated": "test", "corner": "tt", "kickback": kickback, "memory": memory, "bias_code": 4,
            "l1_input_mv": {"16": [40.0 - 10.0 * code for code in range(16)]},
            "table_codes": codes, "table_thresholds_mv": [lsb * code for code in codes], "offset_mv": 0.0,
            "slicer_noise_mv_rms": {"slicer_noise_mv_rms_p0": noise, "slicer_noise_mv_rms_p41": noise / 2},
            "channels": {"20mm_16gbd": entry}, "compression": {"0": curve}}


def test_threshold_and_code_are_inverse():
    corner = logic_model.Corner(corner_data(lsb=3.5))
    assert corner.threshold(10) == pytest.approx(35.0)
    assert corner.threshold(-4.5) == pytest.approx(-15.75)
    assert corner.code_at(-70.0) == pytest.approx(-20.0)


@pytest.mark.parametrize("change", ["missing", "falling", "short", "cm_rising", "noise"])
def test_corner_refuses_garbled_parameters(change):
    data = corner_data()
    if change == "missing":
        del data["memory"]
    elif change == "falling":
        data["table_thresholds_mv"][3] = data["table_thresholds_mv"][2] - 1
    elif change == "short":
        data["table_codes"] = data["table_codes"][1:]
        data["table_thresholds_mv"] = data["table_thresholds_mv"][1:]
    elif change == "cm_rising":
        data["l1_input_mv"]["16"][5] = 100.0
    else:
        data["slicer_noise_mv_rms"] = {"slicer_noise_mv_rms_p0": float("nan")}
    with pytest.raises(logic_model.ModelError):
        logic_model.Corner(data)


def test_load_refuses_a_garbled_file(tmp_path):
    (tmp_path / "logic_model_tt.json").write_text("{not json")
    with pytest.raises(logic_model.ModelError):
        logic_model.load("tt", tmp_path)
    (tmp_path / "logic_model_ss.json").write_text(json.dumps(corner_data()))
    assert logic_model.load("ss", tmp_path).name == "tt"


def test_samples_sum_the_cursors_with_a_pre_cursor():
    corner = logic_model.Corner(corner_data(cursors=(2.0, 10.0, -3.0)))
    samples = corner.samples(20, 16, 0)
    expected = 10.0 * PATTERN + 2.0 * np.roll(PATTERN, -1) - 3.0 * np.roll(PATTERN, 1)
    assert samples == pytest.approx(expected, abs=1e-9)


def test_samples_carry_the_kickback_and_the_memory_two_symbols_back():
    kicked = logic_model.Corner(corner_data(kickback=0.1)).samples(20, 16, 0)
    assert kicked == pytest.approx(10.0 * PATTERN + 1.0 * np.roll(PATTERN, 2), abs=1e-9)
    held = logic_model.Corner(corner_data(memory=0.05)).samples(20, 16, 0)
    assert held == pytest.approx(9.5 * PATTERN + 0.05 * np.roll(held, 2), abs=1e-9)
    assert held - 10.0 * PATTERN == pytest.approx(0.05 * (np.roll(10.0 * PATTERN, 2) - 10.0 * PATTERN), abs=0.2)


def test_plus_three_median_is_that_of_the_plus_three_cloud():
    corner = logic_model.Corner(corner_data(cursors=(0.0, 10.0, 1.0)))
    clouds = 30.0 + np.roll(PATTERN, 1)[PATTERN == 3]
    assert corner.plus_three_median(20, 16, 0) == pytest.approx(np.median(clouds))


def test_pack_halves_gives_the_symbols_in_order_through_rx_word():
    levels = PATTERN[:16]
    msb, lsb = (np.array([prbs.GRAY_BITS[level][bit] for level in levels]) for bit in (0, 1))
    error = (levels == 3).astype(int)
    early_a, early_b, late_a, late_b = logic_model.pack_halves(msb, lsb, error)

    # rx_word's mapping, the first group into the lower half of the word
    word, error_bits = 0, 0
    for group, (half_a, half_b) in enumerate(((early_a, early_b), (late_a, late_b))):
        for slot in range(4):
            word |= ((half_a >> (3 * slot + 1)) & 3) << (16 * group + 4 * slot)
            word |= ((half_b >> (3 * slot + 1)) & 3) << (16 * group + 4 * slot + 2)
            error_bits |= ((half_a >> (3 * slot)) & 1) << (8 * group + 2 * slot)
            error_bits |= ((half_b >> (3 * slot)) & 1) << (8 * group + 2 * slot + 1)
    codes, errors = words.symbols([(0.0, word, error_bits)])
    assert [prbs.GRAY_LEVEL[(code >> 1, code & 1)] for code in codes] == list(levels)
    assert errors == list(error)


def test_pack_halves_refuses_a_short_word():
    with pytest.raises(logic_model.ModelError):
        logic_model.pack_halves([1] * 15, [0] * 15, [0] * 15)


def ideal_codes(corner):
    return {(half, slicer): code for half in logic_model.HALVES
            for slicer, code in zip(logic_model.SLICERS, (-10, 0, 10, 12))}


def test_receiver_decides_the_levels_sent():
    corner = logic_model.Corner(corner_data())
    receiver = logic_model.Receiver(corner, 20, 1, offsets={key: 0.0 for key in ideal_codes(corner)})
    msb, lsb, error = receiver.decide(5, ideal_codes(corner), 0, 16, trim=False)
    sent = PATTERN[5:21]
    assert [prbs.GRAY_LEVEL[(int(m), int(l))] for m, l in zip(msb, lsb)] == list(sent)
    assert list(error) == list((sent == 3).astype(int))


def test_receiver_offset_adds_to_the_threshold():
    corner = logic_model.Corner(corner_data())
    codes = ideal_codes(corner)
    offsets = {key: 0.0 for key in codes}
    offsets[("a", "error")] = -16.0
    offsets[("b", "error")] = 12.0
    _, _, error = logic_model.Receiver(corner, 20, 1, offsets=offsets).decide(0, codes, 0, 16, trim=False)
    sent = PATTERN[:16]
    assert list(error[0::2]) == list((sent[0::2] >= 1).astype(int))
    assert list(error[1::2]) == [0] * 8


def test_receiver_in_trim_sees_only_its_offset():
    corner = logic_model.Corner(corner_data())
    codes = {key: 0 for key in ideal_codes(corner)}
    offsets = {key: (-5.0 if key[0] == "a" else 5.0) for key in codes}
    msb, lsb, error = logic_model.Receiver(corner, 20, 1, offsets=offsets).decide(0, codes, 0, 16, trim=True)
    assert list(msb) == [1, 0] * 8
    assert list(error) == [1, 0] * 8


def test_receiver_l1_chop_swaps_the_input_not_the_offset():
    corner = logic_model.Corner(corner_data())
    receiver = logic_model.Receiver(corner, 20, 1, l1_offset=25.0)
    assert receiver.l1(16, 3, chop=0) == 1
    assert receiver.l1(16, 3, chop=1) == 1
    assert receiver.l1(16, 8, chop=0) == 0
    assert receiver.l1(16, 8, chop=1) == 1
    receiver = logic_model.Receiver(corner, 20, 1, l1_offset=-25.0)
    assert receiver.l1(16, 3, chop=1) == 0
    assert receiver.l1(16, 2, chop=0) == 0
    assert receiver.l1(16, 1, chop=0) == 1


def test_receiver_l1_without_noise_reads_only_the_sweep():
    corner = logic_model.Corner(corner_data(noise=20.0))
    quiet = logic_model.Receiver(corner, 20, 1, l1_offset=0.0, l1_noise=False)
    assert {quiet.l1(16, 3, chop=0) for _ in range(200)} == {1}
    assert {quiet.l1(16, 5, chop=0) for _ in range(200)} == {0}
    assert {quiet.l1(16, 3, chop=1) for _ in range(200)} == {0}
    noisy = logic_model.Receiver(corner, 20, 1, l1_offset=0.0)
    assert {noisy.l1(16, 3, chop=0) for _ in range(200)} == {0, 1}


def test_receiver_is_the_same_for_a_fixed_seed():
    corner = logic_model.Corner(corner_data(noise=5.0))
    runs = [logic_model.Receiver(corner, 20, seed).decide(0, ideal_codes(corner), 0, 16, trim=True) for seed in (3, 3, 4)]
    assert all(np.array_equal(a, b) for a, b in zip(runs[0], runs[1]))
    assert not all(np.array_equal(a, b) for a, b in zip(runs[0], runs[2]))


def test_ideal_codes_follow_the_table_and_the_offset_sign():
    corner = logic_model.Corner(corner_data(lsb=3.5))
    assert logic_model.ideal_trim(corner, 7.0) == pytest.approx(-2.0)
    assert logic_model.ideal_trim(corner, -7.0) == pytest.approx(2.0)
    assert logic_model.ideal_code(corner, 70.0, -7.0) == pytest.approx(22.0)


def dither(values, interval=10, start=3, lead=(30, 31, 33), final=None, delay=2, tail=4):
    """A level history: a lead-in, then one update every interval cycles, then the final average
    delay cycles after the last update."""
    history = [32] * start
    for value in list(lead) + list(values):
        history += [value] * interval
    history = history[:len(history) - interval + delay]
    if final is not None:
        history += [final] * tail
    return history


def test_level_mean_of_the_last_updates_with_repeats():
    values = [40, 41] * 20 + [41, 41, 42, 42] * 6
    history = dither(values, final=41)
    assert logic_model.level_mean(history) == pytest.approx(np.mean(values[-64:]))
    assert logic_model.level_mean(history, count=8) == pytest.approx(41.5)


def test_level_mean_leaves_out_the_final_average_and_the_lead():
    values = [50] * 32 + [52] * 32
    assert logic_model.level_mean(dither(values, final=45)) == pytest.approx(51.0)
    assert logic_model.level_mean(dither(values[::-1], final=45)) == pytest.approx(51.0)
    assert logic_model.level_mean(dither(values, final=45, delay=10, tail=3)) == pytest.approx((31 * 50 + 32 * 52 + 45) / 64)


@pytest.mark.parametrize("history", [dither([40, 41] * 10, final=40), [32] * 100, [32, float("nan")] * 80,
                                     [[32, 33]] * 100, [32, 33] * 400])
def test_level_mean_refuses_a_short_or_garbled_history(history):
    with pytest.raises(logic_model.ModelError):
        logic_model.level_mean(history)


def test_level_mean_refuses_changes_off_the_grid():
    history = dither([40, 41] * 40, final=40)
    shifted = list(history)
    shifted[206:210] = [55] * 4
    with pytest.raises(logic_model.ModelError, match="grid"):
        logic_model.level_mean(shifted)


def test_level_mean_refuses_updates_inside_the_loop():
    with pytest.raises(logic_model.ModelError, match="every 2 cycles"):
        logic_model.level_mean(dither([40, 41] * 40, interval=2, final=40))


def test_signed_code_from_sign_and_magnitude():
    assert logic_model.signed_code(1, 63) == 63
    assert logic_model.signed_code(0, 5) == -5
    with pytest.raises(logic_model.ModelError):
        logic_model.signed_code(1, 64)


def test_receiver_agrees_with_the_eye_decisions(monkeypatch):
    monkeypatch.setattr(logic_model, "INPUT_NOISE_MV", 0.0)
    data = corner_data(cursors=(3.0, 40.0, 8.0, -2.0), kickback=0.02, memory=0.03)
    corner = logic_model.Corner(data)
    codes = {key: code + 2 for key, code in ideal_codes(corner).items()}
    offsets = {key: 0.0 for key in codes}
    offsets[("a", "error")] = offsets[("b", "error")] = 6.0
    receiver = logic_model.Receiver(corner, 20, 1, offsets=offsets)
    periods = 4
    mine = np.concatenate([receiver.decide(16 * k, codes, 0, 16, trim=False)[2]
                           for k in range(periods * PATTERN.size // 16)])

    unit = logic_model.UNIT_INTERVALS[16]
    pulse = np.array(data["channels"]["20mm_16gbd"]["codes"][0]["cursors_mv"])
    pulse = pulse * 1e-3 / (prbs.SWING / 6.0)
    table = (np.array(data["table_codes"]), np.array(data["table_thresholds_mv"]) * 1e-3)
    levels = np.tile(PATTERN, periods)[:mine.size]
    theirs = eye.decisions(levels, pulse, unit, 0.03, 0.02, table, codes[("a", "error")], -6e-3, 1, noise=0.0,
                           jitter=0.0, step=unit, unit_interval=unit)
    settled = slice(2 * PATTERN.size, mine.size)
    assert np.array_equal(mine[settled], theirs[settled])
    assert 0 < mine[settled].mean() < 0.5
