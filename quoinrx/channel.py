import argparse
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "benches" / "channel.sp"

SPEED_OF_LIGHT = 299792458.0
PERMEABILITY = 4e-7 * np.pi

# stripline, per side in odd mode
LENGTH = 20e-3
IMPEDANCE = 50.0
PERMITTIVITY = 3.5
LOSS_TANGENT = 0.015
DIELECTRIC_FREQUENCY = 8e9
RELAXATION_LOW = 1e7
RELAXATION_HIGH = 1e12

# the width is set so the loss pad to pad is 7.0 dB at 8 GHz
TRACE_WIDTH = 2.68e-6
TRACE_THICKNESS = 2.5e-6
RESISTIVITY = 1.72e-8

# roughness of the build-up copper and the return current in the planes
SURFACE_FACTOR = 1.5

BUMP_RESISTANCE = 0.02
BUMP_INDUCTANCE = 40e-12
PAD_CAPACITANCE = 150e-15

UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
REFERENCE = 50.0
# differential load of the reference
MATCHED = 2 * REFERENCE

FIT_LOW = 100e6
FIT_HIGH = 32e9
# the ladder has one loss lump every LOSS_SPACING LC sections
SECTIONS = 80
LOSS_SPACING = 4
SKIN_POLES = (3e9, 10e9, 30e9, 100e9)
DIELECTRIC_POLES = (0.3e9, 2e9, 10e9, 50e9)


def _angular(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def inductance():
    """External inductance per metre of the 50 ohm line."""
    return IMPEDANCE * np.sqrt(PERMITTIVITY) / SPEED_OF_LIGHT


def capacitance():
    """Capacitance per metre at the frequency where Dk is given."""
    return np.sqrt(PERMITTIVITY) / (SPEED_OF_LIGHT * IMPEDANCE)


def dc_resistance():
    return RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)


def skin_frequency():
    """Angular frequency where the skin-effect asymptote crosses the dc resistance.

    Above it R = SURFACE_FACTOR * Rs / (2 (w + t)) with Rs = sqrt(omega * mu0 * rho / 2).
    """
    perimeter = 2 * (TRACE_WIDTH + TRACE_THICKNESS) / SURFACE_FACTOR
    return RESISTIVITY * perimeter ** 2 / (PERMEABILITY * (TRACE_WIDTH * TRACE_THICKNESS) ** 2)


def internal_impedance(frequency):
    """Conductor impedance per metre, Rdc at dc and growing as sqrt(f) in the skin regime."""
    omega = _angular(frequency)
    return dc_resistance() * np.sqrt(1 + 1j * omega / skin_frequency())


def _relaxation(frequency):
    omega = _angular(frequency)
    low, high = 2 * np.pi * RELAXATION_LOW, 2 * np.pi * RELAXATION_HIGH
    return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)


