"""Fit the SPICE ladder of the channel to its scikit-rf description.

Every section is cut into equal segments, and each segment is a lumped loss
cell between two halves of a lossless T line. The T line carries the bulk
delay, that is the external inductance against the capacitance of the
dielectric at infinite frequency. The cell holds the rest: the dc resistance,
a series inductance, parallel R-L branches for the skin effect, a shunt
capacitance and series R-C branches for the dielectric. Branch values come
from a non-negative least-squares fit over fixed poles, weighted by the
attenuation at each frequency.

Run as a script to rewrite agarin_channel.spice.
"""

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from channel import description
from channel.description import BOARD, PACKAGE, VIA_STUB, COUPLING_CAPACITANCE, PAD_CAPACITANCE

SPICE_PATH = Path(__file__).with_name("agarin_channel.spice")

FIT_FREQUENCIES = np.logspace(np.log10(30e6), np.log10(60e9), 300)
SKIN_POLES = (10e6, 100e6, 700e6, 4.5e9, 30e9)
DIELECTRIC_POLES = (0.3e9, 2e9, 12e9, 80e9)

# Inductance is moved from the T line into the cell so that the cell matches
# the line at this frequency. Without it the cells' extra capacitance reflects
# in phase at the segment pitch and cuts a notch of several dB there.
MATCH_FREQUENCY = 15e9

# The cells reflect a little at the segment pitch, so segments are kept near
# 16 ps of line to hold that resonance (1 / 2 td) at the top of the 30 GHz band.
SEGMENTS = {"board": 34, "package": 6, "via_stub": 2}


@dataclass(frozen=True)
class Cell:
    """Element values of one segment."""

    resistance: float
    inductance: float
    skin: tuple
    capacitance: float
    dielectric: tuple
    line_impedance: float
    line_delay: float


