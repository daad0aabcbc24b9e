import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from agarin import clocks, pi_code, prbs
from agarin.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "behavioural" / "agarin_behavioural.spice"
DONE_MARKER = "behavioural run complete"
TT = {"vdd": 0.70, "rscale": 1.00, "cscale": 1.00}
SS = {"vdd": 0.665, "rscale": 1.15, "cscale": 1.10}
PERIOD = 125e-12
STEP = 1e-12


class SpiceFailure(RuntimeError):
    pass


def simulate(folder, name, body, control, corner=TT):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    params = " ".join(f"{key}={value}" for key, value in corner.items())
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"{name}: behavioural view check", f".param {params}", f".include {LIBRARY}",
                               *body, ".control", *control, f"echo {DONE_MARKER}", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice reports bad syntax in .control and some aborts with exit code 0
    if done.returncode:
        raise SpiceFailure(f"ngspice exited with {done.returncode} on {deck}")
    if DONE_MARKER not in done.stdout:
        raise SpiceFailure(f"{deck} did not reach its end")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SpiceFailure(f"{deck}: {errors[0].strip()}")
    return log


def printed(log, *names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w\-\(\)\.\[\]]+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceFailure(f"no value printed for {', '.join(missing)}")
    return [values[name] for name in names]


def transient(folder, name, body, stop, vectors):
    data = folder / f"{name}.txt"
    control = [f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata {data.name} " + " ".join(vectors)]
    simulate(folder, name, body, control)
    time, values = read_wrdata(data, stop, vectors=len(vectors))
    return time, values


def rising(time, value, level):
    above = value > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, when):
    return np.interp(when, time, value)


def clock_pulse(name, node, vdd, first_rise, edge=15e-12, period=PERIOD):
    high = period / 2 - edge
    return f"V{name} {node} 0 pulse(0 {vdd} {first_rise:g} {edge:g} {edge:g} {high:g} {period:g})"


def bit_pwl(name, node, bits, first_edge, low, high, edge=5e-12, period=PERIOD):
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        start = first_edge + (index - 1) * period
        points.append((start, points[-1][1]))
        points.append((start + edge, high if bits[index] else low))
    text = " ".join(f"{time:.6g} {level:g}" for time, level in points)
    return f"V{name} {node} 0 pwl({text})"


@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_termination_and_bias(tmp_path, corner):
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0",
            "Xopen open_p open_n open_cm vdd vss agarin_term",
            "Xloaded pad_p pad_n loaded_cm vdd vss agarin_term",
            "Itest 0 pad_p 1m",
            "Xbias bias_ctle bias_pid bias_pie bias_ckb vdd vss agarin_bias",
            "Rctle bias_ctle 0 1k", "Rpid bias_pid 0 1k", "Rpie bias_pie 0 1k", "Rckb bias_ckb 0 1k"]
    control = ["op", "let cm = v(open_cm)", "let pad = v(pad_p) - v(loaded_cm)", "let pad_n = v(pad_n) - v(loaded_cm)",
               "let ctle = v(bias_ctle)", "let pid = v(bias_pid)", "let pie = v(bias_pie)", "let ckb = v(bias_ckb)",
               "print cm pad pad_n ctle pid pie ckb"]
    log = simulate(tmp_path, "term_bias", body, control, corner)
    common, pad, pad_n, ctle, pid, pie, ckb = printed(log, "cm", "pad", "pad_n", "ctle", "pid", "pie", "ckb")

    vdd, rscale = corner["vdd"], corner["rscale"]
    assert common == pytest.approx(0.70 * vdd, abs=1e-4)
    assert pad == pytest.approx(50 * rscale * 1e-3, rel=1e-3)
    assert pad_n == pytest.approx(0.0, abs=1e-9)
    for voltage in (ctle, pid, pie, ckb):
        assert voltage == pytest.approx(1e3 * vdd / (7e3 * rscale), rel=1e-4)


def test_termination_decoupling(tmp_path):
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Xterm pad_p pad_n vcm vdd vss agarin_term",
            "Iprobe 0 vcm dc 0 ac 1"]
    control = ["ac lin 1 100meg 100meg", "let capacitance = imag(1 / v(vcm)) / (2 * pi * 100e6)", "print capacitance"]
    capacitance, = printed(simulate(tmp_path, "term_ac", body, control, SS), "capacitance")
    assert capacitance == pytest.approx(2e-12 * SS["cscale"], rel=1e-3)


