import random
import shutil
import subprocess
from pathlib import Path

import pytest

from agarin import pi_code, prbs

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = Path(__file__).resolve().parent / "cases"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def simulate(bench, folder, plusargs=(), rtl=None):
    folder = Path(folder)
    image = folder / f"{bench}.vvp"
    sources = sorted(str(path) for path in Path(rtl or RTL).glob("*.sv"))
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", bench, *sources, str(CASES / f"{bench}.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout.splitlines()


def records(lines, tag):
    rows = [line.split()[1:] for line in lines if line.startswith(tag + " ")]
    assert rows, f"no '{tag}' lines in the simulation output"
    return rows


def write_hex(path, values, digits):
    Path(path).write_text("".join(f"{value:0{digits}x}\n" for value in values))


def bits_to_words(bits):
    return [sum(int(bit) << i for i, bit in enumerate(bits[k:k + 16])) for k in range(0, len(bits) - 15, 16)]


def word_bits(word):
    return [(word >> i) & 1 for i in range(16)]


# interpolator decode

def pi_trace(tmp_path, codes):
    write_hex(tmp_path / "codes.hex", codes, 2)
    lines = simulate("rtl_pi_decode_tb", tmp_path, [f"+codes={tmp_path / 'codes.hex'}", f"+count={len(codes)}"])
    return [(int(clk), int(code), int(w, 16), int(si), int(sq)) for clk, code, w, si, sq in records(lines, "pi")]


def test_pi_decode_matches_code_table(tmp_path):
    held = [code for code in range(64) for _ in range(3)]
    trace = pi_trace(tmp_path, held)
    checked = 0
    for code in range(64):
        # last line while code is still applied: a fall, a full word after the code was taken
        rows = [row for row in trace if row[1] == code and row[0] == 0]
        assert len(rows) >= 2, f"code {code} was not held long enough"
        _, _, w, si, sq = rows[-1]
        expected = pi_code.decode(code)
        assert (w, si, sq) == (expected.w, expected.si, expected.sq), f"code {code}"
        checked += 1
    assert checked == 64


def pair_weights(w):
    i_weight = bin(w).count("1")
    return i_weight, 16 - i_weight


def walk(codes, target):
    while codes[-1] != target:
        codes.append((codes[-1] + (1 if (target - codes[-1]) % 64 < 32 else -1)) % 64)


def test_pi_decode_changes_sign_only_without_weight(tmp_path):
    codes = [0]
    for _ in range(2):
        for target in (16, 32, 48, 63, 0):
            walk(codes, target)
    for _ in range(2):
        for target in (48, 32, 16, 0):
            walk(codes, target)
    for boundary in (0, 16, 32, 48):
        walk(codes, boundary)
        for delta in (-1, 1, 1, -1, -1, 0, 1, 1, 0, -1, -1, 0, 1, -1, 1, 0, 0, -1):
            codes.append((codes[-1] + delta) % 64)
    assert all(min((a - b) % 64, (b - a) % 64) <= 1 for a, b in zip(codes, codes[1:]))
    trace = pi_trace(tmp_path, codes)
    sign_changes = 0
    for before, after in zip(trace, trace[1:]):
        w0, w1 = before[2], after[2]
        for w in (w0, w1):
            assert w & (w + 1) == 0, f"w {w:04x} is not a thermometer code"
        assert abs(bin(w0).count("1") - bin(w1).count("1")) <= 1
        i0, q0 = pair_weights(w0)
        i1, q1 = pair_weights(w1)
        if before[3] != after[3]:
            assert i0 == 0 and i1 == 0, f"si changed with I weight {i0} -> {i1}"
            sign_changes += 1
        if before[4] != after[4]:
            assert q0 == 0 and q1 == 0, f"sq changed with Q weight {q0} -> {q1}"
            sign_changes += 1
        if w0 != w1 and (before[3] != after[3] or before[4] != after[4]):
            pytest.fail("a weight and a sign changed on the same edge")
    assert sign_changes >= 8


# PRBS generator and checker

