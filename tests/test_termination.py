import numpy as np
import pytest

from quoinrx import blocks, channel, model

# at 1 kHz the channel is its series resistance, so each side divides the sent voltage twice over
# the sender's 50 ohm, the line and half the termination
LINE = channel.dc_resistance() * channel.LENGTH + 2 * channel.BUMP_RESISTANCE


@pytest.mark.parametrize("termination", [100.0, 85.0])
def test_received_is_the_dc_divider(termination):
    expected = termination / (channel.REFERENCE + LINE + termination / 2)
    assert channel.received([1e3], termination)[0] == pytest.approx(expected, rel=1e-5)


def test_matched_termination_leaves_s21():
    frequency = np.geomspace(1e6, 40e9, 50)
    assert channel.received(frequency) == pytest.approx(channel.transmission(frequency), rel=1e-12)


def test_pulse_area_follows_the_termination():
    # 85 / 100 ohm over the dc divider: (85 / 143.88) / (100 / 151.38) = 0.8943
    areas = [model.pulse_response(termination=termination)[1].sum() * model.STEP for termination in (100.0, 85.0)]
    assert areas[1] / areas[0] == pytest.approx(0.8943, abs=1e-3)


def test_lane_reads_the_termination_of_the_rx_term_bench():
    class Setting:
        def bench(self, name):
            assert name == "rx_term_trim"
            return None, {"term_ohm_dc": 85.0, "term_ohm_8g": 84.46}

    assert blocks.termination(Setting()) == 85.0


def test_received_refuses_a_termination_that_is_no_load():
    with pytest.raises(ValueError):
        channel.received([1e9], 0.0)
