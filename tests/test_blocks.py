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
