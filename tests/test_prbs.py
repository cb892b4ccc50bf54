import numpy as np
import pytest

from quoinrx import prbs


def test_first_bits_from_all_ones():
    # b[n] = b[n-6] xor b[n-7], starting from seven ones
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert list(prbs.prbs7_bits(21, seed=0x7F)) == expected


def test_other_seed_follows_recurrence():
    seed = 0b1010011
    history = [int(bit) for bit in f"{seed:07b}"]
    for _ in range(30):
        history.append(history[-6] ^ history[-7])
    assert list(prbs.prbs7_bits(30, seed)) == history[7:]


def test_period_is_127():
    bits = prbs.prbs7_bits(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))
    assert bits[:127].sum() == 64
    levels = prbs.prbs7_levels(2 * prbs.PERIOD_SYMBOLS)
    assert np.array_equal(levels[:127], levels[127:])
    assert all(not np.array_equal(levels[:127], np.roll(levels[:127], shift)) for shift in range(1, 127))


def test_gray_mapping_both_ways():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    assert list(prbs.bits_to_levels(bits)) == [-3, -1, 1, 3]
    assert list(prbs.levels_to_bits([-3, -1, 1, 3])) == bits
    assert list(prbs.bits_to_levels([1, 0, 0, 1])) == [3, -1]


def test_first_bit_is_msb():
    assert list(prbs.prbs7_levels(4, seed=0x7F)) == [-3, -3, -3, 3]


def test_thermometer_decode_and_inverse():
    levels = np.array([-3, -1, 1, 3])
    t_low, t_mid, t_high = prbs.thermometer(levels)
    assert list(t_low) == [0, 1, 1, 1] and list(t_mid) == [0, 0, 1, 1] and list(t_high) == [0, 0, 0, 1]
    msb, lsb = prbs.decode_thermometer(t_low, t_mid, t_high)
    assert list(np.column_stack([msb, lsb]).reshape(-1)) == list(prbs.levels_to_bits(levels))
    again = prbs.encode_thermometer(msb, lsb)
    assert all(np.array_equal(a, b) for a, b in zip(again, (t_low, t_mid, t_high)))


def test_waveform_levels_at_mid_symbol():
    levels = np.array([-3, 3, 3, -1, 1, -3])
    delay = 200e-12
    time, plus, minus = prbs.transmitter_waveform(levels, delay)
    centres = delay + (np.arange(levels.size) + 0.5) * prbs.UNIT_INTERVAL
    differential = np.interp(centres, time, plus - minus)
    # open-circuit source swings 0.8 V peak to peak, twice the 0.4 Vppd at a matched load
    assert np.allclose(differential, levels * 0.4 / 3, atol=1e-9)
    assert np.allclose(np.interp(centres, time, plus + minus) / 2, 0.45)
    assert np.interp(delay / 2, time, plus - minus) == 0


def test_waveform_edges_are_15_ps_ramps_on_the_boundary():
    delay = 100e-12
    time, plus, minus = prbs.transmitter_waveform([-3, 3], delay)
    boundary = delay + prbs.UNIT_INTERVAL
    differential = lambda t: np.interp(t, time, plus - minus)
    assert differential(boundary) == pytest.approx(0, abs=1e-12)
    assert differential(boundary - 7.5e-12) == pytest.approx(-0.4)
    assert differential(boundary + 7.5e-12) == pytest.approx(0.4)
    assert differential(boundary + 3.75e-12) == pytest.approx(0.2)


def test_source_text(tmp_path):
    path = tmp_path / "transmitter.inc"
    text = prbs.write_transmitter(path, [3, -3], 50e-12)
    assert path.read_text() == text
    assert text.startswith("Vtx_p tx_source_p 0 PWL(")
    assert "Vtx_n tx_source_n 0 PWL(" in text


@pytest.mark.parametrize("call", [
    lambda: prbs.prbs7_bits(10, seed=0),
    lambda: prbs.prbs7_bits(10, seed=128),
    lambda: prbs.bits_to_levels([0, 1, 1]),
    lambda: prbs.bits_to_levels([0, 2]),
    lambda: prbs.bits_to_levels([]),
    lambda: prbs.levels_to_bits([-3, 2]),
    lambda: prbs.decode_thermometer([0, 1], [0], [0, 1]),
    lambda: prbs.transmitter_waveform([0, 3], 100e-12),
    lambda: prbs.transmitter_waveform([3, 1], 0.0),
])
def test_wrong_input_raises(call):
    with pytest.raises(ValueError):
        call()
