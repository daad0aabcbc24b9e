"""ngspice runs of the fitted channel and their comparison with the scikit-rf description."""

import resource
import subprocess
from pathlib import Path

import numpy as np

from agarin import prbs, transmitter
from channel.description import PULSE_EDGE, UNIT_INTERVAL
from channel.fit import SPICE_PATH

NGSPICE = "ngspice"
PULSE_START = 100e-12


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, folder, outputs):
    """Run deck in batch mode in folder and return the CPU seconds it took.

    Every file named in outputs must exist afterwards, because ngspice can
    stop early and still exit with 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([NGSPICE, "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_columns(path, count):
    """Read a wrdata file with a header line and count columns of numbers."""
    path = Path(path)
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SimulationError(f"{path} holds no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers") from error
    if table.ndim != 2 or table.shape[1] != count:
        raise SimulationError(f"{path} has {table.shape[-1]} columns, not {count}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return table


def _header(subcircuit):
    return [
        f"agarin channel bench ({subcircuit})",
        f".include {SPICE_PATH}",
        f"Xchannel txp txn rxp rxn {subcircuit}",
        "Rsourcep srcp txp 50",
        "Rsourcen srcn txn 50",
        "Rloadp rxp 0 50",
        "Rloadn rxn 0 50",
    ]


def ac_s21(folder, pads=True, start=10e6, stop=30e9, points=3000):
    """Differential S21 of the netlist from an ngspice .ac run: (frequency, s21)."""
    subcircuit = "agarin_channel" if pads else "agarin_channel_nopad"
    deck = _header(subcircuit) + [
        "Vsourcep srcp 0 dc 0 ac 1",
        "Vsourcen srcn 0 dc 0 ac 1 180",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {start:g} {stop:g}",
        "let response = v(rxp) - v(rxn)",
        "let response_re = real(response)",
        "let response_im = imag(response)",
        "wrdata ac.txt response_re response_im",
        "quit",
        ".endc",
        ".end",
    ]
    run_ngspice("\n".join(deck) + "\n", folder, ["ac.txt"])
    table = read_columns(Path(folder) / "ac.txt", 3)
    if len(table) != points:
        raise SimulationError(f"the .ac run gave {len(table)} points, not {points}")

    # a 2 V differential source into 100 ohm gives s21 = v(rxp) - v(rxn)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def pulse_source(amplitude, start=PULSE_START, width=UNIT_INTERVAL, edge=PULSE_EDGE):
    """PWL points of one pulse with linear edges, 50 % points at start and start + width."""
    times = [0.0, start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    values = [0.0, 0.0, amplitude, amplitude, 0.0]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in zip(times, values))


def tran_pulse(folder, pads=True, amplitude=1.0, stop=4e-9, step=0.25e-12):
    """Differential load voltage for a one-UI pulse: (time, voltage, cpu seconds).

    amplitude is the source's open-circuit differential step, split evenly
    between the two sides.
    """
    subcircuit = "agarin_channel" if pads else "agarin_channel_nopad"
    deck = _header(subcircuit) + [
        f"Vsourcep srcp 0 pwl({pulse_source(amplitude / 2)})",
        f"Vsourcen srcn 0 pwl({pulse_source(-amplitude / 2)})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let response = v(rxp) - v(rxn)",
        "wrdata tran.txt response",
        "quit",
        ".endc",
        ".end",
    ]
    cpu = run_ngspice("\n".join(deck) + "\n", folder, ["tran.txt"])
    table = read_columns(Path(folder) / "tran.txt", 2)
    if table[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"the transient stopped at {table[-1, 0]:.4g} s, not {stop:.4g} s")
    return table[:, 0], table[:, 1], cpu


def pulse_agreement(time, reference, candidate, span=30 * UNIT_INTERVAL, threshold=0.01):
    """Compare a pulse response with its reference on the same time grid.

    The window opens where the reference first exceeds threshold times its
    peak and lasts span. Returns (peak error, rms difference), both as
    fractions of the reference peak, the first signed.
    """
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if not (time.shape == reference.shape == candidate.shape) or time.ndim != 1 or len(time) < 2:
        raise ValueError("time, reference and candidate must be 1-D arrays of one length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(candidate))):
        raise ValueError("a pulse response holds a value that is not finite")
    peak = reference.max()
    if peak <= 0:
        raise ValueError("the reference pulse has no positive peak")

    start = time[np.argmax(reference > threshold * peak)]
    window = (time >= start) & (time < start + span)
    if time[-1] < start + span:
        raise ValueError("the responses end before the comparison window does")
    peak_error = candidate[window].max() / peak - 1
    rms = np.sqrt(np.mean((candidate[window] - reference[window]) ** 2)) / peak
    return peak_error, rms



def tran_cost(folder, stop=15e-9, max_step=1e-12):
    """CPU seconds and time points of a PRBS7 transient of the channel alone.

    The bench transmitter drives the channel, which is loaded by 50 ohm a side.
    """
    bits = prbs.prbs7(int(stop / UNIT_INTERVAL) + 1)
    deck = [
        "agarin channel cost bench",
        f".include {SPICE_PATH}",
        "Xchannel txp txn rxp rxn agarin_channel",
        "Rloadp rxp 0 50",
        "Rloadn rxn 0 50",
    ] + transmitter.source_lines(bits, common_mode=0.0) + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {max_step:g} {stop:g} 0 {max_step:g}",
        "let response = v(rxp) - v(rxn)",
        "wrdata tran.txt response",
        "quit",
        ".endc",
        ".end",
    ]
    cpu = run_ngspice("\n".join(deck) + "\n", folder, ["tran.txt"])
    table = read_columns(Path(folder) / "tran.txt", 2)
    if table[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"the transient stopped at {table[-1, 0]:.4g} s, not {stop:.4g} s")
    return cpu, len(table)
