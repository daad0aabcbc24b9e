"""Phase interpolator curves: clock arrivals at every code at the real loads, INL, monotonicity and duty cycle."""
import fcntl
import hashlib
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agarin import clocks, pi_code, reset_state, spice
from agarin.spice import SpiceError
from agarin.finfet import with_junctions

PERIOD = clocks.CLOCK_PERIOD
DEGREES_PER_CODE = 360.0 / pi_code.CODES
OUTPUTS = ("ckp", "ckn")

# code sources: a sharp step behind the code resistor and its own capacitor
CODE_RESISTANCE = 1e3
CODE_CAPACITANCE = 10e-15
CODE_STEP = 1e-12

# a one-code step leaves a tail of about 0.2 ps that halves every cycle or so, and the first crossing
# after a change can still be the old code's, so each code dwells three cycles and the last two are timed
SETTLE_CYCLES = 8
DWELL_CYCLES = 3
MEASURE_CYCLES = 2
SETTLED = 0.5e-12
# an edge this soon after a code change still carries the old code, because the code source's own
# RC (1 kohm, 10 fF) is slower than that
CODE_GUARD = 5e-12

# the other interpolator's code on the buffer in a one-interpolator deck: eight units on each pair
OTHER_CODE = 8

# lane names of each interpolator: instance, clock outputs, code-net suffix and bias output
LANE = {"data": ("pid", "ckd", "ckdb", "d", "ibias_pid"), "edge": ("pie", "cke", "ckeb", "e", "ibias_pie")}

# input tail nodes of the measured interpolator and the saturation voltage of its bias diode, whose fin
# density the unit tails share
TAIL_VDSAT = "@n.xpi.nbias[vdssat]"
TAIL_VECTORS = ("v(xpi.ti)", "v(xpi.tq)", "tail_vdsat")

# a longer dwell for studies whose heavier loads settle more slowly; the logic moves a code at most once
# a word (eight cycles), and the sign-off keeps three
DWELL_VARIABLE = "AGARIN_PI_DWELL_CYCLES"


def dwell_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    text = environment.get(DWELL_VARIABLE)
    if text is None:
        return DWELL_CYCLES
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"{DWELL_VARIABLE} must be a whole number of cycles, not {text!r}") from None
    if not MEASURE_CYCLES < value <= 8:
        raise ValueError(f"{DWELL_VARIABLE} = {value} is outside {MEASURE_CYCLES + 1} to 8 cycles")
    return value


@dataclass
class PiCurve:
    """Arrivals in seconds modulo the period from the clock origin, one entry a code, for each output."""
    codes: list
    arrivals: dict
    falls: dict
    supply_current: np.ndarray
    stored: Path = None
    tail_headroom: np.ndarray = None
    spreads: dict = None

    @property
    def mean_supply_current(self):
        return float(np.mean(self.supply_current))

    def edges(self):
        """(name, arrivals) of each output's rise and fall."""
        for output in self.arrivals:
            yield f"{output} rise", self.arrivals[output]
            yield f"{output} fall", self.falls[output]

    def duty_error(self, output):
        """High time minus half the period at each code (s)."""
        return duty_error(self.arrivals[output], self.falls[output])

    def worst_settle(self):
        """(s, edge, code) of the timed crossing farthest from its code's mean over every edge."""
        if not self.spreads or any(len(values) != len(self.codes) for values in self.spreads.values()):
            raise SpiceError("the curve has no settling spread for each of its codes")
        edge = max(self.spreads, key=lambda name: np.max(self.spreads[name]))
        index = int(np.argmax(self.spreads[edge]))
        return float(self.spreads[edge][index]), edge, self.codes[index]


# loads

def pi_loads(corner, data_clocks=OUTPUTS, edge_clocks=OUTPUTS):
    """The data PI drives D0, D180 and the divider; the edge PI drives E270 and E90."""
    slicer = "X{name} slp_{name} sln_{name} {clock} q_{name} qb_{name} vddload 0 agarin_slicer"
    bias = "Vslp_{name} slp_{name} 0 0.48\nVsln_{name} sln_{name} 0 0.47"
    positive, negative = data_clocks
    data = [slicer.format(name="d0", clock=positive), bias.format(name="d0"),
            slicer.format(name="d180", clock=negative), bias.format(name="d180"),
            f"Xdiv {positive} {negative} ck4i ck4ib ck4q ck4qb ck2 ck2b vddload vddload 0 agarin_div"]
    positive, negative = edge_clocks
    edge = [slicer.format(name="e270", clock=positive), bias.format(name="e270"),
            slicer.format(name="e90", clock=negative), bias.format(name="e90")]
    return "\n".join(data) + "\n", "\n".join(edge) + "\n"