@pytest.mark.parametrize("order", [7, 15])
def test_prbs_generator_sequence(tmp_path, order):
    words = 40
    lines = simulate("rtl_prbs_gen_tb", tmp_path, [f"+order={order}", f"+words={words}"])
    produced = [int(row[0], 16) for row in records(lines, "word")]
    expected = bits_to_words(prbs.sequence(order, 16 * words))
    assert produced == expected


def check_stream(tmp_path, order, bits):
    words = bits_to_words(bits)
    write_hex(tmp_path / "words.hex", words, 4)
    lines = simulate("rtl_prbs_chk_tb", tmp_path, [f"+words={tmp_path / 'words.hex'}", f"+count={len(words)}", f"+order={order}"])
    rows = [tuple(int(value) for value in row) for row in records(lines, "check")]
    assert len(rows) == len(words) + 3
    return rows


@pytest.mark.parametrize("order", [7, 15])
def test_checker_syncs_on_clean_stream(tmp_path, order):
    rows = check_stream(tmp_path, order, prbs.sequence(order, 16 * 100, seed=0x35))
    synced_at = next(index for index, errors, synced, count in rows if synced)
    # 64 clean words, after the first word whose history is still empty
    assert 64 <= synced_at <= 68
    # row n reports the errors of word n - 2, and word 0 has no history
    assert all(errors == 0 for index, errors, synced, count in rows[3:100])
    assert rows[99][2] == 1 and rows[99][3] == 0


def isolated_one(bits, start, order):
    """First one at or after start whose flip leaves every run of zeros shorter than the order."""
    for index in range(start, len(bits)):
        if bits[index] != 1:
            continue
        left = right = 0
        while bits[index - 1 - left] == 0:
            left += 1
        while bits[index + 1 + right] == 0:
            right += 1
        if left + 1 + right < order:
            return index
    raise AssertionError("no isolated one")


@pytest.mark.parametrize("order,start", [(7, 16 * 80 + 5), (15, 16 * 90 + 11)])
def test_checker_counts_three_errors_for_one_line_error(tmp_path, order, start):
    bits = prbs.sequence(order, 16 * 120, seed=0x35).copy()
    flipped = isolated_one(bits, start, order)
    bits[flipped] ^= 1
    rows = check_stream(tmp_path, order, bits)
    assert rows[119][2] == 1
    assert rows[119][3] == 3
    assert sum(errors for index, errors, synced, count in rows[70:120]) == 3


@pytest.mark.parametrize("order", [7, 15])
def test_checker_flags_a_run_of_zeros(tmp_path, order):
    bits = list(prbs.sequence(order, 16 * 100, seed=0x35)) + [0] * (16 * 10)
    rows = check_stream(tmp_path, order, bits)
    assert rows[99][2] == 1
    # row n reports word n - 2; every bit from the order-th zero on is an error
    assert rows[102][1] >= 16 - order + 1
    dead = rows[103:112]
    assert all(errors == 16 for index, errors, synced, count in dead)
    assert all(synced == 0 for index, errors, synced, count in dead)
    # ERRORS adds each word's errors a word after they are counted
    assert rows[112][3] >= 16 * 9


def test_checker_zero_run_one_short_of_the_order_is_clean(tmp_path):
    # PRBS7 carries runs of six zeros, which must not count
    bits = prbs.sequence(7, 16 * 100, seed=0x7F)
    text = "".join(str(bit) for bit in bits)
    assert "000000" in text and "0000000" not in text
    rows = check_stream(tmp_path, 7, bits)
    assert sum(errors for index, errors, synced, count in rows[3:100]) == 0


# deserialiser bus order

def bus_words(data, edges):
    """2 GHz bus words in the datasheet's bus order; edge s lies between data s and s + 1."""
    words = []
    for start in range(8, len(data) - 8, 8):
        q = 0
        for m in range(4):
            q |= data[start + 2 * m] << m
            q |= edges[start + 2 * m] << (4 + m)
            q |= data[start + 2 * m + 1] << (8 + m)
        for m in range(3):
            q |= edges[start + 2 * m + 1] << (13 + m)
        q |= edges[start - 1] << 12
        words.append(q)
    return words


