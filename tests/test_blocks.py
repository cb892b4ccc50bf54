import re

import numpy as np
import pytest

from quoinrx import blocks, spice


def test_clock_delay_deck_stops_after_the_first_settled_track_edge():
    deck = blocks.clock_delay_deck()
    assert ".tran 0.5p 1.3n\n" in deck and ".tran 0.5p 1.7n" not in deck
    assert "meas tran crossing_a when differential=0 fall=1 td=1.2n" in deck
    assert "meas tran track_a_fall when v(track_a)=half fall=1 td=crossing_a" in deck
    assert "xdemux_b " in deck and "xload_b " in deck
    assert deck.count(".control") == 1 and deck.count("supply_power_mw") == 0


def test_clock_delay_deck_refuses_a_changed_bench(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (spice.ROOT / "benches" / "clock_buffer.sp").read_text()
    (tmp_path / "benches" / "clock_buffer.sp").write_text(text.replace(".tran 0.5p 1.7n", ".tran 0.5p 2n"))
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="clock_buffer"):
        blocks.clock_delay_deck()


class Deck:
    def __init__(self, figures):
        self.figures = figures

    def simulate(self, deck, name):
        assert name == "clock_delay"
        return None, self.figures


def test_clock_delay_reads_picoseconds():
    assert blocks.clock_delay(Deck({"delay_ckp_to_track_ps": 37.36})) == pytest.approx(37.36e-12)


@pytest.mark.parametrize("figures", [{}, {"delay_ckp_to_ck8_ps": 30.0}, {"delay_ckp_to_track_ps": float("nan")}])
def test_clock_delay_refuses_a_missing_or_garbled_figure(figures):
    with pytest.raises((spice.SimulationError, ValueError)):
        blocks.clock_delay(Deck(figures))


class Folder:
    def __init__(self, folder):
        self.folder = folder

    def bench(self, name):
        assert name == "ctle_ac"
        return self.folder, {}


def write_transfers(folder, prefix, gain):
    frequency = np.logspace(7, 10.6, 20)
    for code in range(blocks.CODES):
        np.savetxt(folder / f"{prefix}_{code}.txt",
                   np.column_stack([frequency, gain * (code + 1) * np.ones(20), np.zeros(20)]))


def test_ctle_transfers_take_one_half_tracking(tmp_path):
    write_transfers(tmp_path, "ctle_ac", 10.0)
    write_transfers(tmp_path, "ctle_half", 1.0)
    transfers = blocks.ctle_transfers(Folder(tmp_path))
    assert [transfer[1][0].real for transfer in transfers] == pytest.approx(range(1, blocks.CODES + 1))


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_ctle_transfers_refuse_a_missing_or_garbled_half(tmp_path, damage):
    write_transfers(tmp_path, "ctle_ac", 1.0)
    write_transfers(tmp_path, "ctle_half", 1.0)
    if damage == "missing":
        (tmp_path / "ctle_half_5.txt").unlink()
    else:
        (tmp_path / "ctle_half_5.txt").write_text("frequency real imaginary\n1 2 3\n")
    with pytest.raises((OSError, ValueError)):
        blocks.ctle_transfers(Folder(tmp_path))


def test_ctle_bench_holds_one_half_before_the_model_transfers():
    deck = (spice.ROOT / "benches" / "ctle_ac.sp").read_text()
    assert deck.count(" track trackb vdd 0 sample_hold") == 4
    assert deck.count(" track_second trackb_second vdd 0 sample_hold") == 4
    held = deck.index("alter vtrackb_second dc = $supply_value")
    assert deck.index("alter vtrack_second dc = 0") < deck.index("wrdata ctle_half_")
    assert deck.index("wrdata ctle_ac_") < held < deck.index("wrdata ctle_half_")


def test_replica_sweep_deck_steps_every_code_at_both_rates():
    fast, slow = blocks.replica_sweep_deck(16), blocks.replica_sweep_deck(8)
    for deck in (fast, slow):
        assert re.search(r"^foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15$", deck, re.MULTILINE)
        assert deck.count("alter vcode") == 4 and deck.count(".control") == 1
        assert "meas tran l1_edge when v(xreplica.latch_late)=$&half rise=1 td=$&edge" in deck
        assert "let l1_input = v(xreplica.chopped_p)-v(xreplica.chopped_n)" in deck
        assert "let stop = edge+45e-12" in deck and "decision_code" not in deck
        assert "Vchop chop_source 0 0\n" in deck
    assert re.search(r"^\.param rate=0$", fast, re.MULTILINE) and not re.search(r"^\.param rate=1$", fast, re.MULTILINE)
    assert re.search(r"^\.param rate=1$", slow, re.MULTILINE) and not re.search(r"^\.param rate=0$", slow, re.MULTILINE)


