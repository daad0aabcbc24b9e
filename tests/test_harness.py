import numpy as np
import pytest

from agarin import bring_up
from agarin.bring_up import HarnessError, TRACE_COLUMNS
from model.histogram import PhaseHistogram


def write_trace(path, rows, header=",".join(TRACE_COLUMNS)):
    path.write_text("\n".join([header] + [",".join(str(value) for value in row) for row in rows]) + "\n")
    return path


def rows_of(edges, datas, start=0):
    return [(start + k, edge, data, 3, 1, 1, 0, 0, 0) for k, (edge, data) in enumerate(zip(edges, datas))]


# trace

def test_trace_reads_back(tmp_path):
    path = write_trace(tmp_path / "trace.csv", [(0, 14, 29, 1, 0, 0, 0, 0, 0), (1, 15, 30, 3, 1, 1, 0, 0, 12)])
    trace = bring_up.read_trace(path)
    assert list(trace.word) == [0, 1]
    assert list(trace.edge_code) == [14, 15]
    assert list(trace.data_offset()) == [15, 15]
    assert list(trace.state) == [1, 3]
    assert list(trace.errors) == [0, 12]


def test_trace_offset_wraps(tmp_path):
    trace = bring_up.read_trace(write_trace(tmp_path / "trace.csv", rows_of([60], [12])))
    assert list(trace.data_offset()) == [16]


@pytest.mark.parametrize("rows, header", [
    ([], ",".join(TRACE_COLUMNS)),
    ([(0, 1, 2, 3, 1, 1, 0, 0)], ",".join(TRACE_COLUMNS)),
    ([(0, 1, 2, 3, 1, 1, 0, 0, "x")], ",".join(TRACE_COLUMNS)),
    ([(0, 1, 2, 3, 1, 1, 0, 0, 0)], "word,edge,data"),
    ([(1, 1, 2, 3, 1, 1, 0, 0, 0), (1, 1, 2, 3, 1, 1, 0, 0, 0)], ",".join(TRACE_COLUMNS)),
    ([(0, 64, 2, 3, 1, 1, 0, 0, 0)], ",".join(TRACE_COLUMNS)),
])
def test_garbled_trace_fails(tmp_path, rows, header):
    with pytest.raises(HarnessError):
        bring_up.read_trace(write_trace(tmp_path / "trace.csv", rows, header))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(HarnessError):
        bring_up.read_trace(tmp_path / "none.csv")


# code steps and drift

def test_code_steps_take_the_short_way():
    assert list(bring_up.code_steps([62, 63, 0, 1, 0, 63])) == [1, 1, 1, -1, -1]


def test_largest_step(tmp_path):
    trace = bring_up.read_trace(write_trace(tmp_path / "t.csv", rows_of([10, 11, 11, 13], [26, 27, 27, 28])))
    assert bring_up.largest_step(trace) == 2
    trace = bring_up.read_trace(write_trace(tmp_path / "u.csv", rows_of([63, 0, 1], [15, 17, 17])))
    assert bring_up.largest_step(trace) == 2


def test_largest_step_needs_every_word(tmp_path):
    rows = rows_of([1, 2, 3], [17, 18, 19])
    rows[2] = (5,) + rows[2][1:]
    trace = bring_up.read_trace(write_trace(tmp_path / "t.csv", rows))
    with pytest.raises(HarnessError):
        bring_up.largest_step(trace)


def test_code_slope_known_drift(tmp_path):
    words = np.arange(0, 2001)
    later = np.floor(50 + 0.1024 * words).astype(int) % 64
    trace = bring_up.read_trace(write_trace(tmp_path / "up.csv", rows_of(later, (later + 16) % 64)))
    assert bring_up.code_slope(trace, 0) == pytest.approx(0.1024, abs=0.001)
    earlier = np.floor(10 - 0.05 * words).astype(int) % 64
    trace = bring_up.read_trace(write_trace(tmp_path / "down.csv", rows_of(earlier, (earlier + 16) % 64)))
    assert bring_up.code_slope(trace, 1000) == pytest.approx(-0.05, abs=0.002)


def test_code_slope_needs_words(tmp_path):
    trace = bring_up.read_trace(write_trace(tmp_path / "t.csv", rows_of([1, 2], [17, 18])))
    with pytest.raises(HarnessError):
        bring_up.code_slope(trace, 1)


# passing run

def test_passing_centre_known():
    offsets = range(10, 21)
    errors = [9, 4, 0, 0, 0, 0, 0, 0, 1, 7, 9]
    assert bring_up.passing_centre(offsets, errors) == (14.5, 12, 17)


def test_passing_centre_takes_the_longer_run_in_either_order():
    errors = [0, 0, 0, 5, 0, 0, 0, 0, 0, 3]
    assert bring_up.passing_centre(range(10), errors) == (6.0, 4, 8)
    assert bring_up.passing_centre(range(10), errors[::-1]) == (3.0, 1, 5)


def test_passing_centre_run_at_the_end():
    assert bring_up.passing_centre(range(5), [3, 1, 0, 0, 0]) == (3.0, 2, 4)


@pytest.mark.parametrize("offsets, errors", [
    (range(4), [1, 2, 3, 4]),
    ([0, 1, 3], [0, 0, 0]),
    (range(3), [0, 0]),
    ([], []),
])
def test_passing_centre_bad_input_fails(offsets, errors):
    with pytest.raises(HarnessError):
        bring_up.passing_centre(offsets, errors)


# phase record between two snapshots