def test_ctle_response(tmp_path):
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0",
            "Vp inp 0 dc 0.47 ac 0.5", "Vn inn 0 dc 0.47 ac -0.5",
            "Xctle inp inn outp outn ibias vdd vss agarin_ctle", "Ibias vdd ibias 100u",
            "Vbig_p big_p 0 1.47", "Vbig_n big_n 0 -0.53",
            "Xlimit big_p big_n limit_p limit_n limit_bias vdd vss agarin_ctle", "Ilimit vdd limit_bias 100u"]
    control = ["op", "let common = (v(outp) + v(outn)) / 2", "let limited = v(limit_p) - v(limit_n)",
               "let bias = v(ibias)", "print common limited bias",
               "ac dec 100 10meg 40g", "let gain = db(v(outp) - v(outn))",
               "meas ac dc_db find gain at=10meg", "meas ac zero_db find gain at=2.5g",
               "meas ac peak_db find gain at=8g", "meas ac top_db max gain",
               "print dc_db zero_db peak_db top_db"]
    log = simulate(tmp_path, "ctle", body, control)
    common, limited, bias, dc_db, zero_db, peak_db, top_db = printed(
        log, "common", "limited", "bias", "dc_db", "zero_db", "peak_db", "top_db")

    assert common == pytest.approx(0.48, abs=1e-3)
    assert 0.34 < limited < 0.35
    assert bias == pytest.approx(0.1, rel=1e-3)
    assert dc_db == pytest.approx(-3.0, abs=0.2)
    assert 2.0 < zero_db - dc_db < 4.0
    assert 8.0 <= peak_db - dc_db <= 10.0
    assert top_db - peak_db < 3.0


def test_slicer_decisions(tmp_path):
    vdd = TT["vdd"]
    first_rise = 100e-12
    crossing = first_rise + 7.5e-12
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    cycles = len(bits)
    late = crossing + 6 * PERIOD + 3e-12
    early = crossing + 6 * PERIOD - 3e-12
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", clock_pulse("clk", "clk", vdd, first_rise),
            "Vref ref 0 0.48",
            bit_pwl("data", "data", bits, crossing + PERIOD / 2 - 2.5e-12, 0.47, 0.49),
            "Xslicer data ref clk q qb vdd vss agarin_slicer",
            f"Vlate late 0 pwl(0 0.47 {late:g} 0.47 {late + 1e-12:g} 0.49)",
            "Xlate late ref clk late_q late_qb vdd vss agarin_slicer",
            f"Vearly early 0 pwl(0 0.47 {early:g} 0.47 {early + 1e-12:g} 0.49)",
            "Xearly early ref clk early_q early_qb vdd vss agarin_slicer"]
    stop = crossing + cycles * PERIOD
    time, values = transient(tmp_path, "slicer", body, stop,
                             ["v(clk)", "v(q)", "v(qb)", "v(late_q)", "v(early_q)"])
    clock, q, qb, late_q, early_q = values.T

    edges = rising(time, clock, vdd / 2)
    assert len(edges) == cycles
    assert np.allclose(edges, crossing + PERIOD * np.arange(cycles), atol=0.2e-12)
    settled = edges + 60e-12
    decisions = (sample(time, q, settled) > vdd / 2).astype(int)
    assert decisions.tolist() == bits
    assert np.allclose(sample(time, q, settled) + sample(time, qb, settled), vdd, atol=1e-3)

    # clock to q from the 50 % crossings
    q_rises = rising(time, q, vdd / 2)
    delays = [q_rise - edges[edges < q_rise][-1] for q_rise in q_rises]
    assert len(delays) == sum(1 for before, after in zip([0] + bits, bits) if after > before)
    assert np.allclose(delays, 35e-12, atol=1.5e-12)

    # a change 3 ps after the crossing waits one cycle, 3 ps before it is taken
    assert sample(time, late_q, edges[6] + 60e-12) < 0.1 * vdd
    assert sample(time, late_q, edges[7] + 60e-12) > 0.9 * vdd
    assert sample(time, early_q, edges[5] + 60e-12) < 0.1 * vdd
    assert sample(time, early_q, edges[6] + 60e-12) > 0.9 * vdd