# deck

def code_nets(suffix=""):
    """w[15:0], si and sq in port order, with the lane's suffix (wd[15], sid) where one is given."""
    return [f"w{suffix}[{k}]" for k in range(15, -1, -1)] + [f"si{suffix}", f"sq{suffix}"]


def code_sources(codes, change_times, step=CODE_STEP, suffix=""):
    """w[15:0], si and sq stepping through the codes at change_times, each behind its resistor and capacitor."""
    if len(change_times) != len(codes) - 1:
        raise ValueError("one change time is needed between each pair of codes")
    settings = [pi_code.decode(code) for code in codes]
    nets = code_nets(suffix)
    bits = [setting.bits() + [setting.si, setting.sq] for setting in settings]
    lines = [f"* codes {codes[0]} to {codes[-1]}, {len(codes)} steps"]
    for index, net in enumerate(nets):
        level = [row[index] for row in bits]
        points = [f"0 {'{vdd}' if level[0] else '0'}"]
        for previous, now, time in zip(level, level[1:], change_times):
            if now != previous:
                points.append(f"{time * 1e12:.3f}p {'{vdd}' if previous else '0'}")
                points.append(f"{(time + step) * 1e12:.3f}p {'{vdd}' if now else '0'}")
        name = net.replace("[", "").replace("]", "")
        body = "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))
        lines.append(f"Vcode_{name} code_{name} 0 PWL({body})")
        lines.append(f"Rcode_{name} code_{name} {net} {CODE_RESISTANCE:g}")
        lines.append(f"Ccode_{name} {net} 0 {CODE_CAPACITANCE * 1e15:g}f")
    return lines


def fixed_code(prefix, code):
    """Static code levels through 1 kohm, and the net of each of w[15:0], si and sq in port order."""
    setting = pi_code.decode(code)
    levels = setting.bits() + [setting.si, setting.sq]
    lines = [f"V{prefix}_one {prefix}_one_source 0 {{vdd}}", f"R{prefix}_one {prefix}_one_source {prefix}_one 1k",
             f"R{prefix}_zero {prefix}_zero 0 1k"]
    return lines, [f"{prefix}_one" if level else f"{prefix}_zero" for level in levels]


def buffer_lines(header, netlists, stop, interpolator_biases):
    """Includes, the load and bias supplies, the bias block, the bench clocks and the clock buffer."""
    lines = [f".include {Path(header).resolve()}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += ["", "* supplies and bias", "Vddload vddload 0 {vdd}", "Vddbias vddbias 0 {vdd}",
              "Vddbuffer vddbuffer 0 {vdd}",
              f"Xbias ibias_ctle {' '.join(interpolator_biases)} ibias_buffer vddbias 0 agarin_bias",
              with_junctions("Nctle ibias_ctle ibias_ctle 0 0 nmos_lvt nfin=400 l=20n"), ""]
    lines += clocks.clock_sources(stop)
    lines += ["", "Xbuffer ckip ckin ckqp ckqn bufip bufin bufqp bufqn ibias_buffer vddbuffer 0 agarin_ckbuf"]
    return lines


def start_lines(netlists, loads, clocks):
    """The loads' TSPC storage nodes and slicer latches at their reset state, so that no node needs a shunt.

    The interpolator outputs sit low at the operating point, and the divider runs (rstb on vddload).
    """
    instances = [line for load in loads for line in load.splitlines() if line[:1] in "Xx"]
    if not instances:
        return []
    text = "\n".join(Path(netlist).read_text() for netlist in netlists)
    levels = {"vddload": 1, **{net: 0 for pair in clocks for net in pair}}
    state = reset_state.start_state(text, instances, levels, clocks)
    return ["* start: TSPC storage nodes and slicer SR latch outputs at their reset state by .ic, the other "
            "flop nodes by .nodeset, for the interpolator outputs low at t = 0"] + state.lines()