def test_histogram_since_known_counts():
    before = PhaseHistogram.of([10.02, 10.07, 10.12], bin_ps=0.05)
    after = PhaseHistogram.of([10.02, 10.07, 10.12, 9.77, 10.52, 10.52], bin_ps=0.05)
    gained = bring_up.histogram_since(after, before)
    assert gained.total == 3
    assert gained.peak_to_peak_ps() == pytest.approx(0.75)
    assert gained.mean_ps() == pytest.approx((9.775 + 2 * 10.525) / 3)


def test_histogram_since_wider_earlier_snapshot():
    before = PhaseHistogram.of([5.0, 20.0], bin_ps=0.05)
    after = PhaseHistogram.of([5.0, 20.0, 12.01, 12.51], bin_ps=0.05)
    gained = bring_up.histogram_since(after, before)
    assert gained.total == 2
    assert gained.peak_to_peak_ps() == pytest.approx(0.5)


def test_histogram_since_empty_start():
    after = PhaseHistogram.of([1.01, 2.01], bin_ps=0.05)
    gained = bring_up.histogram_since(after, PhaseHistogram(0.05))
    assert gained.total == 2
    assert gained.peak_to_peak_ps() == pytest.approx(1.0)


def test_histogram_since_swapped_snapshots_fail():
    before = PhaseHistogram.of([1.0], bin_ps=0.05)
    after = PhaseHistogram.of([1.0, 3.0], bin_ps=0.05)
    with pytest.raises(HarnessError):
        bring_up.histogram_since(before, after)


def test_histogram_since_needs_new_counts_and_one_binning():
    histogram = PhaseHistogram.of([1.0, 3.0], bin_ps=0.05)
    with pytest.raises(HarnessError):
        bring_up.histogram_since(histogram, histogram)
    with pytest.raises(HarnessError):
        bring_up.histogram_since(PhaseHistogram.of([1.0, 3.0], bin_ps=0.1), PhaseHistogram.of([1.0], bin_ps=0.05))


# register words and the bus swap

def test_register_words():
    assert bring_up.gains_word() == 0x0C42
    assert bring_up.gains_word(tracking_kp=0, ki=16) == 0x1040
    assert bring_up.clamp_word((2, 30)) == 0x1E02


@pytest.mark.parametrize("settings", [{"tracking_kp": 5}, {"scan_kp": -1}, {"ki": 7}, {"ki": 17}])
def test_gains_out_of_range_fail(settings):
    with pytest.raises(ValueError):
        bring_up.gains_word(**settings)


@pytest.mark.parametrize("clamp", [(5, 4), (-1, 10), (0, 64)])
def test_clamp_out_of_range_fails(clamp):
    with pytest.raises(ValueError):
        bring_up.clamp_word(clamp)


def test_swap_bits():
    assert bring_up.swap_bits(0b0001, [(0, 4)]) == 0b1_0000
    assert bring_up.swap_bits(0b1_0001, [(0, 4)]) == 0b1_0001
    assert bring_up.swap_bits(0x8001, [(0, 15), (1, 2)]) == 0x8001
    assert bring_up.swap_bits(0x0002, [(1, 2)]) == 0x0004


# cocotb results

def test_result_without_file_fails(tmp_path):
    with pytest.raises(HarnessError):
        bring_up.parse_result(tmp_path)


def test_result_of_an_unfinished_run_fails(tmp_path):
    (tmp_path / "result.json").write_text('{"complete": false}\n')
    with pytest.raises(HarnessError):
        bring_up.parse_result(tmp_path)


def test_result_fields(tmp_path):
    write_trace(tmp_path / "trace.csv", rows_of([14, 15], [29, 31]))
    (tmp_path / "result.json").write_text(
        '{"complete": true, "words": 2000, "done_word": 1500, "settle_words": 256, "settle_errors": 0,'
        ' "settle_lost_sync": false, "sync_wait_words": 3, "settle_model_errors": 0, "settle_model_bits": 4096,'
        ' "model_seconds": 0.2, "loop_seconds": 1.0, "reset_values": {},'
        ' "reads": {"CODES": 3598, "STATUS": 827}}\n')
    result = bring_up.parse_result(tmp_path)
    assert (result.edge_code, result.data_offset) == (14, 14)
    assert (result.state_name, result.locked, result.synced, result.cal_fail, result.cause) == (
        "track", True, True, True, 3)
    assert result.model_us_per_word == pytest.approx(100.0)
    assert result.exchange_us_per_word == pytest.approx(400.0)


@pytest.mark.parametrize("text", [None, "<testsuites></testsuites>",
                                  '<testsuite><testcase name="closed_loop"><failure/></testcase></testsuite>'])
def test_bad_results_xml_fails(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(HarnessError):
        bring_up.check_results_xml(path)


def test_good_results_xml(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuite><testcase name="closed_loop"/></testsuite>')
    bring_up.check_results_xml(path)


def test_costs_weigh_each_run_by_its_words(capsys):
    from types import SimpleNamespace

    runs = [SimpleNamespace(words=1000, model_us_per_word=100.0, exchange_us_per_word=50.0),
            SimpleNamespace(words=3000, model_us_per_word=200.0, exchange_us_per_word=10.0)]
    for order in (runs, runs[::-1]):
        bring_up.print_costs(order)
        printed = capsys.readouterr().out.splitlines()
        assert printed == ["words = 4000", "model_us_per_word = 175.0", "exchange_us_per_word = 20.0"]


def test_costs_of_no_words_fail():
    from types import SimpleNamespace

    with pytest.raises(bring_up.HarnessError):
        bring_up.print_costs([])
    with pytest.raises(bring_up.HarnessError):
        bring_up.print_costs([SimpleNamespace(words=0, model_us_per_word=1.0, exchange_us_per_word=1.0)])
