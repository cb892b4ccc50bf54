import numpy as np
import pytest

from quoinrx import lane


def table_figures(scale=3.5, compression=0.0):
    figures = {}
    for code in range(-63, 64, 8):
        value = scale * code - compression * code ** 3 / 63 ** 2
        name = f"threshold_mv_{'m' if code < 0 else 'p'}{abs(code)}"
        figures[name] = value
    figures["dac_lsb_mv"] = scale
    return figures


def test_threshold_table_reads_signed_codes():
    codes, thresholds = lane.threshold_table(table_figures())
    assert codes[0] == -63 and codes[-1] == 57
    assert thresholds[list(codes).index(-31)] == pytest.approx(-31 * 3.5e-3)


def test_threshold_table_rejects_falling_or_short_tables():
    figures = table_figures()
    figures["threshold_mv_p9"] = -50.0
    with pytest.raises(ValueError):
        lane.threshold_table(figures)
    with pytest.raises(ValueError):
        lane.threshold_table({"threshold_mv_p0": 0.0, "threshold_mv_p8": 28.0})


@pytest.mark.parametrize("wanted, code", [(0.0875, 25), (-0.0875, -25), (0.0, 0), (0.3, 57)])
def test_code_for_nearest_threshold(wanted, code):
    codes, thresholds = lane.threshold_table(table_figures())
    assert lane.code_for(wanted, codes, thresholds) == code


def test_code_for_follows_compression():
    codes, thresholds = lane.threshold_table(table_figures(compression=1.0))
    linear = lane.code_for(0.15, *lane.threshold_table(table_figures()))
    assert lane.code_for(0.15, codes, thresholds) > linear


def test_code_bits_magnitude_then_sign():
    assert lane.code_bits(5) == [0, 0, 0, 1, 0, 1, 1]
    assert lane.code_bits(-5) == [0, 0, 0, 1, 0, 1, 0]
    assert lane.code_bits(-63) == [1, 1, 1, 1, 1, 1, 0]


def test_sampling_instants_of_falling_edges():
    time = np.arange(0, 500e-12, 0.5e-12)
    falls = [100e-12, 225e-12, 350e-12]
    track = np.full(time.size, 0.7)
    for fall in falls:
        track[(time > fall) & (time < fall + 62.5e-12)] = 0.0
    track = np.convolve(track, np.ones(10) / 10, mode="same")
    instants = lane.sampling_instants(time, track)
    assert instants == pytest.approx(np.array(falls) + 0.5e-12, abs=1e-12)
