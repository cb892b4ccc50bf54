import numpy as np
import pytest

from quoinrx import logic_cases, model, prbs


def test_search_follows_the_calibration_bench():
    errors = [40.0 - 9.5 * code for code in range(16)]
    assert logic_cases.search(errors) == 4
    assert logic_cases.search([-1.0] * 16) == 0
    assert logic_cases.search([1.0] * 16) == 15
    errors = [60.0 - 9.5 * code for code in range(16)]
    assert logic_cases.search(errors) == 6


def test_pulse_cursors_at_the_model_phase_keep_the_pre_cursor():
    step = model.STEP
    time = np.arange(4000) * step
    unit = prbs.UNIT_INTERVAL
    peak = 300e-12
    pulse = np.interp(time, [peak - unit, peak, peak + unit], [0.0, 1.0, 0.0])
    pulse += 0.2 * np.interp(time, [peak - 2 * unit, peak - unit, peak], [0.0, 1.0, 0.0])
    pattern = prbs.prbs7_levels(prbs.PERIOD_SYMBOLS)
    entry = logic_cases.pulse_cursors(pulse, pattern, 0.0, unit)
    assert entry["phase_ps"] == pytest.approx(300.0, abs=1.0)
    lags = entry["first_lag"] + np.arange(len(entry["cursors_mv"]))
    cursors = dict(zip(lags, entry["cursors_mv"]))
    assert entry["first_lag"] == -1
    assert cursors[0] == pytest.approx(1e3 * prbs.SWING / 6, rel=0.02)
    assert cursors[-1] == pytest.approx(0.2e3 * prbs.SWING / 6, rel=0.05)
    assert 1 not in cursors or abs(cursors[1]) < 1.0


def test_longer_channel_loses_more():
    heights = [float(np.max(logic_cases.received_pulse(None, 100.0, length, prbs.UNIT_INTERVAL)[1]))
               for length in logic_cases.LENGTHS_MM]
    assert heights[0] > heights[1] > heights[2] > 0
    assert heights[1] / heights[0] == pytest.approx(0.57, abs=0.05)