def run_lines(saved, lets, vectors, nodesets, stop, data_file, step, start=()):
    # start the operating point with each output latch in one state, because the search from no guess
    # failed at ff_cold on a netlist one gate connection away from this one
    lines = [f".save {' '.join(saved)}", f".tran {step * 1e12:g}p {stop * 1e12:.3f}p 0 {step * 1e12:g}p",
             ".option method=gear", f".nodeset {' '.join(nodesets)}", *start, "",
             ".control", "set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"let {name} = {value}" for name, value in lets]
    lines += [f"wrdata {data_file} {' '.join(vectors)}", f"echo {spice.DONE}", ".endc", ".end", ""]
    return lines


def code_deck(header, netlists, load, codes, change_times, stop, data_file, outputs=OUTPUTS, cell="agarin_pi",
              step=1e-12):
    """One interpolator stepping through the codes, with the lane's other one held on the buffer."""
    pins = code_nets() + ["ibias ckp ckn vdd 0"]
    lines = ["agarin_pi curve, codes stepped in one transient"]
    lines += buffer_lines(header, netlists, stop, ["ibias", "ibias_other"])
    lines += ["Vdd vdd 0 {vdd}", ""] + code_sources(codes, change_times)
    lines += ["", f"Xpi {' '.join(['bufip bufin bufqp bufqn'] + pins)} {cell}", ""]

    # the lane's other interpolator, with eight units on each pair, so that the buffer drives both
    levels, nets = fixed_code("other", OTHER_CODE)
    lines += [f"* the lane's other interpolator on the buffer, held at code {OTHER_CODE}"] + levels
    lines += [f"Xother bufip bufin bufqp bufqn {' '.join(nets)} ibias_other other_ckp other_ckn vddload 0 {cell}"]
    lines += ["", "* clock loads", load.strip(), ""]
    probes = [f"v({output})" for output in outputs] + ["v(vdd)", "i(vdd)"]
    lines += run_lines(probes + list(TAIL_VECTORS[:-1]) + [TAIL_VDSAT], [("tail_vdsat", TAIL_VDSAT)],
                       probes + list(TAIL_VECTORS), ["v(ckp)=0", "v(ckn)={vdd}"], stop, data_file, step,
                       start_lines(netlists, [load], [outputs]))
    return "\n".join(lines)


def curve_vectors(name):
    """Vectors of one interpolator in a deck of both: outputs by port, supply voltage and current, and tails."""
    instance, positive, negative = LANE[name][:3]
    outputs = {"ckp": f"v({positive})", "ckn": f"v({negative})"}
    tails = (f"v(x{instance}.ti)", f"v(x{instance}.tq)", f"{instance}_tail_vdsat")
    return outputs, (f"v(vdd{instance})", f"i(vdd{instance})"), tails


def tail_vdsat(instance):
    return f"@n.x{instance}.nbias[vdssat]"


def curves_deck(header, netlists, codes, change_times, stop, data_file, cell="agarin_pi", step=1e-12):
    """Both interpolators of the lane on the buffer, each stepping through the codes at its own loads."""
    lines = ["agarin_pi curves, data and edge interpolators stepped together in one transient"]
    lines += buffer_lines(header, netlists, stop, [LANE[name][4] for name in LANE])
    loads = dict(zip(LANE, pi_loads(None, *(LANE[name][1:3] for name in LANE))))
    saved, lets, vectors, nodesets = [], [], [], []
    for name, (instance, positive, negative, suffix, bias) in LANE.items():
        pins = code_nets(suffix) + [bias, positive, negative, f"vdd{instance}", "0"]
        lines += ["", f"* {name} interpolator", f"Vdd{instance} vdd{instance} 0 {{vdd}}"]
        lines += code_sources(codes, change_times, suffix=suffix)
        lines += [f"X{instance} {' '.join(['bufip bufin bufqp bufqn'] + pins)} {cell}", loads[name].strip()]
        outputs, supply, tails = curve_vectors(name)
        probes = list(outputs.values()) + list(supply)
        saved += probes + list(tails[:-1]) + [tail_vdsat(instance)]
        lets.append((tails[-1], tail_vdsat(instance)))
        vectors += probes + list(tails)
        nodesets += [f"v({positive})=0", f"v({negative})={{vdd}}"]
    start = start_lines(netlists, loads.values(), [LANE[name][1:3] for name in LANE])
    lines += [""] + run_lines(saved, lets, vectors, nodesets, stop, data_file, step, start)
    return "\n".join(lines)


def read_waveforms(path, stop):
    """Columns of an ngspice wrdata file by vector name; a short or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no waveform file")
    text = path.read_text(errors="replace").splitlines()
    if len(text) < 3:
        raise SpiceError(f"{path}: waveform file is empty")
    names = text[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path}: garbled waveform file ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time":
        raise SpiceError(f"{path}: columns do not match the header {names}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: waveform file holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: time does not increase")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise SpiceError(f"{path}: run ends at {data[-1, 0] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    return {name: data[:, index] for index, name in enumerate(names)}


# measurement

def crossings(time, value, threshold, rising=True):
    """Interpolated threshold crossings in one direction."""
    signed = (value - threshold) if rising else (threshold - value)
    index = np.nonzero((signed[:-1] < 0) & (signed[1:] >= 0))[0]
    fraction = -signed[index] / (signed[index + 1] - signed[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def circular_mean(phases, period=PERIOD):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases) / period)))
    mean = np.mod(angle / (2 * np.pi) * period, period)
    return 0.0 if mean >= period else mean


def wrapped(difference, period=PERIOD):
    return np.mod(np.asarray(difference) + period / 2, period) - period / 2


def code_arrivals(events, ends, measure_cycles=MEASURE_CYCLES, period=PERIOD, origin=clocks.CLOCK_ORIGIN,
                  tolerance=SETTLED, guard=CODE_GUARD):
    """Arrival of one edge at each code, modulo the period from the origin (see code_phases)."""
    return code_phases(events, ends, measure_cycles, period, origin, tolerance, guard)[0]


def code_phases(events, ends, measure_cycles=MEASURE_CYCLES, period=PERIOD, origin=clocks.CLOCK_ORIGIN,
                tolerance=SETTLED, guard=CODE_GUARD):
    """Arrival of one edge at each code, and the largest distance of a timed crossing from it.

    Code k holds from ends[k - 1] (the start of the run for k = 0) up to and including ends[k], each
    moved later by the guard, and is timed on its last measure_cycles crossings in that span,
    wherever they fall in the period. The
    last must come within a period of the change, each must follow the one before by a period, and
    their phases must agree within tolerance, or the code has not settled. With tolerance None the
    spread is only returned, for a bench that judges it as a row of its own.
    """
    events = np.sort(np.asarray(events, dtype=float))
    ends = np.asarray(ends, dtype=float)
    if measure_cycles < 2:
        raise ValueError("a settled arrival needs at least two crossings")
    if np.any(np.diff(ends) < measure_cycles * period):
        raise ValueError("each code must hold for at least the timed cycles")

    arrivals, spreads = [], []
    start = -np.inf
    for code, end in enumerate(ends):
        held = events[(events > start) & (events <= end + guard)]
        if len(held) < measure_cycles:
            raise SpiceError(f"code {code}: {len(held)} crossings before {end * 1e12:.1f} ps, "
                             f"{measure_cycles} needed")
        timed = held[-measure_cycles:]
        if end - timed[-1] > period:
            raise SpiceError(f"code {code}: no crossing in the period before {end * 1e12:.1f} ps")
        if np.any(np.abs(np.diff(timed) - period) > period / 4):
            raise SpiceError(f"code {code}: crossings {', '.join(f'{t * 1e12:.2f}' for t in timed)} ps "
                             f"are not one period apart")
        phases = np.mod(timed - origin, period)
        mean = circular_mean(phases, period)
        spread = np.max(np.abs(wrapped(phases - mean, period)))
        if tolerance is not None and spread > tolerance:
            raise SpiceError(f"code {code}: arrival moves by {spread * 1e12:.2f} ps before "
                             f"{end * 1e12:.1f} ps, not settled")
        arrivals.append(mean)
        spreads.append(spread)
        start = end + guard
    return np.array(arrivals), np.array(spreads)


def tail_headroom(time, tails, vdsat, ends, measure_cycles=MEASURE_CYCLES, period=PERIOD):
    """Lowest Vds of the input tails less the highest vdsat (V) over each code's timed cycles."""
    time = np.asarray(time, dtype=float)
    tails = [np.asarray(tail, dtype=float) for tail in tails]
    vdsat = np.asarray(vdsat, dtype=float)
    if not tails or any(array.shape != time.shape for array in tails + [vdsat]):
        raise SpiceError("tail voltages and vdsat must match the time axis")
    if not all(np.all(np.isfinite(array)) for array in tails + [vdsat]):
        raise SpiceError("tail voltages or vdsat hold values that are not finite")
    lowest = np.min(tails, axis=0)
    found = []
    for code, end in enumerate(ends):
        window = (time >= end - measure_cycles * period) & (time <= end)
        if not np.any(window):
            raise SpiceError(f"code {code}: no tail samples before {end * 1e12:.1f} ps")
        found.append(lowest[window].min() - vdsat[window].max())
    return np.array(found)


def duty_error(rises, falls, period=PERIOD):
    """High time minus half the period, from rise and fall arrivals of the same output."""
    return np.mod(np.asarray(falls) - np.asarray(rises), period) - period / 2


def inl_profile(arrivals, period=PERIOD):
    """Phase error of each code (deg) about the best-fit line of slope 360/64 deg a code, and the steps (s).

    Each step, the wrap from code 63 to 0 included, is folded into (-T/2, T/2].
    """
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.shape != (pi_code.CODES,) or not np.all(np.isfinite(arrivals)):
        raise ValueError(f"a curve needs {pi_code.CODES} finite arrival times")
    steps = wrapped(np.roll(arrivals, -1) - arrivals, period)
    steps[steps == -period / 2] = period / 2
    phase = np.concatenate([[0.0], np.cumsum(steps[:-1])]) * 360.0 / period
    residual = phase - DEGREES_PER_CODE * np.arange(pi_code.CODES)
    return residual - np.mean(residual), steps


def curve_metrics(arrivals, period=PERIOD):
    """INL (deg, worst magnitude), the count of steps that are not positive, and the steps."""
    residual, steps = inl_profile(arrivals, period)
    return float(np.max(np.abs(residual))), int(np.count_nonzero(steps <= 0)), steps


def schedule(count, settle_cycles=SETTLE_CYCLES, dwell_cycles=DWELL_CYCLES, period=PERIOD,
             origin=clocks.CLOCK_ORIGIN):
    """Code change times and the end of each code's dwell.

    Codes change half a period after a rising crossing of ckip, and the first code gets
    settle_cycles more than the others.
    """
    ends = origin + period / 2 + (settle_cycles + dwell_cycles * np.arange(1, count + 1)) * period
    return ends[:-1], ends


# shared curves

SOURCES = ("bench_pi.py", "clocks.py", "pi_code.py", "spice.py")


def subcircuits(netlists):
    """Each .subckt block of the netlists, by name."""
    found = {}
    for netlist in netlists:
        name, lines = None, []
        for line in Path(netlist).read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt" and len(words) > 1:
                name, lines = words[1], [line]
            elif name is not None:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    found[name] = "\n".join(lines)
                    name = None
        if name is not None:
            raise SpiceError(f"{netlist}: .subckt {name} has no .ends")
    return found


def instantiated(text):
    """Subcircuit names of the X lines of a netlist text."""
    names = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "Xx":
            names.add(words[-1])
    return names


def deck_key(deck, header, netlists):
    """A key of what a deck simulates: its own lines, the header and each subcircuit it reaches."""
    cells = subcircuits(netlists)
    own = "\n".join(line for line in deck.splitlines() if not line.lower().startswith(".include"))
    reached, pending = {}, instantiated(own)
    while pending:
        name = pending.pop()
        if name in reached:
            continue
        if name not in cells:
            raise SpiceError(f"the deck uses {name}, which no netlist defines")
        reached[name] = cells[name]
        pending |= instantiated(cells[name]) - set(reached)
    digest = hashlib.sha256(Path(header).read_bytes())
    digest.update(own.encode())
    for name in sorted(reached):
        digest.update(reached[name].encode())
    here = Path(__file__).resolve().parent
    for source in SOURCES:
        digest.update((here / source).read_bytes())
    return digest.hexdigest()[:20]


def simulate_shared(deck, header, netlists, folder, data, store, earlier=(), name="pi_curve"):
    """Run a curve deck once for every bench of a sign-off run that needs it.

    The first bench to take the lock simulates and leaves the waveform file in the store, and
    the others copy it. earlier names finished stores that are only read, such as the main run's
    beside a fault's run. Returns the stored file when it was simulated by another bench.
    """
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck, header, netlists)
    for other in earlier:
        kept = Path(other) / f"{key}.data"
        if kept.is_file():
            shutil.copyfile(kept, data)
            return kept
    kept = store / f"{key}.data"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file():
            shutil.copyfile(kept, data)
            return kept
        spice.run(deck, folder, name)
        partial = store / f"{key}.partial"
        shutil.copyfile(data, partial)
        partial.rename(kept)
        return None