def test_interpolator_codes(tmp_path):
    vdd = TT["vdd"]
    cycles = 12
    stop = clocks.CLOCK_ORIGIN + cycles * PERIOD
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Vhigh high 0 {vdd}", "Vlow low 0 0",
            *clocks.clock_sources(stop)]
    for code in range(pi_code.CODES):
        setting = pi_code.decode(code)
        levels = ["high" if bit else "low" for bit in setting.bits()]
        sign_i = "high" if setting.si else "low"
        sign_q = "high" if setting.sq else "low"
        body.append(f"Ibias{code} vdd bias{code} 100u")
        body.append(f"Xpi{code} ckip ckin ckqp ckqn {' '.join(levels)} {sign_i} {sign_q} bias{code} "
                    f"ckp{code} ckn{code} vdd vss agarin_pi")
    vectors = [f"v(ckp{code})" for code in range(pi_code.CODES)] + ["v(ckn0)"]
    time, values = transient(tmp_path, "pi", body, stop, vectors)

    # last full cycle, well after the line delay
    window = clocks.CLOCK_ORIGIN + (cycles - 3) * PERIOD
    arrivals = []
    for code in range(pi_code.CODES):
        crossings = rising(time, values[:, code], vdd / 2)
        later = crossings[crossings >= window]
        assert len(later) >= 2, f"code {code}: no ckp rising edge after {window:g} s"
        arrivals.append(later[0] - window)
    arrivals = np.array(arrivals)

    steps = np.diff(np.append(arrivals, arrivals[0] + PERIOD))
    steps = (steps + PERIOD / 2) % PERIOD - PERIOD / 2
    assert np.all(steps > 0.8e-12), f"codes not monotonic: {np.round(steps * 1e12, 2)}"
    assert steps.sum() == pytest.approx(PERIOD, abs=1e-15)
    assert np.all(steps < 4.0e-12)
    slope = np.polyfit(np.arange(pi_code.CODES), np.unwrap(arrivals / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD, 1)[0]
    assert slope == pytest.approx(PERIOD / pi_code.CODES, rel=0.02)
    assert arrivals[0] == pytest.approx(20e-12, abs=1.5e-12)
    assert arrivals[16] - arrivals[0] == pytest.approx(PERIOD / 4, abs=1.5e-12)

    complement = values[:, 0] + values[:, -1]
    assert np.allclose(complement, vdd, atol=1e-6)


def divider_clocks(vdd):
    # ckp crosses vdd/2 rising at 107.5 ps + n x 125 ps, ckn 62.5 ps later
    return [clock_pulse("ckp", "ckp", vdd, 100e-12), clock_pulse("ckn", "ckn", vdd, 162.5e-12)]


def test_divider_phases_after_reset(tmp_path):
    vdd = TT["vdd"]
    releases = {"low": 450e-12, "high": 510e-12}
    stop = 2.5e-9
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", *divider_clocks(vdd)]
    vectors = ["v(ckp)", "v(ckn)"]
    for name, release in releases.items():
        body.append(f"Vrstb_{name} rstb_{name} 0 pwl(0 0 {release:g} 0 {release + 10e-12:g} {vdd})")
        outputs = [f"{output}_{name}" for output in ("ck4i", "ck4ib", "ck4q", "ck4qb", "ck2", "ck2b")]
        body.append(f"Xdiv_{name} ckp ckn {' '.join(outputs)} rstb_{name} vdd vss agarin_div")
        vectors += [f"v({output})" for output in outputs]
    time, values = transient(tmp_path, "divider", body, stop, vectors)
    ckp_edges = rising(time, values[:, 0], vdd / 2)
    ckn_edges = rising(time, values[:, 1], vdd / 2)

    for index, (name, release) in enumerate(releases.items()):
        ck4i, ck4ib, ck4q, ck4qb, ck2, ck2b = values[:, 2 + 6 * index:8 + 6 * index].T
        held = time < release
        assert np.all(ck4i[held] < 0.01) and np.all(ck4q[held] < 0.01)
        assert np.all(ck2[held] > vdd - 0.01)
        for true, bar in ((ck4i, ck4ib), (ck4q, ck4qb), (ck2, ck2b)):
            assert np.allclose(true + bar, vdd, atol=1e-3)

        i_edges = rising(time, ck4i, vdd / 2)
        q_edges = rising(time, ck4q, vdd / 2)
        first_ckp = ckp_edges[ckp_edges > release + 5e-12][0]
        assert i_edges[0] - first_ckp == pytest.approx(20e-12, abs=1.5e-12)
        assert np.allclose(np.diff(i_edges), 2 * PERIOD, atol=1e-12)
        count = min(len(i_edges), len(q_edges))
        assert np.allclose(q_edges[:count] - i_edges[:count], PERIOD / 2, atol=1e-12)
        assert np.all(np.isclose(q_edges[:, None] - ckn_edges[None, :], 20e-12, atol=1.5e-12).any(axis=1))

        # ck2 falls 20 ps after the first ck4q rise, then toggles on every ck4q rise
        half_falls = rising(time, vdd - ck2, vdd / 2)
        half_rises = rising(time, ck2, vdd / 2)
        assert half_falls[0] - q_edges[0] == pytest.approx(20e-12, abs=1.5e-12)
        assert half_rises[0] - q_edges[1] == pytest.approx(20e-12, abs=1.5e-12)
        assert np.allclose(np.diff(half_falls), 4 * PERIOD, atol=1e-12)


def check_word_order(time, data, ck4, ck4b, ck2, ck2b, q, vdd, bits):
    """q[0..3] launched on ck2b rise: the bit before and the bit on the last ck4 rise before ck2 rise, then the next two."""
    taken = sorted([(edge, "ck4", int(sample(time, data, edge) > vdd / 2)) for edge in rising(time, ck4, vdd / 2)]
                   + [(edge, "ck4b", int(sample(time, data, edge) > vdd / 2)) for edge in rising(time, ck4b, vdd / 2)])
    half_rises = rising(time, ck2, vdd / 2)
    launches = rising(time, ck2b, vdd / 2)

    words = 0
    for launch in launches:
        if launch + 500e-12 > time[-1] or not np.any(half_rises < launch):
            continue
        previous = half_rises[half_rises < launch][-1]
        last = max(index for index, (edge, phase, _) in enumerate(taken) if edge < previous and phase == "ck4")
        word = taken[last - 1:last + 3]
        assert [phase for _, phase, _ in word] == ["ck4b", "ck4", "ck4b", "ck4"]
        assert word[-1][0] < launch
        expected = [bit for _, _, bit in word]
        settled = [int(sample(time, q[:, k], launch + 40e-12) > vdd / 2) for k in range(4)]
        held = [int(sample(time, q[:, k], launch + 480e-12) > vdd / 2) for k in range(4)]
        assert settled == expected
        assert held == expected
        words += 1
    assert words >= 6

    # the first rank took the bits that were sent, in order
    sent = [bit for _, _, bit in taken]
    assert any(sent[2:18] == bits[start:start + 16] for start in range(len(bits) - 15))

    # every q edge comes 20 ps after a ck2b rise
    for k in range(4):
        for edge in np.concatenate([rising(time, q[:, k], vdd / 2), rising(time, vdd - q[:, k], vdd / 2)]):
            assert np.isclose(edge - launches, 20e-12, atol=1.5e-12).any()


def test_demux_word_order(tmp_path):
    vdd = TT["vdd"]
    release = 450e-12
    bits = prbs.prbs7(40, seed=0x35).tolist()

    # the D0 demux runs on ck4qb/ck4q, edges at 190 ps + n x 125 ps, and the E90 demux on
    # ck4i/ck4ib, edges at 127.5 ps + n x 125 ps, so each pattern changes 62.5 ps before them
    first_edges = {"d0": 190e-12 - PERIOD / 2 - 2.5e-12, "e90": 127.5e-12 - PERIOD / 2 - 2.5e-12}
    clocking = {"d0": ("ck4qb", "ck4q"), "e90": ("ck4i", "ck4ib")}
    stop = 60e-12 + len(bits) * PERIOD
    body = ["Vsupply vdd 0 {vdd}", "Vground vss 0 0", *divider_clocks(vdd),
            f"Vrstb rstb 0 pwl(0 0 {release:g} 0 {release + 10e-12:g} {vdd})",
            "Xdiv ckp ckn ck4i ck4ib ck4q ck4qb ck2 ck2b rstb vdd vss agarin_div"]
    vectors = ["v(ck4i)", "v(ck4ib)", "v(ck4q)", "v(ck4qb)", "v(ck2)", "v(ck2b)"]
    for name, (ck4, ck4b) in clocking.items():
        outputs = [f"{name}_q[{k}]" for k in range(4)]
        body += [bit_pwl(f"data_{name}", f"d_{name}", bits, first_edges[name], 0, vdd),
                 f"Xdemux_{name} d_{name} {ck4} {ck4b} ck2 ck2b {' '.join(reversed(outputs))} vdd vss agarin_demux"]
        vectors += [f"v(d_{name})"] + [f'v("{output}")' for output in outputs]
    time, values = transient(tmp_path, "demux", body, stop, vectors)
    clocks_by_name = dict(zip(["ck4i", "ck4ib", "ck4q", "ck4qb", "ck2", "ck2b"], values[:, :6].T))

    for index, (name, (ck4, ck4b)) in enumerate(clocking.items()):
        columns = values[:, 6 + 5 * index:11 + 5 * index]
        check_word_order(time, columns[:, 0], clocks_by_name[ck4], clocks_by_name[ck4b], clocks_by_name["ck2"],
                         clocks_by_name["ck2b"], columns[:, 1:], vdd, bits)


def test_error_in_run_fails(tmp_path):
    body = ["Vsupply vdd 0 {vdd}", "Rload vdd 0 1k"]
    with pytest.raises(SpiceFailure, match="bad v"):
        simulate(tmp_path, "bad_vector", body, ["op", "print v(vdd[1])"])


def test_run_that_stops_early_fails(tmp_path):
    body = ["Vsupply vdd 0 {vdd}", "Rload vdd 0 1k"]
    with pytest.raises(SpiceFailure, match="did not reach its end"):
        simulate(tmp_path, "early_quit", body, ["op", "quit 0"])


def test_missing_value_fails(tmp_path):
    body = ["Vsupply vdd 0 {vdd}", "Rload vdd 0 1k"]
    log = simulate(tmp_path, "no_print", body, ["op"])
    with pytest.raises(SpiceFailure, match="no value printed"):
        printed(log, "supply")
