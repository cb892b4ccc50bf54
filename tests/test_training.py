import json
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


def case_at(rate, l1_rates=None, channel_rate=None):
    """The tt logic case cut to what the model bench's walk writes at one rate."""
    data = json.loads((logic_model.CASES / "logic_model_tt.json").read_text())
    channel = f"20mm_{channel_rate or rate}gbd"
    data.update(rate=rate, l1_input_mv={str(key): data["l1_input_mv"][str(key)] for key in (l1_rates or [rate])},
                channels={channel: data["channels"][channel]})
    return data


def test_bias_search_at_8_gbd_reads_its_own_sweep(tmp_path):
    errors = [10.0 * (6.5 - trial) for trial in range(16)]
    assert training.bias_search("tt", errors, tmp_path, 8) == 6
    written = json.loads((tmp_path / "replica_sweep.json").read_text())
    assert written["rate"] == 8 and list(written["l1_input_mv"]) == ["8"]


def test_training_at_8_gbd_writes_the_rate_and_trains_on_its_own_figures(tmp_path):
    data = case_at(8)
    figures = training.train(training.write_parameters(tmp_path, data), tmp_path)
    # the last code whose l1 input lies above vref in the 8 GBd sweep, which at 16 GBd is code 4
    sweep = np.array(data["l1_input_mv"]["8"])
    assert figures["bias_code"] == int(np.flatnonzero(sweep > 0)[-1]) == 6
    assert figures["peak_code"] == data["channels"]["20mm_8gbd"]["peak_code"]
    assert figures["symbol_errors"] == 0 and figures["symbols_checked"] > 0
    for half in "ab":
        assert abs(figures[f"code_{half}_error"] - figures["level"]) <= 2
        assert figures[f"code_{half}_low"] < figures[f"code_{half}_mid"] < figures[f"code_{half}_high"]


def test_training_fails_where_l1_is_read_at_a_rate_with_no_sweep(tmp_path):
    # the parameters say 16 GBd but hold the 8 GBd sweep alone, so cal_integrator reads an l1 the model lacks
    data = case_at(16, l1_rates=[8])
    with pytest.raises(training.TrainingError, match="cal_integrator read L1 at 16 GBd"):
        training.train(training.write_parameters(tmp_path, data), tmp_path)


@pytest.mark.parametrize("change", [lambda data: data.pop("rate"), lambda data: data.update(rate=4)])
def test_training_fails_on_parameters_without_a_known_rate(tmp_path, change):
    data = case_at(8)
    change(data)
    with pytest.raises(training.TrainingError):
        training.train(training.write_parameters(tmp_path, data), tmp_path)


def test_parameters_at_8_gbd_load_as_a_logic_case(tmp_path):
    table = (np.arange(-63, 64, 9), np.arange(-63, 64, 9) * 3.5e-3)
    channel = {"peak_code": 1, "codes": [{"phase_ps": 120.0, "eye_mv": 150.0, "first_lag": -1,
                                          "cursors_mv": [3.0, 160.0, 10.0]}] * 8}
    noise = {"slicer_noise_mv_rms_p0": 1.6, "slicer_noise_mv_rms_p41": 1.9, "slicer_noise_mv_rms_m41": 2.1}
    curve = (np.linspace(-0.3, 0.3, 5), np.linspace(-0.28, 0.28, 5))
    data = training.parameters("tt", 0.7, 100.0, 0.01, (0.02, "memory_mv_per_v"), SWEEP, 5, table, noise, channel, 1,
                               curve, "a command", 8)
    corner = logic_model.load("tt", training.write_parameters(tmp_path, data).parent)
    assert data["rate"] == 8 and "8 GBd" in data["table_note"] and "8 GBd" in data["bias_note"]
    assert corner.chosen_peak(20, 8) == 1 and corner.l1_input_at(8, 5) == pytest.approx(-2.7)
    with pytest.raises(logic_model.ModelError):
        corner.chosen_peak(20, 16)
    with pytest.raises(KeyError):
        corner.l1_input_at(16, 5)


@pytest.mark.parametrize("rate", [4, 32, None])
def test_training_refuses_a_rate_it_has_no_model_for(tmp_path, rate):
    with pytest.raises(training.TrainingError, match="16 or 8 GBd"):
        training.bias_search("tt", SWEEP, tmp_path, rate)
    with pytest.raises(training.TrainingError, match="16 or 8 GBd"):
        training.channel_entry([], 100.0, 0.0, 1, rate)
    assert not (tmp_path / "replica_sweep.json").exists()