def curve_schedule(codes, settle_cycles, dwell_cycles, measure_cycles):
    codes = list(range(pi_code.CODES)) if codes is None else [int(code) for code in codes]
    if dwell_cycles is None:
        dwell_cycles = dwell_from_environment()
        if dwell_cycles != DWELL_CYCLES:
            print(f"interpolator curve: {dwell_cycles} cycles a code from {DWELL_VARIABLE}, the last {measure_cycles} timed")
    if not 2 <= measure_cycles < dwell_cycles:
        raise ValueError("each code needs at least one cycle to settle before two or more are timed")
    changes, ends = schedule(len(codes), settle_cycles, dwell_cycles)
    return codes, changes, ends, ends[-1] + 5e-12


def run_curve_deck(deck, header, netlists, folder, data, name, store, earlier):
    if store is None:
        spice.run(deck, folder, name)
        return None
    return simulate_shared(deck, header, netlists, folder, data, store, earlier, name)


def read_curve(waves, data, codes, ends, measure_cycles, outputs, supply, tails, label="", tolerance=SETTLED):
    """One interpolator's curve from the waveforms of a run, by the names of its vectors.

    outputs maps each port (ckp, ckn) to its vector, supply is the vdd pin's voltage and current, and
    tails are the two input tail nodes and the bias diode's vdsat.
    """
    where = f"{data}: {label}" if label else f"{data}: "
    wanted = list(outputs.values()) + list(supply) + list(tails)
    missing = [name for name in wanted if name not in waves]
    if missing:
        raise SpiceError(f"{where}no vector {', '.join(missing)}")

    time = waves["time"]
    threshold = 0.5 * float(np.mean(waves[supply[0]]))
    arrivals, falls, spreads = {}, {}, {}
    for output, vector in outputs.items():
        for rising, found in ((True, arrivals), (False, falls)):
            edge = f"{output} {'rise' if rising else 'fall'}"
            try:
                found[output], spreads[edge] = code_phases(crossings(time, waves[vector], threshold, rising), ends,
                                                           measure_cycles, tolerance=tolerance)
            except SpiceError as error:
                raise SpiceError(f"{where}{edge}, {error}") from None

    current = []
    for end in ends:
        window = (time >= end - measure_cycles * PERIOD) & (time <= end)
        current.append(-np.trapezoid(waves[supply[1]][window], time[window]) / (time[window][-1] - time[window][0]))

    try:
        headroom = tail_headroom(time, [waves[name] for name in tails[:-1]], waves[tails[-1]], ends, measure_cycles)
    except SpiceError as error:
        raise SpiceError(f"{where}tail headroom, {error}") from None
    return PiCurve(codes, arrivals, falls, np.array(current), tail_headroom=headroom, spreads=spreads)


