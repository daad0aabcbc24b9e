"""Scikit-rf description of the Agarin channel, the reference for every fitted model."""

from dataclasses import dataclass

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

SPEED_OF_LIGHT = 299792458.0
PORT_IMPEDANCE = 50.0
PAD_CAPACITANCE = 200e-15
COUPLING_CAPACITANCE = 100e-9
UNIT_INTERVAL = 62.5e-12

# linear test edge, 0 to 100 %, that rises in 6.25 ps from 10 to 90 %
PULSE_EDGE = 6.25e-12 / 0.8

# reference frequencies of the loss data
PERMITTIVITY_FREQUENCY = 1e9
SKIN_FREQUENCY = 8e9

# wideband Debye (Djordjevic-Sarkar) corner frequencies
DEBYE_LOW = 1e3
DEBYE_HIGH = 1e12


@dataclass(frozen=True)
class Section:
    """Uniform stripline section with skin-effect and dielectric loss.

    The impedance and the permittivity are the lossless values at 1 GHz, the
    loss tangent is taken at 1 GHz and the skin resistance at 8 GHz. Lengths
    are in metres and resistances in ohm per metre.
    """

    name: str
    length: float
    impedance: float
    permittivity: float
    loss_tangent: float
    dc_resistance: float
    skin_resistance: float

    @property
    def inductance(self):
        return self.impedance * np.sqrt(self.permittivity) / SPEED_OF_LIGHT

    @property
    def vacuum_capacitance(self):
        return 1.0 / (SPEED_OF_LIGHT * self.impedance * np.sqrt(self.permittivity))

    def debye(self):
        """Return (eps_infinity, delta_eps) of the wideband Debye model."""
        shape = debye_shape(PERMITTIVITY_FREQUENCY)
        delta = self.permittivity * self.loss_tangent / -shape.imag
        return self.permittivity - delta * shape.real, delta

    def relative_permittivity(self, frequency):
        eps_infinity, delta = self.debye()
        return eps_infinity + delta * debye_shape(frequency)

    def skin_impedance(self, frequency):
        """Internal series impedance per metre, dc plus (1+j) sqrt(f) skin term."""
        frequency = np.asarray(frequency, dtype=float)
        return self.dc_resistance + self.skin_resistance * (1 + 1j) * np.sqrt(frequency / SKIN_FREQUENCY)

    def series_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1j * omega * self.inductance + self.skin_impedance(frequency)

    def shunt_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 1j * omega * self.vacuum_capacitance * self.relative_permittivity(frequency)

    def media(self, frequency):
        z = self.series_impedance(frequency.f)
        y = self.shunt_admittance(frequency.f)
        return DefinedGammaZ0(frequency, z0_port=PORT_IMPEDANCE, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))


def debye_shape(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return np.log((DEBYE_HIGH + 1j * frequency) / (DEBYE_LOW + 1j * frequency)) / np.log(DEBYE_HIGH / DEBYE_LOW)


# The package trace is a narrow build-up stripline, so its conductor loss per
# metre is about 2.4 times the board's.
PACKAGE = Section(
    name="package",
    length=15e-3,
    impedance=50.0,
    permittivity=3.3,
    loss_tangent=0.006,
    dc_resistance=64.0,
    skin_resistance=1000.0,
)

# 3 mil FR-4 stripline. Its skin resistance includes copper roughness and the
# return path, and its length sets the 8.0 dB at 8 GHz.
BOARD = Section(
    name="board",
    length=90.5e-3,
    impedance=50.0,
    permittivity=4.0,
    loss_tangent=0.02,
    dc_resistance=13.5,
    skin_resistance=420.0,
)

# unused barrel of the BGA via below the breakout layer, 1.5 mm long for a
# quarter-wave notch near 25 GHz
VIA_STUB = Section(
    name="via_stub",
    length=1.5e-3,
    impedance=45.0,
    permittivity=4.0,
    loss_tangent=0.02,
    dc_resistance=1.0,
    skin_resistance=60.0,
)


def line_network(frequency, pads=True):
    """One single-ended line, transmitter end at port 0, as a 50 ohm 2-port."""
    port = DefinedGammaZ0(frequency, z0_port=PORT_IMPEDANCE, z0=PORT_IMPEDANCE)
    parts = []
    if pads:
        parts.append(port.shunt_capacitor(PAD_CAPACITANCE))
    parts.append(port.capacitor(COUPLING_CAPACITANCE))
    parts.append(BOARD.media(frequency).line(BOARD.length, "m"))
    parts.append(VIA_STUB.media(frequency).shunt_delay_open(VIA_STUB.length, "m"))
    parts.append(PACKAGE.media(frequency).line(PACKAGE.length, "m"))
    if pads:
        parts.append(port.shunt_capacitor(PAD_CAPACITANCE))
    network = skrf.network.cascade_list(parts)
    network.name = "agarin_channel_line"
    return network


def channel_network(frequency, pads=True):
    """Both lines as a single-ended 4-port: txp, txn, rxp, rxn.

    The lines are uncoupled, so the P and N lines are the same 2-port. The
    port order is the one that Network.se2gmm(p=2) expects.
    """
    line = line_network(frequency, pads)
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = line.s[:, 0, 0]
        s[:, near, far] = line.s[:, 0, 1]
        s[:, far, near] = line.s[:, 1, 0]
        s[:, far, far] = line.s[:, 1, 1]
    return skrf.Network(frequency=frequency, s=s, z0=PORT_IMPEDANCE, name="agarin_channel")


def differential_s21(frequency_hz, pads=True):
    """Differential S21 between 100 ohm ports for frequencies in Hz."""
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz, dtype=float), unit="Hz")
    mixed = channel_network(frequency, pads)
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


def insertion_loss_db(frequency_hz, pads=False):
    return -20 * np.log10(np.abs(differential_s21(frequency_hz, pads)))


def notch_frequency(pads=False, low=15e9, high=35e9, step=10e6):
    """Frequency of the deepest insertion-loss point between low and high."""
    frequency = np.arange(low, high + step / 2, step)
    return frequency[np.argmax(insertion_loss_db(frequency, pads))]


def trapezoid_spectrum(frequency, start, width, edge):
    """Fourier transform of a unit pulse with linear edges.

    The edges last edge seconds from 0 to 100 %, and their 50 % points are at
    start and start + width.
    """
    frequency = np.asarray(frequency, dtype=float)
    return (width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * (start + width / 2)))


def pulse_response(amplitude=1.0, start=100e-12, width=UNIT_INTERVAL, edge=PULSE_EDGE,
                   pads=True, window=40e-9, band=100e9, step=0.25e-12):
    """Differential load voltage for a pulse from a 2 x 50 ohm source into 2 x 50 ohm.

    amplitude is the source's open-circuit differential step. The response
    is computed on a periodic grid of length window by an inverse FFT of
    S21, with the spectrum set to zero above band. Returns (time, voltage).
    """
    spacing = 1.0 / window
    count = int(round(window / step))
    frequency = np.arange(1, int(band / spacing) + 1) * spacing
    transfer = differential_s21(frequency, pads)

    # The dc bin takes the value of the first bin. The coupling capacitors'
    # corner is near 16 kHz, so they block nothing within the window.
    transfer = np.concatenate(([np.abs(transfer[0])], transfer))
    frequency = np.concatenate(([0.0], frequency))

    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[:len(frequency)] = (amplitude / 2) * transfer * trapezoid_spectrum(frequency, start, width, edge)
    voltage = np.fft.irfft(spectrum, n=count) / step
    time = np.arange(count) * step
    return time, voltage
