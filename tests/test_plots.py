from types import SimpleNamespace

import numpy as np
import pytest

from quoinrx import model, model_bench, plots, prbs

UI = prbs.UNIT_INTERVAL
CURVE = (np.array([0.0, 0.1, 0.3]), np.array([0.0, 0.1, 0.3]))
# the trapezoid's eye at 0.5 mV and 8 mV of offset without jitter, from the eye module's own test
WIDTH = 0.8 - 2 * (2 * 7.034483825 * 0.5e-3 + 16e-3) / 12.8e9 / UI


def trapezoid_pulse(amplitude=0.6, centre=190e-12, ramp=25e-12):
    time = np.arange(int(model.DURATION / model.STEP)) * model.STEP
    return amplitude * np.clip(((UI - ramp) / 2 + ramp - np.abs(time - centre)) / ramp, 0, 1)


def write_record(folder, width=WIDTH, **changes):
    found = SimpleNamespace(pulse=trapezoid_pulse(), curve=CURVE, kick=0.0, memory=0.0, phase=190e-12,
                            figures={"eye_width_ui": width})
    path = folder / model_bench.EYE_RECORD
    model_bench.keep_eye(path, found, "tt")
    if changes:
        with np.load(path) as record:
            fields = dict(record)
        fields.update(changes)
        np.savez(path, **fields)
    return path


def test_bathtub_plot_of_a_known_eye(tmp_path):
    image = tmp_path / "bathtub.png"
    width = plots.bathtub(write_record(tmp_path, jitter=0.0), image)
    assert width == pytest.approx(WIDTH, abs=1e-3)
    assert 0 < image.stat().st_size < 60_000


def test_bathtub_refuses_a_width_the_bench_did_not_find(tmp_path):
    with pytest.raises(ValueError):
        plots.bathtub(write_record(tmp_path, width=WIDTH - 0.05, jitter=0.0), tmp_path / "bathtub.png")


@pytest.mark.parametrize("changes", [{"pulse": np.full(100, np.nan)}, {"noise": np.inf}, {"memory": "high"}])
def test_bathtub_refuses_a_garbled_record(tmp_path, changes):
    with pytest.raises(ValueError):
        plots.bathtub(write_record(tmp_path, **changes), tmp_path / "bathtub.png")


def test_bathtub_refuses_a_record_without_a_field(tmp_path):
    path = write_record(tmp_path)
    with np.load(path) as record:
        fields = {name: record[name] for name in record.files if name != "offset"}
    np.savez(path, **fields)
    with pytest.raises(ValueError):
        plots.bathtub(path, tmp_path / "bathtub.png")


def test_bathtub_refuses_a_missing_record(tmp_path):
    with pytest.raises(ValueError):
        plots.bathtub(tmp_path / "none.npz", tmp_path / "bathtub.png")