def test_replica_sweep_deck_refuses_a_changed_bench(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (spice.ROOT / "benches" / "replica.sp").read_text()
    (tmp_path / "benches" / "replica.sp").write_text(text.replace("Xreplica ", "Xcomparator "))
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="replica"):
        blocks.replica_sweep_deck(16)


def replica_figures(values):
    return {f"l1_input_mv_{code}": value for code, value in enumerate(values)}


FALLING = [43.457 - 8.6 * code for code in range(16)]


class Replica:
    def __init__(self, folder, figures, log="l1_input_mv_0 = 43.457\n"):
        self.folder, self.figures, self.log = folder, figures, log
        self.names = []

    def simulate(self, deck, name):
        self.names.append(name)
        (self.folder / f"{name}.log").write_text(self.log)
        return self.folder, self.figures


def test_replica_sweep_reads_every_code_in_order(tmp_path):
    replica = Replica(tmp_path, replica_figures(FALLING))
    inputs = blocks.replica_sweep(replica)
    assert replica.names == ["replica_sweep_16"]
    assert len(inputs) == 16
    assert inputs[0] == pytest.approx(43.457) and inputs[5] == pytest.approx(0.457) and inputs[6] == pytest.approx(-8.143)
    blocks.replica_sweep(replica, 8)
    assert replica.names[-1] == "replica_sweep_8"


@pytest.mark.parametrize("values", [FALLING[:5] + [FALLING[6], FALLING[5]] + FALLING[7:],
                                    FALLING[:5] + [FALLING[5], FALLING[5]] + FALLING[7:],
                                    FALLING[::-1]])
def test_replica_sweep_refuses_inputs_that_do_not_fall(tmp_path, values):
    with pytest.raises(ValueError, match="does not fall"):
        blocks.replica_sweep(Replica(tmp_path, replica_figures(values)))


@pytest.mark.parametrize("figures", [{}, {name: value for name, value in replica_figures(FALLING).items()
                                          if name != "l1_input_mv_9"},
                                     {**replica_figures(FALLING), "l1_input_mv_3": float("nan")}])
def test_replica_sweep_refuses_missing_or_garbled_figures(tmp_path, figures):
    with pytest.raises((spice.SimulationError, ValueError)):
        blocks.replica_sweep(Replica(tmp_path, figures))


def test_replica_sweep_refuses_a_failed_measurement(tmp_path):
    log = " meas tran l1_edge when v(xreplica.latch_late)=3.500000e-01 rise=1 td=3.125e-10 failed!\n"
    with pytest.raises(spice.SimulationError, match="failed a measurement"):
        blocks.replica_sweep(Replica(tmp_path, replica_figures(FALLING), log))


@pytest.mark.parametrize("rate", [4, 32, "8", None])
def test_benches_refuse_a_rate_they_have_no_clocks_for(rate):
    with pytest.raises(ValueError, match="16 or 8 GBd"):
        blocks.rate_bit(rate)
    with pytest.raises(ValueError, match="16 or 8 GBd"):
        blocks.replica_sweep_deck(rate)
    with pytest.raises(ValueError, match="16 or 8 GBd"):
        blocks.table_at(Table(), 6, rate)


class Table:
    def __init__(self):
        self.decks = []

    def simulate(self, deck, name):
        self.decks.append((deck, name))
        figures = {name: 0.0 for name in blocks.DECISION_COUNTS}
        for code in blocks.TABLE_CODES:
            point = f"{'m' if code < 0 else 'p'}{abs(code)}"
            figures[f"threshold_mv_{point}"] = 3.5 * code
            figures[f"bracket_mv_{point}"] = 0.1
        return None, figures


@pytest.mark.parametrize("rate, level", [(16, 0), (8, 1)])
def test_table_bench_runs_at_the_bias_code_and_rate(rate, level):
    bench = Table()
    codes, thresholds = blocks.table_at(bench, 6, rate)
    (deck, name), = bench.decks
    assert name == "slicer_dac"
    assert f"\n.param rate={level}\n" in deck and f"\n.param rate={1 - level}\n" not in deck
    assert "\n.param bias_code=6\n" in deck and "\n.param bias_code=8\n" not in deck
    assert thresholds[list(codes).index(-41)] == pytest.approx(-0.1435)
    assert deck == (spice.ROOT / "benches" / "slicer_dac.sp").read_text().replace(
        ".param bias_code=8\n", ".param bias_code=6\n").replace(".param rate=0\n", f".param rate={level}\n")