def permittivity(frequency):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, Dk and Df met at DIELECTRIC_FREQUENCY."""
    shape = _relaxation(DIELECTRIC_FREQUENCY)
    spread = -LOSS_TANGENT * PERMITTIVITY / shape.imag
    infinite = PERMITTIVITY - spread * shape.real
    return infinite + spread * _relaxation(frequency)


def series_impedance(frequency):
    return 1j * _angular(frequency) * inductance() + internal_impedance(frequency)


def shunt_admittance(frequency):
    return 1j * _angular(frequency) * capacitance() * permittivity(frequency) / PERMITTIVITY


def network(frequency, length=LENGTH):
    """One side pad to pad (pad, bump, stripline of length metres, bump, pad) with 50 ohm ports."""
    if not np.isfinite(length) or length <= 0:
        raise ValueError(f"a stripline of {length} m is not a channel")
    # take dc at 1 kHz because sqrt(Z / Y) is infinite at zero frequency
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1e3)
    grid = skrf.Frequency.from_f(frequency, unit="hz")
    impedance = series_impedance(frequency)
    admittance = shunt_admittance(frequency)
    media = skrf.media.DefinedGammaZ0(grid, z0_port=REFERENCE, z0=np.sqrt(impedance / admittance),
                                      gamma=np.sqrt(impedance * admittance))
    pad = media.shunt_capacitor(PAD_CAPACITANCE)
    bump = media.resistor(BUMP_RESISTANCE) ** media.inductor(BUMP_INDUCTANCE)
    return pad ** bump ** media.line(length, unit="m") ** bump ** pad


def transmission(frequency, length=LENGTH):
    """Differential S21 (100 ohm reference), equal to the odd-mode S21 of one side."""
    return network(frequency, length).s[:, 1, 0]


def received(frequency, termination=MATCHED, length=LENGTH):
    """Differential voltage at the far pads over the voltage sent into a matched line, with the pads
    ended in termination ohms differential, the sender matched and a stripline of length metres.

    Each side ends in half the termination, which reflects G = (Z - Z0) / (Z + Z0) against the
    reference Z0, so the pad voltage is S21 (1 + G) / (1 - S22 G) of the voltage sent. A matched
    termination leaves S21.
    """
    if not termination > 0:
        raise ValueError(f"a termination of {termination} ohm is not a load")
    scattering = network(frequency, length).s
    reflection = (termination / 2 - REFERENCE) / (termination / 2 + REFERENCE)
    return scattering[:, 1, 0] * (1 + reflection) / (1 - scattering[:, 1, 1] * reflection)


def insertion_loss(frequency):
    return -20 * np.log10(np.abs(transmission(frequency)))


def pulse_response(step=0.5e-12, duration=8e-9, unit_interval=UNIT_INTERVAL, edge=EDGE):
    """Differential voltage at the 100 ohm termination for a 1 V pulse sent into a matched load.

    The pulse is unit_interval wide at half height with linear edges of length edge, its rising
    edge centred on t = 0, and the response comes from the inverse FFT of S21.
    """
    if step <= 0 or duration <= 4 * unit_interval or not 0 <= edge < unit_interval:
        raise ValueError("step, duration or edge out of range")
    points = int(round(duration / step))
    frequency = np.fft.rfftfreq(points, step)
    spectrum = unit_interval * np.sinc(frequency * unit_interval) * np.sinc(frequency * edge)
    spectrum = spectrum * np.exp(-1j * np.pi * frequency * unit_interval)
    response = np.fft.irfft(spectrum * transmission(frequency), points) / step
    return np.arange(points) * step, response


def _fit(basis, target, real_scale, imaginary_scale):
    """Non-negative least squares, real and imaginary parts each relative to the given scale."""
    matrix = np.vstack([basis.real / real_scale[:, None], basis.imag / imaginary_scale[:, None]])
    values, _ = nnls(matrix, np.concatenate([target.real / real_scale, target.imag / imaginary_scale]))
    return values


def _fit_grid():
    return np.geomspace(FIT_LOW, FIT_HIGH, 200)


def skin_branches():
    """Series R || L sections standing for internal_impedance - Rdc, as (R, L) per metre."""
    frequency = _fit_grid()
    omega = _angular(frequency)
    corners = _angular(SKIN_POLES)
    ratio = 1j * omega[:, None] / corners[None, :]
    impedance = internal_impedance(frequency)
    resistance = _fit(ratio / (1 + ratio), impedance - dc_resistance(), np.abs(impedance), np.abs(impedance))
    return [(r, r / corner) for r, corner in zip(resistance, corners) if r > 0]


def dielectric_branches():
    """Shunt capacitance per metre at high frequency and series R-C branches, as (R, C) per metre."""
    frequency = _fit_grid()
    omega = _angular(frequency)
    corners = _angular(DIELECTRIC_POLES)
    ratio = 1j * omega[:, None] / corners[None, :]
    basis = np.hstack([1j * omega[:, None], 1j * omega[:, None] / (1 + ratio)])
    admittance = shunt_admittance(frequency)
    values = _fit(basis, admittance, admittance.real, admittance.imag)
    branches = [(1 / (corner * c), c) for c, corner in zip(values[1:], corners) if c > 0]
    return values[0], branches


def _number(value):
    return f"{value:.6g}"


def ladder(sections=SECTIONS, spacing=LOSS_SPACING):
    """The subcircuit text, per side pad, bump, LC ladder with loss lumps, bump and pad."""
    if sections % spacing:
        raise ValueError("sections must be a multiple of the loss spacing")
    piece = LENGTH / sections
    lump = piece * spacing
    skin = skin_branches()
    high_capacitance, dielectric = dielectric_branches()
    lines = ["* generated by make channel from quoinrx/channel.py, not edited by hand",
             ".subckt channel txp txn rxp rxn vss"]
    for side, pad_in, pad_out in (("p", "txp", "rxp"), ("n", "txn", "rxn")):
        lines += [f"Cpad{side}_tx {pad_in} vss {_number(PAD_CAPACITANCE)}",
                  f"Rbump{side}_tx {pad_in} {side}_bump_tx {_number(BUMP_RESISTANCE)}",
                  f"Lbump{side}_tx {side}_bump_tx {side}0 {_number(BUMP_INDUCTANCE)}"]
        for k in range(sections + 1):
            node = f"{side}{k}"
            share = 0.5 if k in (0, sections) else 1.0
            lines.append(f"C{node} {node} vss {_number(high_capacitance * piece * share)}")
            if k == sections:
                break
            after = f"{side}{k + 1}"
            if k % spacing != spacing // 2:
                lines.append(f"L{node} {node} {after} {_number(inductance() * piece)}")
                continue

            # loss lump
            for b, (r, c) in enumerate(dielectric):
                lines += [f"Rd{node}_{b} {after} {node}_d{b} {_number(r / lump)}",
                          f"Cd{node}_{b} {node}_d{b} vss {_number(c * lump)}"]
            lines += [f"L{node} {node} {node}_l {_number(inductance() * piece)}",
                      f"R{node} {node}_l {node}_s0 {_number(dc_resistance() * lump)}"]
            for b, (r, l) in enumerate(skin):
                end = after if b == len(skin) - 1 else f"{node}_s{b + 1}"
                lines += [f"Rs{node}_{b} {node}_s{b} {end} {_number(r * lump)}",
                          f"Ls{node}_{b} {node}_s{b} {end} {_number(l * lump)}"]
        lines += [f"Lbump{side}_rx {side}{sections} {side}_bump_rx {_number(BUMP_INDUCTANCE)}",
                  f"Rbump{side}_rx {side}_bump_rx {pad_out} {_number(BUMP_RESISTANCE)}",
                  f"Cpad{side}_rx {pad_out} vss {_number(PAD_CAPACITANCE)}"]
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def _simulate(deck, data):
    from quoinrx import spice

    folder = ROOT / "build" / "bench" / deck / "tt"
    text = spice.compose((ROOT / "benches" / f"{deck}.sp").read_text(), spice.header("tt"), "")
    log = spice.run(text, folder, deck)
    values = np.loadtxt(folder / data, ndmin=2)
    if values.shape[0] < 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{folder / data} holds no usable waveform")
    return values[:, 0], values[:, 1], spice.figures(log)


def simulate_ac():
    """ngspice AC of the ladder, as frequency, S21 in dB and the deck's figures."""
    return _simulate("channel_ac", "channel_ac.txt")


def simulate_pulse():
    """ngspice pulse response of the ladder, as time, differential voltage and the deck's figures."""
    return _simulate("channel_pulse", "channel_pulse.txt")


def plot_loss(path, frequency, spice_db):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(FIT_LOW, FIT_HIGH, 400)
    axes.plot(grid / 1e9, -insertion_loss(grid), label="RLGC model, scikit-rf")
    axes.plot(frequency / 1e9, spice_db, "--", label="ladder, ngspice AC")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="write the channel ladder and its loss plot")
    parser.add_argument("--output", type=Path, default=LADDER)
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args()
    args.output.write_text(ladder())
    print(f"loss_8ghz_db = {insertion_loss([8e9])[0]:.3f}")
    if args.output == LADDER:
        frequency, spice_db, figures = simulate_ac()
        plot_loss(args.plot, frequency, spice_db)
        print(f"spice_loss_8ghz_db = {figures['loss_8ghz_db']:.3f}")


if __name__ == "__main__":
    main()