def test_deser_bus_order(tmp_path):
    generator = random.Random(7)
    data = [generator.randrange(2) for _ in range(8 * 64)]
    edges = [generator.randrange(2) for _ in range(8 * 64)]
    bus = bus_words(data, edges)
    write_hex(tmp_path / "bus.hex", bus, 4)
    lines = simulate("rtl_deser_tb", tmp_path, [f"+bus={tmp_path / 'bus.hex'}", f"+count={len(bus)}"])
    rows = [(int(data_word, 16), int(edge_word, 16)) for _, data_word, edge_word in records(lines, "deser")]
    assert len(rows) >= 20

    # the first bus word starts at serial bit 8; find where the word clock framed it
    def expected(base):
        data_word = sum(data[base + j] << j for j in range(16))
        edge_word = sum(edges[base + j] << j for j in range(15)) | edges[base - 1] << 15
        return data_word, edge_word

    matches = [start for start in range(8, 8 * 16, 8) if rows[2] == expected(start)]
    assert len(matches) == 1, "no unique framing of the bus in the deserialised words"
    for k, row in enumerate(rows[2:-2]):
        assert row == expected(matches[0] + 16 * k), f"word {k}"


# phase detector

def test_bbpd_votes_later_for_an_early_clock(tmp_path):
    generator = random.Random(3)
    words = []
    for case in range(7):
        data = [generator.randrange(2) for _ in range(16)]
        if case < 2:
            edges = [data[s] for s in range(16)]                  # sample before the transition
        elif case < 4:
            edges = [data[(s + 1) % 16] for s in range(16)]       # sample after it
        elif case < 6:
            data = [0, 1] * 8
            edges = [data[s] if s % 4 == 0 else data[(s + 1) % 16] for s in range(16)]
        else:
            data = [0, 1] * 8
            edges = [data[s] if s % 2 == 0 else data[(s + 1) % 16] for s in range(16)]
        words.append(sum(data[j] << j for j in range(16)) | sum(edges[j] << (16 + j) for j in range(16)))
    write_hex(tmp_path / "words.hex", words, 8)
    lines = simulate("rtl_bbpd_tb", tmp_path, [f"+words={tmp_path / 'words.hex'}", f"+count={len(words)}"])
    rows = [tuple(int(value) for value in row) for row in records(lines, "vote")]
    assert [row[0] for row in rows] == list(range(len(words)))

    def triples(word, previous):
        data = word_bits(word & 0xFFFF)
        return sum(data[s] != data[s + 1] for s in range(15)) + (data[0] != previous)

    # the transition count of a word comes a word after its vote
    previous = 0
    for (index, net, transitions, up, down), word in zip(rows, words):
        data = word_bits(word & 0xFFFF)
        expected_transitions = triples(word, previous)
        assert transitions == expected_transitions
        # only the sign leaves the detector for the loop
        assert (up, down) == (int(net > 0), int(net < 0)), f"word {index}"
        if index < 2:
            assert net >= expected_transitions - 1 and net > 0
        elif index < 4:
            assert net <= -(expected_transitions - 1) and net < 0
        elif index < 6:
            # 4 early and 12 late triples, the first against the word before
            assert transitions == 16 and net == 4 - 12
        else:
            # 8 early and 8 late triples: a tie asks for neither direction
            assert transitions == 16 and net == 0 and (up, down) == (0, 0)
        previous = data[15]


# loop filter

