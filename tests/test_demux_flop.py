import numpy as np

from quoinrx import lane, spice

PERIOD = 125e-12
FIRST_RISE = 100e-12
# d changes after the master has closed and q is read after d has changed, so a flip-flop that lets
# d through while its clock is high reads the wrong bit
BITS = (1, 0, 1, 1, 0, 0, 1)
DATA_LAG = 45e-12
READ_LAG = 90e-12


def flop_deck():
    """One demux flip-flop on its local clock inverters, clocked at 8 GHz, its d changing after each
    rising edge."""
    points = ["0 0"]
    for index, bit in enumerate(BITS):
        instant = FIRST_RISE + index * PERIOD + DATA_LAG
        points += [f"{instant:.4e} {{vdd*{BITS[index - 1] if index else 0}}}", f"{instant + 10e-12:.4e} {{vdd*{bit}}}"]
    return "\n".join([
        "demux flip-flop edge",
        ".param wire_scale=1",
        "vdd vdd 0 {vdd}",
        f"vck ck_source 0 pulse(0 {{vdd}} {FIRST_RISE - 5e-12:.4e} 10p 10p 52.5p {PERIOD:.4e})",
        "rck ck_source ck8 50",
        "Ninvert_p clock_b ck8 vdd vdd pmos_lvt l=20n nfin=12",
        "Ninvert_n clock_b ck8 0 0 nmos_lvt l=20n nfin=12",
        "xclock clock_b clock_p clock_n vdd 0 demux_clock",
        f"vd d_source 0 pwl({' '.join(points)})",
        "rd d_source d 1k",
        "xflop d q clock_p clock_n vdd 0 demux_flop",
        "cload q 0 1f",
        ".control",
        f"tran 0.5p {FIRST_RISE + len(BITS) * PERIOD:.4e}",
        "wrdata flop.txt v(q)",
        ".endc",
        ".end"]) + "\n"


def test_demux_flop_takes_d_at_the_rising_edge_and_holds_it(tmp_path):
    cell = (spice.ROOT / "spice" / "demux_1to4.sp").read_text()
    spice.run(spice.compose(flop_deck(), spice.header("tt"), cell), tmp_path, "flop")
    time, q = lane.read_table(tmp_path / "flop.txt", 1)
    read = [np.interp(FIRST_RISE + index * PERIOD + READ_LAG, time, q) > 0.35 for index in range(1, len(BITS))]
    assert read == [bool(bit) for bit in BITS[:-1]]


def test_flop_deck_changes_d_after_each_rising_edge():
    deck = flop_deck()
    assert "xflop d q clock_p clock_n vdd 0 demux_flop" in deck
    line = next(line for line in deck.splitlines() if line.startswith("vd "))
    assert f"{FIRST_RISE + DATA_LAG:.4e} {{vdd*0}}" in line and f"{FIRST_RISE + DATA_LAG + 10e-12:.4e} {{vdd*1}}" in line
    assert f"{FIRST_RISE + PERIOD + DATA_LAG + 10e-12:.4e} {{vdd*0}}" in line
