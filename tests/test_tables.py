import math
import shutil

import numpy as np
import pytest

from quoinrx import spice, tables

DEVICE = "nmos_lvt"
COLUMNS = [f"@n{DEVICE}[{quantity}]" for quantity in tables.QUANTITIES]


def write_sweep(path, vgs, ids, gm, gds, cgg):
    lines = [" ".join(["v-sweep"] + COLUMNS)]
    for row in zip(vgs, gm, gds, cgg, ids):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def square_law(vgs, threshold=0.3, k=1e-3):
    overdrive = vgs - threshold
    return k * overdrive ** 2, 2 * k * overdrive


def square_law_file(path, lam=0.5, cgg=2e-16):
    vgs = np.arange(0.32, 0.9, 1e-3)
    ids, gm = square_law(vgs)
    write_sweep(path, vgs, ids, gm, lam * ids, np.full_like(vgs, cgg))
    return path


def ekv(vgs, threshold=0.35, slope=1.3, thermal=0.0257, beta=2e-3, leakage=1e-10):
    x = (vgs - threshold) / (2 * slope * thermal)
    softplus = np.log1p(np.exp(x))
    ids = 2 * slope * beta * thermal ** 2 * softplus ** 2 + leakage
    gm = beta * thermal * 2 * softplus / (1 + np.exp(-x))
    return ids, gm


def test_square_law_rows(tmp_path):
    table = tables.characteristics(tables.read_sweep(square_law_file(tmp_path / "sweep.txt"), [DEVICE])[DEVICE])
    rows = tables.interpolate(table)
    for target, row in zip(tables.GM_ID_ROWS, rows):
        overdrive = 2 / target
        assert row["vgs"] == pytest.approx(0.3 + overdrive, abs=1e-4)
        assert row["density"] == pytest.approx(1e-3 * overdrive ** 2 / tables.FINS * 1e6, rel=2e-3)
        assert row["gain"] == pytest.approx(target / 0.5, rel=2e-3)
        assert row["ft"] == pytest.approx(2e-3 * overdrive / (2 * math.pi * 2e-16) / 1e9, rel=2e-3)


def test_exponential_branch_rows(tmp_path):
    vgs = np.arange(0.0, 1.0, 1e-3)
    ids, gm = ekv(vgs)
    write_sweep(tmp_path / "sweep.txt", vgs, ids, gm, 0.05 * ids, np.full_like(vgs, 2e-16))
    table = tables.characteristics(tables.read_sweep(tmp_path / "sweep.txt", [DEVICE])[DEVICE])
    assert np.argmax(table["gm_id"]) > 0
    fine = np.arange(0.2, 1.0, 1e-6)
    fine_ids, fine_gm = ekv(fine)
    fine_gm_id = fine_gm / fine_ids
    for target, row in zip(tables.GM_ID_ROWS, tables.interpolate(table)):
        index = np.argmin(np.abs(fine_gm_id - target))
        assert row["vgs"] == pytest.approx(fine[index], abs=2e-4)
        assert row["density"] == pytest.approx(fine_ids[index] / tables.FINS * 1e6, rel=1e-2)


def test_unreachable_rows_are_empty(tmp_path):
    vgs = np.arange(0.45, 0.7, 1e-3)
    ids, gm = square_law(vgs)
    write_sweep(tmp_path / "sweep.txt", vgs, ids, gm, 0.5 * ids, np.full_like(vgs, 2e-16))
    table = tables.characteristics(tables.read_sweep(tmp_path / "sweep.txt", [DEVICE])[DEVICE])
    rows = dict(zip(tables.GM_ID_ROWS, tables.interpolate(table)))
    assert rows[4] is None
    assert rows[18] is None
    assert rows[10]["vgs"] == pytest.approx(0.5, abs=1e-4)


