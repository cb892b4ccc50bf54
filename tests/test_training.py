import numpy as np
import pytest

from quoinrx import logic_model, training

SWEEP = [47.1, 36.7, 26.5, 16.6, 6.8, -2.7, -12.1, -21.2, -30.0, -38.7, -47.2, -55.5, -63.7, -71.6, -79.4, -87.0]


@pytest.mark.parametrize("crossing, code", [(4.5, 4), (9.5, 9)])
def test_bias_search_takes_the_last_code_above_vref(tmp_path, crossing, code):
    errors = [10.0 * (crossing - trial) for trial in range(16)]
    assert training.bias_search("tt", errors, tmp_path) == code


@pytest.mark.parametrize("errors", [[100.0 - trial for trial in range(16)], [-1.0 - trial for trial in range(16)]])
def test_bias_search_fails_at_a_code_limit(tmp_path, errors):
    with pytest.raises(training.TrainingError, match="code limit"):
        training.bias_search("tt", errors, tmp_path)


def test_parameters_load_as_a_logic_case(tmp_path):
    table = (np.arange(-63, 64, 9), np.arange(-63, 64, 9) * 3.5e-3 + 1e-3)
    curve = (np.linspace(-0.3, 0.3, 5), np.linspace(-0.28, 0.28, 5))
    channel = {"peak_code": 2, "codes": [{"phase_ps": 60.0, "eye_mv": 100.0, "first_lag": -1,
                                          "cursors_mv": [5.0, 150.0, 20.0]}] * 8}
    noise = {"slicer_noise_mv_rms_p0": 1.6, "slicer_noise_mv_rms_p41": 1.9, "slicer_noise_mv_rms_m41": 2.1}
    data = training.parameters("tt", 0.7, 100.0, 0.01, (0.02, "memory_mv_per_v"), SWEEP, 4, table, noise, channel, 2, curve, "a command")
    corner = logic_model.load("tt", training.write_parameters(tmp_path, data).parent)
    assert corner.table_thresholds[0] == pytest.approx(-219.5)
    assert data["offset_mv"] == pytest.approx(1.0)
    assert corner.slicer_noise == pytest.approx(2.1)
    assert corner.chosen_peak(20, 16) == 2
    assert corner.l1_input_at(16, 4) == pytest.approx(6.8)
    assert corner.curve(2)[1][-1] == pytest.approx(0.28)


def test_judged_returns_the_figures_of_a_passed_case(tmp_path):
    recorded = {"passed": True, "errors": [], "figures": {"ready_us": 1.9}}
    assert training.judged("train_model", {"train_model": (True, "")}, recorded, tmp_path) == {"ready_us": 1.9}


@pytest.mark.parametrize("passed, recorded", [({}, {"passed": True, "errors": [], "figures": {}}),
                                              ({"train_model": (False, "crash")}, None),
                                              ({"train_model": (False, "checks")},
                                               {"passed": False, "errors": ["ready never rose"], "figures": {}}),
                                              ({"train_model": (True, "")},
                                               {"passed": False, "errors": ["the flag is raised"], "figures": {}})])
def test_judged_refuses_a_case_that_failed_or_never_reported(tmp_path, passed, recorded):
    with pytest.raises(training.TrainingError):
        training.judged("train_model", passed, recorded, tmp_path)
