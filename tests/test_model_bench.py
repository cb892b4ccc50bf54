import json

import numpy as np
import pytest

from quoinrx import blocks, model, model_bench, spice, training


def noise_figures(p0=1.93, p41=2.29, m41=2.21):
    return {"sample_hold_noise_mv_rms": 1.1, "summer_noise_mv_rms_p0": 1.6, "slicer_noise_mv_rms_p0": p0,
            "slicer_noise_mv_rms_p41": p41, "slicer_noise_mv_rms_m41": m41, "dac_noise_mv_rms_p41": 1.24}


@pytest.mark.parametrize("values, worst", [((1.93, 2.29, 2.21), 2.29), ((1.93, 2.21, 2.29), 2.29),
                                           ((2.5, 2.29, 2.21), 2.5)])
def test_worst_slicer_noise_is_the_largest_point(values, worst):
    assert blocks.worst_slicer_noise(noise_figures(*values)) == pytest.approx(worst * 1e-3)


@pytest.mark.parametrize("change", [lambda figures: figures.pop("slicer_noise_mv_rms_m41"),
                                    lambda figures: figures.clear(),
                                    lambda figures: figures.update(slicer_noise_mv_rms_p0=float("nan")),
                                    lambda figures: figures.update(slicer_noise_mv_rms_p41=0.0),
                                    lambda figures: figures.update(slicer_noise_mv_rms_p41="2.2.9")])
def test_worst_slicer_noise_refuses_a_missing_or_garbled_point(change):
    figures = noise_figures()
    change(figures)
    with pytest.raises(ValueError):
        blocks.worst_slicer_noise(figures)


def test_specified_offset_is_the_slicer_row():
    assert model_bench.specified_offset() == pytest.approx(8e-3)


@pytest.mark.parametrize("text", ["", '[[spec]]\nname = "offset_trimmed"\nmax = 8\nunit = "V"\n',
                                  '[[spec]]\nname = "offset_trimmed"\nunit = "mV"\n'])
def test_specified_offset_refuses_a_missing_row(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError):
        model_bench.specified_offset(limits)


class Bench:
    def __init__(self, figures):
        self.figures = figures

    def bench(self, name):
        return None, self.figures


def test_hold_figures_read_kickback_and_memory_in_that_order():
    kick, memory, source = blocks.hold_figures(Bench({"kickback_ctle_mv_per_v": 15.0, "memory_mv_per_v": 30.0,
                                                           "settle_memory_mv": 12.0}))
    assert (kick, memory, source) == (pytest.approx(0.015), pytest.approx(0.030), "memory_mv_per_v")


@pytest.mark.parametrize("figures", [{"kickback_ctle_mv_per_v": 15.0}, {"memory_mv_per_v": 30.0},
                                     {"kickback_ctle_mv_per_v": 15.0, "memory_mv_per_v": float("nan")},
                                     {"kickback_ctle_mv_per_v": 15.0, "settle_memory_mv": "1.2.0"},
                                     {"kickback_ctle_mv_per_v": 15.2, "settle_memory_mv": 12.0}])
def test_hold_figures_refuse_a_missing_or_garbled_figure(figures):
    with pytest.raises((spice.SimulationError, ValueError)):
        blocks.hold_figures(Bench(figures))