def test_known_ft_and_gain():
    sweep = {"vgs": np.array([0.4]), "gm": np.array([1e-3]), "gds": np.array([1e-4]),
             "cgg": np.array([1e-15]), "ids": np.array([4e-4])}
    table = tables.characteristics(sweep)
    assert table["ft"][0] == pytest.approx(159.155, rel=1e-4)
    assert table["gain"][0] == pytest.approx(10.0)
    assert table["gm_id"][0] == pytest.approx(2.5)
    assert table["density"][0] == pytest.approx(100.0)


def test_pmos_signs_are_magnitudes(tmp_path):
    vgs = np.arange(0.32, 0.9, 1e-3)
    ids, gm = square_law(vgs)
    device = "pmos_lvt"
    lines = [" ".join(["v-sweep"] + [f"@n{device}[{quantity}]" for quantity in tables.QUANTITIES])]
    for row in zip(vgs, gm, 0.5 * ids, np.full_like(vgs, 2e-16), -ids):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    sweep = tables.read_sweep(tmp_path / "sweep.txt", [device])[device]
    assert np.all(sweep["ids"] > 0)
    tables.check_gm(sweep)


def test_gm_check_catches_a_factor_of_two(tmp_path):
    sweep = tables.read_sweep(square_law_file(tmp_path / "sweep.txt"), [DEVICE])[DEVICE]
    tables.check_gm(sweep)
    sweep["gm"] = 2 * sweep["gm"]
    with pytest.raises(tables.SweepError):
        tables.check_gm(sweep)


def test_cgg_check():
    tables.check_cgg({"cgg_ratio_nmos": 1.001, "cgg_ratio_pmos": 0.999})
    with pytest.raises(tables.SweepError):
        tables.check_cgg({"cgg_ratio_nmos": 1.0, "cgg_ratio_pmos": 0.5})
    with pytest.raises(tables.SweepError):
        tables.check_cgg({"cgg_ratio_nmos": 1.0})


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(tables.SweepError):
        tables.read_sweep(tmp_path / "absent.txt", [DEVICE])


@pytest.mark.parametrize("damage", ["word", "short_row", "column", "few", "reversed", "empty", "nan"])
def test_garbled_sweep_raises(tmp_path, damage):
    path = square_law_file(tmp_path / "sweep.txt")
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[100] = lines[100].replace("e-", "x-", 1)
    elif damage == "short_row":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif damage == "column":
        lines[0] = lines[0].replace("[cgg]", "[cgs]")
    elif damage == "few":
        lines = lines[:20]
    elif damage == "reversed":
        lines = lines[:1] + lines[:0:-1]
    elif damage == "empty":
        lines = []
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.SweepError):
        tables.characteristics(tables.read_sweep(path, [DEVICE])[DEVICE])


def test_fo4_average_and_missing_figure():
    values = {}
    for flavour in tables.INVERTERS:
        for tag in ("fo4", "wire"):
            values[f"{tag}_{flavour}_rise"] = 8e-12
            values[f"{tag}_{flavour}_fall"] = 12e-12
    assert tables.fo4_figures(values)[("fo4", "rvt")] == pytest.approx(10.0)
    values["wire_lvt_fall"], values["wire_lvt_rise"] = 8e-12, 12e-12
    assert tables.fo4_figures(values)[("wire", "lvt")] == pytest.approx(10.0)
    del values["fo4_slvt_fall"]
    with pytest.raises(tables.SweepError):
        tables.fo4_figures(values)
    values["fo4_slvt_fall"] = -1e-12
    with pytest.raises(tables.SweepError):
        tables.fo4_figures(values)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_gmid_deck_at_tt(tmp_path):
    log_text = spice.run(spice.compose(tables.GMID_DECK.read_text(), spice.header("tt"), ""), tmp_path, "tables_gmid")
    tables.check_cgg(spice.figures(log_text))
    sweeps = tables.read_sweep(tmp_path / "gmid_nmos.txt", tables.NMOS)
    sweep = sweeps["nmos_lvt"]
    tables.check_gm(sweep)
    row = dict(zip(tables.GM_ID_ROWS, tables.interpolate(tables.characteristics(sweep))))[12]
    assert 0.25 < row["vgs"] < 0.45
    assert 2 < row["density"] < 15