@pytest.mark.parametrize("kp,ki", [(0, 8), (4, 16), (2, 12)])
def test_loop_moves_each_code_at_most_one_a_word(tmp_path, kp, ki):
    words = 600
    lines = simulate("rtl_loop_tb", tmp_path, [f"+kp={kp}", f"+ki={ki}", f"+words={words}"])
    rows = [tuple(int(value) for value in row) for row in records(lines, "loop")]
    assert len(rows) == 4 * words
    steps = {"edge": 0, "data": 0}
    for before, after in zip(rows, rows[1:]):
        for name, column in (("edge", 1), ("data", 2)):
            step = min((after[column] - before[column]) % 64, (before[column] - after[column]) % 64)
            assert step <= 1, f"{name} code moved {step} codes in word {after[0]}"
            steps[name] = max(steps[name], step)
        assert after[2] == (after[1] + after[3]) % 64
        assert 0 <= after[3] <= 32
    assert steps["edge"] == 1 and steps["data"] == 1

    # a positive vote makes a later clock, a higher code
    assert 0 < (rows[20][1] - rows[0][1]) % 64 < 32
    assert 0 < (rows[words + 20][1] - rows[words + 40][1]) % 64 < 32

    # integrator in 2^-14 code a word: 2^(16 - ki) / 4 a word, limited to +-0.5 code a word
    integrator = [row[4] for row in rows]
    assert integrator[0] == 2 ** (16 - ki) // 4
    assert integrator[words - 1] == min(words * 2 ** (16 - ki) // 4, 8192)
    if ki == 8:
        assert max(integrator) == 8192 and min(integrator) == -8192


# bring-up on a behavioural lane

def lane(tmp_path, words, **settings):
    plusargs = [f"+words={words}"] + [f"+{name}={value}" for name, value in settings.items()]
    lines = simulate("rtl_lane_tb", tmp_path, plusargs)
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = value
    for name in ("state", "locked", "cal_fail", "cause", "offset", "errors", "max_edge_step", "max_data_step",
                 "walk_phase_error"):
        assert name in figures, f"{name} missing from the lane bench"
    assert int(figures["max_edge_step"]) <= 1 and int(figures["max_data_step"]) <= 1
    return figures


def test_bring_up_centres_a_skewed_eye(tmp_path):
    # data samples 10 codes late: the clean offsets are about 0 to 15, so 16 fails and 12 passes
    figures = lane(tmp_path, 20000, skew=10, noise=6, gains="0a42", seed=5)
    assert (figures["state"], figures["locked"], figures["cal_fail"]) == ("3", "1", "0")
    assert 6 <= int(figures["offset"]) <= 10
    assert figures["errors"] == "0"
    # the low side passes down to the clamp's end 0, the high side fails before 32
    assert (figures["stop_low"], figures["stop_high"]) == ("1", "0")


def test_centring_reports_both_ends_of_a_narrow_clamp(tmp_path):
    figures = lane(tmp_path, 20000, noise=6, gains="0a42", seed=5, clamp="140c")
    assert (figures["state"], figures["locked"], figures["cal_fail"]) == ("3", "1", "0")
    assert (figures["stop_low"], figures["stop_high"]) == ("1", "1")
    assert int(figures["offset"]) == 16


def test_bring_up_tracks_200_ppm(tmp_path):
    figures = lane(tmp_path, 20000, drift=0.1024, noise=3, gains="0a42", seed=6)
    assert (figures["state"], figures["locked"], figures["cal_fail"]) == ("3", "1", "0")
    assert 14 <= int(figures["offset"]) <= 18
    # 0.1024 code a word is 1678 in units of 2^-14
    assert 1500 <= int(figures["integrator"]) <= 1850
    assert figures["errors"] == "0"
    # track only after at least one lock window at the trained offset
    assert 512 <= int(figures["confirm_words"]) < 2048


@pytest.mark.parametrize("drift", [0.0, 0.1024])
def test_walk_next_to_the_clamp_end_keeps_the_edge_on_its_crossing(tmp_path, drift):
    # a clean eye passes offsets 2 to 30, so the walk stops at 1 and 31, a code from the clamp
    # ends, where the data sample shares the edge sample's crossing; with the detector on the
    # data slicers there, the scan kp dragged the edge code 10 to 15 codes off the crossing
    figures = lane(tmp_path, 16000, noise=0.3, jitter=1.5, drift=drift, gains="0a42", seed=4)
    low, high = (int(value) for value in figures["range"].split())
    assert low <= 1 and high >= 31
    assert float(figures["walk_phase_error"]) <= 2.5
    assert (figures["state"], figures["locked"], figures["cal_fail"]) == ("3", "1", "0")
    assert 14 <= int(figures["offset"]) <= 18
    assert figures["errors"] == "0"


def test_closed_eye_raises_cal_fail(tmp_path):
    figures = lane(tmp_path, 16000, closed=1, gains="0844", seed=7)
    assert figures["cal_fail"] == "1"
    assert figures["cause"] in ("3", "4")
    assert figures["state"] == "3"


def test_dead_input_times_out_acquire(tmp_path):
    figures = lane(tmp_path, 2000, dead=1, gains="0844", seed=8)
    assert (figures["state"], figures["cal_fail"], figures["cause"]) == ("5", "1", "2")


def test_margin_scan_stops_each_side_at_its_first_failing_code(tmp_path):
    dwell_exponent = 6
    plusargs = ["+words=15000", "+noise=4", "+skew=4", "+gains=0a42", "+seed=9", f"+scan={dwell_exponent}"]
    lines = simulate("rtl_lane_tb", tmp_path, plusargs)
    counts = {int(code): int(value) for code, value in records(lines, "count")}
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    low, high = (int(value) for value in figures["range"].split())
    trained = int(figures["offset"])

    # the walk counts one error a line error against its reference, and stops past 1 % of 16 bits a word
    def over(code):
        return counts[code] * 25 > 4 * 2 ** dwell_exponent

    assert low < trained < high
    assert low == 0 or over(low)
    assert high == 32 or over(high)
    assert not any(over(code) for code in range(low + 1, high))
    assert all(counts[code] == 0 for code in range(64) if not low <= code <= high)
    assert figures["state"] == "3" and figures["max_data_step"] == "1"
    # each code costs its dwell, settling, three words of registered sums and compare, and one word
    # for the loop's registered offset target, plus the walk back across the passing run
    codes = high - low + 1
    assert codes * 2 ** dwell_exponent <= int(figures["scan_words"]) <= codes * (2 ** dwell_exponent + 8 + 3 + 1) + 64


def test_hold_takes_the_mean_step(tmp_path):
    rows = [tuple(int(value) for value in row) for row in records(simulate("rtl_loop_hold_tb", tmp_path), "hold")]
    free = rows[2999][2]
    # ki 16 adds 1/4 unit a word for each + and removes it for each -, so 250 after 3000 words
    assert free == 250
    # kp 2 carries 1/4 code a word with a mean sign of 1/3, in units of 2^-14 code a word
    expected = free + 16384 * 0.25 / 3
    held = [row[2] for row in rows[3000:]]
    assert abs(held[0] - expected) < 0.05 * expected
    assert len(set(held[1:])) == 1 and held[1] == held[0]


def test_latency_from_capture_to_interpolator_code(tmp_path):
    # kp 0 and an early clock in every triple, so the edge code steps every word once it sees them
    latencies = []
    for start in (40, 41):
        lines = simulate("rtl_latency_tb", tmp_path, [f"+start={start}"])
        rows = [(int(time), int(early), int(code), int(w, 16)) for time, early, code, w in records(lines, "ck2")]
        captured = next(row for row in rows if row[1])
        code_moved = next(row for row in rows if row[0] > captured[0] and row[2] != captured[2])
        w_moved = next(row for row in rows if row[0] > captured[0] and row[3] != captured[3])
        assert code_moved[2] == (captured[2] + 1) % 64
        latencies.append(((code_moved[0] - captured[0]) / 1000, (w_moved[0] - captured[0]) / 1000))
    print(f"capture to codes and to weights, in words: {sorted(latencies)}")
    assert all(code <= 4 and weights <= 4 for code, weights in latencies)
    # a pattern that starts in the later bus word of a word is half a word closer to the codes
    assert sorted(latencies) == [(1.5, 2.0), (2.0, 2.5)]


# walk reference and count store

@pytest.mark.parametrize("order", [7, 15])
def test_reference_meets_the_data_in_the_same_word(tmp_path, order):
    bits = prbs.sequence(order, 16 * 300, seed=0x35).copy()
    clean = bits_to_words(bits)
    flipped = isolated_one(bits, 16 * 120 + 3, order)
    bits[flipped] ^= 1
    # a garbled stretch that drops the checker's sync must not move the reference
    generator = random.Random(5)
    for index in range(16 * 160, 16 * 180):
        bits[index] = generator.randrange(2)
    words = bits_to_words(bits)
    write_hex(tmp_path / "words.hex", words, 4)
    lines = simulate("rtl_prbs_ref_tb", tmp_path, [f"+words={tmp_path / 'words.hex'}", f"+count={len(words)}",
                                                   f"+order={order}", "+load=80"])
    rows = [(int(index), int(data, 16), int(reference, 16), int(load), int(synced), int(checked), int(compared))
            for index, data, reference, load, synced, checked, compared in records(lines, "ref")]
    loads = [row[0] for row in rows if row[3]]
    assert len(loads) == 1 and 80 <= loads[0] <= 82
    after = rows[loads[0] + 1:]
    assert any(row[4] == 0 for row in after), "the garbled stretch did not drop the checker's sync"
    for index, data, reference, *_ in after:
        assert reference == clean[index], f"word {index}"
        if not (index == flipped // 16 or 160 <= index < 180):
            assert reference == data, f"word {index}"
    # one count a line error, two words after the word that carries it
    compared = [row[6] for row in rows]
    assert compared[flipped // 16 + 2] == 1
    assert sum(compared[loads[0] + 3:150]) == 1
    # a reference a word late would miss
    assert sum(clean[index] != clean[index - 1] for index, *_ in after) == len(after)


def test_count_store_saturates_and_reads_unwritten_codes_as_zero(tmp_path):
    lines = simulate("rtl_scan_store_tb", tmp_path)
    walk = records(lines, "walk")[0]
    assert [int(value) for value in walk] == [9, 21, 1, 0]
    counts = {int(code): int(value) for code, value in records(lines, "count")}
    before = [(int(code), int(value)) for code, value in records(lines, "before")]
    # offsets 10 to 20 see 256 errors in 4096 words; 9 and 21 see 65,536 and stop the walk
    assert counts[9] == counts[21] == 65535
    assert all(counts[code] == 256 for code in range(10, 21))
    assert all(counts[code] == 0 for code in (*range(0, 9), *range(22, 40), 63))
    # the count register holds the previous index's count until the next word
    assert before[0] == (30, 0)
    order = [0] + list(range(40)) + [63]
    for (code, value), previous in zip(before[1:], order):
        assert value == counts[previous] if previous in counts else True
    assert (10, 65535) in before and (22, 65535) in before


def test_latency_in_scan_mode(tmp_path):
    # a late clock walks the edge code down a code a word at scan kp 0 while the walk's reference
    # drives the detector; the edge samples then turn early, and the code turns up
    latencies = []
    for start in (40, 41):
        lines = simulate("rtl_latency_scan_tb", tmp_path, [f"+start={start}"])
        assert records(lines, "state")[0] == ["4"], "the margin scan ended before the edge samples turned"
        rows = [(int(time), int(early), int(code)) for time, early, code, _, _ in records(lines, "ck2")]
        captured = next(index for index, row in enumerate(rows) if row[1])
        assert all((rows[k - 1][2] - rows[k][2]) % 64 in (0, 1) for k in range(captured - 20, captured + 1))
        turned = next(row for previous, row in zip(rows[captured:], rows[captured + 1:])
                      if row[2] == (previous[2] + 1) % 64)
        latencies.append((turned[0] - rows[captured][0]) / 1000)
    # from an earlier bus word this is the tracking latency of 2 words; a turn in the later bus word
    # shares its word with a late bus word, which outvotes it or ties, so the code turns a word later
    assert sorted(latencies) == [2.0, 2.5]
    assert max(latencies) <= 4


def test_running_sum_adds_exactly_and_saturates(tmp_path):
    # steps of 0 to 7 on a 20-bit sum: about 2.6 a word, so it saturates after some 400,000 words
    words = 420_000
    rows = [tuple(int(value) for value in row) for row in records(simulate("rtl_sum_tb", tmp_path, [f"+words={words}"]), "sum")]
    assert len(rows) == words
    expected = 0
    limit = 2 ** 20 - 1
    for (index, clear, add, step, value), following in zip(rows, rows[1:]):
        assert value == expected, f"word {index}"
        if clear:
            expected = 0
        elif add:
            expected = min(expected + step, limit)
    assert rows[-1][4] == limit
    assert any(row[4] == limit for row in rows[-1000:]) and rows[500][4] > 0