def _weighted_nnls(columns, target, weight):
    matrix = np.vstack([columns.real * weight[:, None], columns.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    solution, _ = nnls(matrix, vector)
    return solution


def attenuation(section, frequency):
    """Low-loss attenuation per metre in nepers, the weight of both fits."""
    return (section.skin_impedance(frequency).real / (2 * section.impedance)
            + section.shunt_admittance(frequency).real * section.impedance / 2)


def fit_skin(section):
    """Return (inductance, [(resistance, inductance)]) per metre for the skin term."""
    frequency = FIT_FREQUENCIES
    s = 2j * np.pi * frequency
    target = section.skin_impedance(frequency) - section.dc_resistance
    columns = np.array([s / (s + 2 * np.pi * pole) for pole in SKIN_POLES] + [s / (2 * np.pi * 1e9)]).T
    weight = 1 / (2 * section.impedance * attenuation(section, frequency))
    solution = _weighted_nnls(columns, target, weight)
    branches = [(value, value / (2 * np.pi * pole)) for value, pole in zip(solution, SKIN_POLES) if value > 0]
    return solution[-1] / (2 * np.pi * 1e9), branches


def fit_dielectric(section):
    """Return (capacitance, [(resistance, capacitance)]) per metre above eps_infinity."""
    frequency = FIT_FREQUENCIES
    s = 2j * np.pi * frequency
    eps_infinity, _ = section.debye()
    target = s * section.vacuum_capacitance * (section.relative_permittivity(frequency) - eps_infinity)
    columns = np.array([s / (1 + s / (2 * np.pi * pole)) for pole in DIELECTRIC_POLES] + [s]).T
    weight = section.impedance / (2 * attenuation(section, frequency))
    solution = _weighted_nnls(columns, target, weight)
    branches = [(1 / (2 * np.pi * pole * value), value) for value, pole in zip(solution, DIELECTRIC_POLES) if value > 0]
    return solution[-1], branches


def fit_section(section, count):
    """Cell values of a section cut into count equal segments."""
    length = section.length / count
    series_inductance, skin = fit_skin(section)
    shunt_capacitance, dielectric = fit_dielectric(section)

    # inductance moved from the line into the cell
    eps_infinity, _ = section.debye()
    eps_match = section.relative_permittivity(MATCH_FREQUENCY).real
    extra_capacitance = section.vacuum_capacitance * (eps_match - eps_infinity)
    match_impedance_squared = section.inductance / (section.vacuum_capacitance * eps_match)
    internal_inductance = section.skin_impedance(MATCH_FREQUENCY).imag / (2 * np.pi * MATCH_FREQUENCY)
    moved_inductance = match_impedance_squared * extra_capacitance - internal_inductance

    # a cell inductance below zero makes the transient unstable
    moved_inductance = max(moved_inductance, -series_inductance)

    line_inductance = section.inductance - moved_inductance
    line_capacitance = section.vacuum_capacitance * eps_infinity
    return Cell(
        resistance=section.dc_resistance * length,
        inductance=(series_inductance + moved_inductance) * length,
        skin=tuple((resistance * length, inductance * length) for resistance, inductance in skin),
        capacitance=shunt_capacitance * length,
        dielectric=tuple((resistance / length, capacitance * length) for resistance, capacitance in dielectric),
        line_impedance=float(np.sqrt(line_inductance / line_capacitance)),
        line_delay=float(length * np.sqrt(line_inductance * line_capacitance)),
    )


def fitted_cells():
    return {section.name: fit_section(section, SEGMENTS[section.name]) for section in (BOARD, PACKAGE, VIA_STUB)}


# chain matrices

def _identity(frequency):
    return np.broadcast_to(np.eye(2, dtype=complex), (len(frequency), 2, 2)).copy()


def _series(impedance):
    matrix = _identity(impedance)
    matrix[:, 0, 1] = impedance
    return matrix


def _shunt(admittance):
    matrix = _identity(admittance)
    matrix[:, 1, 0] = admittance
    return matrix


def _line(frequency, impedance, delay):
    angle = 2 * np.pi * frequency * delay
    matrix = _identity(frequency)
    matrix[:, 0, 0] = matrix[:, 1, 1] = np.cos(angle)
    matrix[:, 0, 1] = 1j * impedance * np.sin(angle)
    matrix[:, 1, 0] = 1j * np.sin(angle) / impedance
    return matrix


def cell_impedance(cell, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = cell.resistance + s * cell.inductance
    for resistance, inductance in cell.skin:
        impedance = impedance + resistance * s * inductance / (resistance + s * inductance)
    return impedance


def cell_admittance(cell, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * cell.capacitance
    for resistance, capacitance in cell.dielectric:
        admittance = admittance + s * capacitance / (1 + s * resistance * capacitance)
    return admittance


def section_chain(cell, count, frequency):
    half = _line(frequency, cell.line_impedance, cell.line_delay / 2)
    segment = half @ _series(cell_impedance(cell, frequency)) @ _shunt(cell_admittance(cell, frequency)) @ half
    chain = _identity(frequency)
    for _ in range(count):
        chain = chain @ segment
    return chain


def ladder_s21(frequency_hz, pads=True):
    """S21 of one fitted line between 50 ohm ports, which is also the differential S21."""
    frequency = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * frequency
    cells = fitted_cells()
    stub = section_chain(cells["via_stub"], SEGMENTS["via_stub"], frequency)

    chain = _identity(frequency)
    if pads:
        chain = chain @ _shunt(s * PAD_CAPACITANCE)
    chain = chain @ _series(1 / (s * COUPLING_CAPACITANCE))
    chain = chain @ section_chain(cells["board"], SEGMENTS["board"], frequency)
    chain = chain @ _shunt(stub[:, 1, 0] / stub[:, 0, 0])
    chain = chain @ section_chain(cells["package"], SEGMENTS["package"], frequency)
    if pads:
        chain = chain @ _shunt(s * PAD_CAPACITANCE)

    impedance = description.PORT_IMPEDANCE
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / impedance + c * impedance + d)


# netlist

def _number(value):
    return f"{value:.6e}"


def _section_lines(name, cell, count, first, last):
    """Netlist lines of one section from node first to node last (None for an open end)."""
    lines = [f"* {name}, {count} segments"]
    z0 = _number(cell.line_impedance)
    node = first
    for index in range(1, count + 1):
        prefix = f"{name}{index}"
        delay = cell.line_delay / 2 if index == 1 else cell.line_delay
        lines.append(f"T{prefix} {node} 0 {prefix}_a 0 z0={z0} td={_number(delay)} rel=10")
        lines.append(f"R{prefix} {prefix}_a {prefix}_r {_number(cell.resistance)}")
        previous = f"{prefix}_r"
        if cell.inductance > 0:
            previous = f"{prefix}_l"
            lines.append(f"L{prefix} {prefix}_r {previous} {_number(cell.inductance)}")
        for branch, (resistance, inductance) in enumerate(cell.skin, start=1):
            following = f"{prefix}_s{branch}" if branch < len(cell.skin) else f"{prefix}_b"
            lines.append(f"R{prefix}_s{branch} {previous} {following} {_number(resistance)}")
            lines.append(f"L{prefix}_s{branch} {previous} {following} {_number(inductance)}")
            previous = following
        lines.append(f"C{prefix} {prefix}_b 0 {_number(cell.capacitance)}")
        for branch, (resistance, capacitance) in enumerate(cell.dielectric, start=1):
            lines.append(f"R{prefix}_d{branch} {prefix}_b {prefix}_d{branch} {_number(resistance)}")
            lines.append(f"C{prefix}_d{branch} {prefix}_d{branch} 0 {_number(capacitance)}")
        node = f"{prefix}_b"
    end = last if last is not None else f"{name}_open"
    lines.append(f"T{name}_end {node} 0 {end} 0 z0={z0} td={_number(cell.line_delay / 2)} rel=10")
    return lines


def netlist():
    cells = fitted_cells()
    lines = [
        "* generated by channel/fit.py from channel/description.py, do not edit by hand",
        "* Agarin channel, two uncoupled single-ended lines from transmitter (tx) to receiver (rx)",
        "",
        ".subckt agarin_channel_line tx rx",
        f"Ccoupling tx board0 {_number(COUPLING_CAPACITANCE)}",
    ]
    lines += _section_lines("board", cells["board"], SEGMENTS["board"], "board0", "via")
    lines += _section_lines("stub", cells["via_stub"], SEGMENTS["via_stub"], "via", None)
    lines += _section_lines("package", cells["package"], SEGMENTS["package"], "via", "rx")
    lines += [
        ".ends agarin_channel_line",
        "",
        "* pads and ESD, 200 fF on each line at each end, with no corner spread",
        ".subckt agarin_channel txp txn rxp rxn",
        f"Cpad_txp txp 0 {_number(PAD_CAPACITANCE)}",
        f"Cpad_txn txn 0 {_number(PAD_CAPACITANCE)}",
        "Xlinep txp rxp agarin_channel_line",
        "Xlinen txn rxn agarin_channel_line",
        f"Cpad_rxp rxp 0 {_number(PAD_CAPACITANCE)}",
        f"Cpad_rxn rxn 0 {_number(PAD_CAPACITANCE)}",
        ".ends agarin_channel",
        "",
        ".subckt agarin_channel_nopad txp txn rxp rxn",
        "Xlinep txp rxp agarin_channel_line",
        "Xlinen txn rxn agarin_channel_line",
        ".ends agarin_channel_nopad",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the fitted SPICE ladder of the channel.")
    parser.add_argument("--out", type=Path, default=SPICE_PATH)
    arguments = parser.parse_args()
    arguments.out.write_text(netlist())

    frequency = np.array([8e9])
    reference = description.insertion_loss_db(frequency, pads=False)[0]
    fitted = -20 * np.log10(np.abs(ladder_s21(frequency, pads=False)))[0]
    print(f"wrote {arguments.out}")
    print(f"insertion loss at 8 GHz, pads excluded: {reference:.3f} dB (scikit-rf), {fitted:.3f} dB (ladder)")


if __name__ == "__main__":
    main()
