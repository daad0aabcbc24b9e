from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import bench_pi, pi_code, spice
from agarin.bench_pi import CODE_GUARD, PERIOD, circular_mean, crossings, wrapped
from agarin.spice import SpiceError

# one-code steps up across the quadrant boundary between codes 15 and 16 and back down, each held for
# one word (eight cycles) because the logic moves a code at most once a word
STEP_CODES = (14, 15, 16, 17, 16, 15, 14)
SETTLE_CYCLES = 8
DWELL_CYCLES = 8
SETTLED_CYCLES = 2
CODE_PS = PERIOD * 1e12 / pi_code.CODES


@dataclass
class StepSettling:
    """Crossing errors (ps) after each one-code step, shape (steps, outputs, cycles), against the new code's
    phase over its last two cycles."""
    codes: tuple
    outputs: tuple
    errors_ps: np.ndarray
    source: str = ""
    cpu_seconds: float = 0.0

    def worst_ps(self):
        """Largest error magnitude in each cycle after a step."""
        return np.max(np.abs(self.errors_ps), axis=(0, 1))

    def values_ps(self):
        return self.errors_ps.ravel()


def step_schedule(codes=STEP_CODES, settle_cycles=SETTLE_CYCLES, dwell_cycles=DWELL_CYCLES):
    changes, ends = bench_pi.schedule(len(codes), settle_cycles, dwell_cycles)
    return changes, ends, ends[-1] + 5e-12


def step_deck(header, netlist, data_file, codes=STEP_CODES):
    """The data interpolator at its own loads, stepped through the codes."""
    changes, _, stop = step_schedule(codes)
    load = bench_pi.pi_loads(None)[0]
    deck = bench_pi.code_deck(header, [netlist], load, list(codes), changes, stop, data_file)
    return deck.replace("agarin_pi curve, codes stepped in one transient",
                        "agarin_pi step, one code a word", 1)


def step_errors(events, changes, ends, codes=STEP_CODES, dwell_cycles=DWELL_CYCLES, settled_cycles=SETTLED_CYCLES,
                guard=CODE_GUARD, period=PERIOD):
    """Error of each crossing after each code change, in ps against the new code's settled phase.

    A crossing within the guard of a change is the old code's, as in the curve measurement. Each
    settled phase must move from the one before by about one code in the direction of the step.
    """
    events = np.sort(np.asarray(events, dtype=float))
    if len(changes) != len(codes) - 1 or len(ends) != len(codes):
        raise ValueError("one change time between each pair of codes and one end a code are needed")
    if any(abs(after - before) != 1 for before, after in zip(codes, codes[1:])):
        raise ValueError("every step must move the code by one")

    def settled(held, code):
        if len(held) < settled_cycles:
            raise SpiceError(f"code {code}: {len(held)} crossings, {settled_cycles} needed")
        return circular_mean(np.mod(held[-settled_cycles:], period), period)

    before = settled(events[events <= ends[0] + guard], codes[0])
    errors = []
    for index, (change, end) in enumerate(zip(changes, ends[1:]), start=1):
        held = events[(events > change + guard) & (events <= end + guard)]
        if len(held) != dwell_cycles:
            raise SpiceError(f"step to code {codes[index]}: {len(held)} crossings, {dwell_cycles} expected")
        if np.any(np.abs(np.diff(held) - period) > period / 4):
            raise SpiceError(f"step to code {codes[index]}: crossings are not one period apart")
        now = settled(held, codes[index])
        moved = wrapped(now - before, period) * 1e12 * np.sign(codes[index] - codes[index - 1])
        if not 0 < moved < 2 * CODE_PS:
            raise SpiceError(f"step to code {codes[index]}: the phase moved {moved:+.2f} ps, not one code "
                             f"({CODE_PS:.2f} ps) in the step's direction")
        errors.append(wrapped(np.mod(held, period) - now, period) * 1e12)
        before = now
    return np.array(errors)


def read_step(waves, changes, ends, codes=STEP_CODES, outputs=bench_pi.OUTPUTS):
    missing = [f"v({output})" for output in outputs if f"v({output})" not in waves]
    if missing or "v(vdd)" not in waves:
        raise SpiceError(f"the step run has no vector {', '.join(missing or ['v(vdd)'])}")
    threshold = 0.5 * float(np.mean(waves["v(vdd)"]))
    found = []
    for output in outputs:
        events = crossings(waves["time"], waves[f"v({output})"], threshold, rising=True)
        try:
            found.append(step_errors(events, changes, ends, codes))
        except SpiceError as error:
            raise SpiceError(f"{output} rise, {error}") from None
    return np.stack(found, axis=1)


def measure(corner, folder, codes=STEP_CODES):
    """Settling of the data interpolator after one-code steps at a corner, from its own transient."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "pi_step.data"
    data.unlink(missing_ok=True)
    changes, ends, stop = step_schedule(codes)
    spice.run(step_deck(corner.header, corner.netlist, data.name, codes), folder, "pi_step")
    errors = read_step(bench_pi.read_waveforms(data, stop), changes, ends, codes)
    return StepSettling(tuple(codes), bench_pi.OUTPUTS, errors,
                        source=f"step deck at {corner.name} in this run (data interpolator at its loads, codes "
                               f"{'-'.join(str(code) for code in codes)}, {DWELL_CYCLES} cycles a code)",
                        cpu_seconds=spice.run_cpu_seconds(folder, "pi_step"))