def test_setting_by_hand_has_a_folder_of_its_own(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    setting = model_bench.setting_for("ss")
    assert setting.folder == spice.ROOT / "build" / "model" / "ss"
    assert "7nm_SS.pm" in setting.header


def test_setting_from_signoff(monkeypatch, tmp_path):
    (tmp_path / "header.sp").write_text(".param vdd=0.665\n")
    (tmp_path / "netlist.sp").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.sp"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    setting = model_bench.setting_for("tt")
    assert (setting.corner, setting.folder, setting.netlist) == ("ss", tmp_path / "run", "* cells\n")


SWEEP = [47.1, 36.7, 26.5, 16.6, 6.8, -2.7, -12.1, -21.2, -30.0, -38.7, -47.2, -55.5, -63.7, -71.6, -79.4, -87.0]
TABLE = (np.array([-63, 0, 63]), np.array([-0.22, 0.0005, 0.22]))


TRAINED = {"ready_us": 1.93, "peak_code": 4, "bias_code": 4, "level": 54,
           **{f"code_{half}_{slicer}": code for half in "ab"
              for slicer, code in zip(("low", "mid", "high", "error"), (-37, -1, 36, 53))}}


def folder_setting(corner, folder):
    return blocks.Setting(corner, ".param vdd=0.665\n", "", folder)


def flat_benches(monkeypatch, tmp_path, gains=(1.0, 1.1, 1.2, 1.3, 1.6, 1.5, 1.4, 1.0), fail=None, icarus=False):
    """The model bench's block benches replaced by flat CTLE gains and fixed figures, and without icarus
    its bias search and training by their answers on those figures."""
    frequency = np.logspace(6, 11, 200)
    transfers = [(frequency, gain * np.ones(200, dtype=complex)) for gain in gains]

    def failing(*arguments):
        raise spice.SimulationError("the bench failed")

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(blocks, "ctle_transfers", lambda setting: transfers)
    monkeypatch.setattr(blocks, "termination", lambda setting: 100.0)
    monkeypatch.setattr(blocks, "compression", lambda setting, peak: (np.linspace(-1, 1, 9), np.linspace(-1, 1, 9)))
    monkeypatch.setattr(blocks, "hold_figures", lambda setting: (0.0, 0.0, "memory_mv_per_v"))
    monkeypatch.setattr(blocks, "slicer_noise", lambda setting, bias: noise_figures())
    monkeypatch.setattr(blocks, "replica_sweep", lambda setting, rate: SWEEP)
    monkeypatch.setattr(blocks, "table_at", lambda setting, bias, rate: TABLE)
    monkeypatch.setattr(blocks, "clock_delay", lambda setting: 30e-12)
    monkeypatch.setattr(model_bench, "setting_for", lambda corner, rate: folder_setting(corner, tmp_path))
    if not icarus:
        monkeypatch.setattr(training, "bias_search", lambda corner, errors, folder, rate: 4)
        monkeypatch.setattr(training, "train", lambda path, folder: dict(TRAINED))
    if fail:
        monkeypatch.setattr(*fail, failing)


def test_bench_prints_its_figures(monkeypatch, capsys, tmp_path):
    flat_benches(monkeypatch, tmp_path, icarus=True)
    monkeypatch.setattr("sys.argv", ["model_bench", "--corner", "ss"])
    model_bench.main()
    output = capsys.readouterr().out
    figures = spice.figures(output)
    assert figures["peak_code"] == 4
    assert figures["residual_offset_mv"] == 8.0
    assert figures["slicer_noise_mv_rms"] == pytest.approx(2.29)
    assert figures["eye_height_mv"] == pytest.approx(min(figures[f"eye_height_{name}_mv"]
                                                         for name in ("lower", "middle", "upper")))
    # the bench noise of 2.34 mV rms in all takes up to 2 Q (2.34 - 0.5) = 25.9 mV more than the input noise
    # alone, less where the jitter's spread already widens the clouds
    assert 20.7 < figures["eye_height_mv"] - figures["eye_height_bench_noise_mv"] < 26.0
    assert 0 < figures["eye_width_bench_noise_ui"] < figures["eye_width_ui"] < 1
    assert "specification's slicer row of 8 mV" in output

    # trained on the sweep's last code above vref, thresholds at 43/64 of the level around a 0.5 mV offset
    assert figures["bias_code"] == 4
    assert 1.0 < figures["ready_us"] < 5.0
    level = figures["level_code"]
    assert 40 < level < 63
    for half in "ab":
        assert abs(figures[f"code_{half}_mid"]) <= 1
        assert abs(figures[f"code_{half}_high"] - 43 / 64 * level) <= 1.5
        assert abs(figures[f"code_{half}_low"] + 43 / 64 * level) <= 1.5
        assert abs(figures[f"code_{half}_error"] - level) <= 2


@pytest.mark.parametrize("fail", [(blocks, "ctle_transfers"), (blocks, "termination"), (blocks, "compression"),
                                  (blocks, "clock_delay"), (blocks, "hold_figures"), (blocks, "slicer_noise"),
                                  (blocks, "replica_sweep"), (blocks, "table_at"),
                                  (training, "bias_search"), (training, "train")])
def test_bench_exits_non_zero_when_a_bench_fails(monkeypatch, capsys, tmp_path, fail):
    flat_benches(monkeypatch, tmp_path, fail=fail)
    monkeypatch.setattr("sys.argv", ["model_bench", "--corner", "ss"])
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code == 1
    assert "eye_height_mv" not in capsys.readouterr().out


def test_bench_exits_non_zero_when_the_training_ends_at_another_bias_code(monkeypatch, capsys, tmp_path):
    flat_benches(monkeypatch, tmp_path)
    monkeypatch.setattr(training, "train", lambda path, folder: {"bias_code": 5, "peak_code": 4, "level": 50,
                                                                  "ready_us": 1.9})
    monkeypatch.setattr("sys.argv", ["model_bench", "--corner", "ss"])
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code == 1
    assert "ready_us" not in capsys.readouterr().out


def test_bench_at_8_gbd_runs_every_rated_bench_at_that_rate(monkeypatch, capsys, tmp_path):
    flat_benches(monkeypatch, tmp_path, icarus=True)
    rates = {}
    monkeypatch.setattr(blocks, "replica_sweep", lambda setting, rate: rates.setdefault("sweep", rate) and SWEEP)
    monkeypatch.setattr(blocks, "table_at", lambda setting, bias, rate: rates.setdefault("table", rate) and TABLE)
    folders = []
    monkeypatch.setattr(model_bench, "setting_for",
                        lambda corner, rate: folders.append(rate) or folder_setting(corner, tmp_path))
    monkeypatch.setattr("sys.argv", ["model_bench", "--corner", "tt", "--rate", "8"])
    model_bench.main()
    output = capsys.readouterr().out
    figures = spice.figures(output)
    assert rates == {"sweep": 8, "table": 8} and folders == [8]
    assert figures["bias_code"] == 4
    assert 1.0 < figures["ready_us"] < 10.0
    assert "20 mm channel at 8 GBd" in output
    data = json.loads((tmp_path / "training" / "logic_model_tt.json").read_text())
    assert data["rate"] == 8 and list(data["l1_input_mv"]) == ["8"] and list(data["channels"]) == ["20mm_8gbd"]
    assert "--rate 8" in data["generated"]

    # the eye is at 125 ps a symbol, so its sampling phase lies near the 8 GBd pulse's peak
    frequency = np.logspace(6, 11, 200)
    _, pulse = model.pulse_response((frequency, 1.6 * np.ones(200, dtype=complex)), termination=100.0,
                                    unit_interval=125e-12)
    assert abs(figures["sampling_phase_ps"] - np.argmax(pulse) * model.STEP * 1e12) < 62.5


@pytest.mark.parametrize("argument", [["--rate", "4"], ["--rate", "sixteen"], ["--corner", "nokit"]])
def test_bench_refuses_a_wrong_rate_or_corner(monkeypatch, capsys, tmp_path, argument):
    flat_benches(monkeypatch, tmp_path)
    monkeypatch.setattr("sys.argv", ["model_bench", *argument])
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code == 2
    assert "eye_height_mv" not in capsys.readouterr().out


def test_walk_refuses_a_rate_it_has_no_benches_for(tmp_path):
    with pytest.raises(ValueError, match="not 4"):
        model_bench.walk(folder_setting("tt", tmp_path), 4)


def test_rate_folder_keeps_16_gbd_where_it_was():
    assert model_bench.rate_folder(spice.ROOT / "build" / "model" / "tt", 16) == spice.ROOT / "build" / "model" / "tt"
    assert model_bench.rate_folder(spice.ROOT / "build" / "model" / "tt", 8) == spice.ROOT / "build" / "model" / "tt_8gbd"