def pi_curve(header, netlists, folder, load, outputs=OUTPUTS, codes=None, settle_cycles=SETTLE_CYCLES,
             dwell_cycles=None, measure_cycles=MEASURE_CYCLES, cell="agarin_pi", step=1e-12, store=None,
             earlier=()):
    """Rise and fall arrivals of each output of one interpolator at every code, from one transient.

    load is SPICE text on the nets ckp, ckn, vddload (its own supply, so that the cell's current
    excludes it) and 0. The supply current is the mean of the vdd pin over each code's timed cycles.
    With a store folder, the transient is shared with the other benches that use the same store.
    """
    folder = Path(folder)
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    codes, changes, ends, stop = curve_schedule(codes, settle_cycles, dwell_cycles, measure_cycles)

    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "pi_curve.data"
    data.unlink(missing_ok=True)
    deck = code_deck(header, netlists, load, codes, changes, stop, data.name, outputs, cell, step)
    stored = run_curve_deck(deck, header, netlists, folder, data, "pi_curve", store, earlier)
    waves = read_waveforms(data, stop)
    curve = read_curve(waves, data, codes, ends, measure_cycles, {output: f"v({output})" for output in outputs},
                       ("v(vdd)", "i(vdd)"), TAIL_VECTORS)
    curve.stored = stored
    return curve


