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