def pi_curves(header, netlists, folder, codes=None, settle_cycles=SETTLE_CYCLES, dwell_cycles=None,
              measure_cycles=MEASURE_CYCLES, cell="agarin_pi", step=1e-12, store=None, earlier=(), tolerance=SETTLED):
    """The data and edge curves, by name, from one transient in which both interpolators step together.

    Each interpolator drives its own loads (pi_loads) and has its own code sources and vdd source, so
    its supply current is that of its own pin. With a store folder, the transient is shared with the
    other benches that use the same store, and each curve's stored names the file.
    """
    folder = Path(folder)
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    codes, changes, ends, stop = curve_schedule(codes, settle_cycles, dwell_cycles, measure_cycles)

    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "pi_curves.data"
    data.unlink(missing_ok=True)
    deck = curves_deck(header, netlists, codes, changes, stop, data.name, cell, step)
    stored = run_curve_deck(deck, header, netlists, folder, data, "pi_curves", store, earlier)
    waves = read_waveforms(data, stop)
    curves = {}
    for name in LANE:
        curves[name] = read_curve(waves, data, codes, ends, measure_cycles, *curve_vectors(name),
                                  label=f"{name} interpolator, ", tolerance=tolerance)
        curves[name].stored = stored
    return curves


# the codes in two transients side by side, each settling from its own operating point before its
# first code, so that a corner's curves take half the wall time of one transient
PARTS = 2


def merge_curves(pieces):
    """One curve from the curves of consecutive code ranges, in order."""
    if not pieces:
        raise ValueError("no curve pieces")
    outputs = set(pieces[0].arrivals)
    if any(set(piece.arrivals) != outputs or set(piece.falls) != outputs for piece in pieces):
        raise ValueError("the curve pieces do not hold the same outputs")
    codes = [code for piece in pieces for code in piece.codes]
    if len(set(codes)) != len(codes):
        raise ValueError("the curve pieces overlap in their codes")

    def joined(values):
        return np.concatenate([np.atleast_1d(np.asarray(value, dtype=float)) for value in values])

    spreads = None
    if all(piece.spreads for piece in pieces):
        spreads = {edge: joined([piece.spreads[edge] for piece in pieces]) for edge in pieces[0].spreads}
    headroom = None
    if all(piece.tail_headroom is not None for piece in pieces):
        headroom = joined([piece.tail_headroom for piece in pieces])
    stored = [piece.stored for piece in pieces if piece.stored is not None]
    return PiCurve(codes,
                   {output: joined([piece.arrivals[output] for piece in pieces]) for output in outputs},
                   {output: joined([piece.falls[output] for piece in pieces]) for output in outputs},
                   joined([piece.supply_current for piece in pieces]),
                   stored=stored or None, tail_headroom=headroom, spreads=spreads)


def part_folders(folder, parts=PARTS):
    return [Path(folder) / f"part{index + 1}" for index in range(parts)]


def pi_curves_in_parts(header, netlists, folder, parts=PARTS, codes=None, **options):
    """pi_curves() over the codes split into `parts` consecutive ranges, one transient each, run side by side."""
    codes = list(range(pi_code.CODES)) if codes is None else [int(code) for code in codes]
    if not 1 <= parts <= len(codes):
        raise ValueError(f"cannot split {len(codes)} codes into {parts} parts")
    ranges = [list(map(int, chunk)) for chunk in np.array_split(codes, parts)]
    with ThreadPoolExecutor(max_workers=parts) as pool:
        futures = [pool.submit(pi_curves, header, netlists, part, codes=chunk, **options)
                   for part, chunk in zip(part_folders(folder, parts), ranges)]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {name: merge_curves([result[name] for result in results]) for name in LANE}


def picoseconds(arrivals, period=PERIOD):
    values = np.mod(np.asarray(arrivals, dtype=float) * 1e12, period * 1e12)
    values[values >= period * 1e12] = 0.0
    return values


def model_curves(data, edge):
    """Clock-pin rises of both interpolators in ps, named and ordered as the model's block set takes them.

    D0 and E270 fire on ckp rise, D180 and E90 on ckn rise, which lags ckp fall by 1 to 2 ps.
    """
    for curve, name in ((data, "data"), (edge, "edge")):
        if curve.codes != list(range(pi_code.CODES)):
            raise ValueError(f"the {name} curve does not hold codes 0 to {pi_code.CODES - 1}")
    return {"data_rise_ps": picoseconds(data.arrivals["ckp"]), "data_fall_ps": picoseconds(data.arrivals["ckn"]),
            "edge_rise_ps": picoseconds(edge.arrivals["ckp"]), "edge_fall_ps": picoseconds(edge.arrivals["ckn"])}
