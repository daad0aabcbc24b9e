import math

import pytest

from agarin import jtol_bench
from agarin.jtol_bench import Step, decide, search
from agarin.model_bench import BenchError


def threshold(limit, calls=None):
    def evaluate(uipp):
        if calls is not None:
            calls.append(uipp)
        return decide(uipp, -14.0 if uipp <= limit else -9.0, True)
    return evaluate


@pytest.mark.parametrize("limit", [0.013, 0.2, 0.35, 0.37, 0.499, 0.5, 0.73, 3.3, 12.0])
def test_bisection_finds_a_known_threshold(limit):
    tolerance = search(threshold(limit))
    resolution = tolerance.fail_uipp - tolerance.uipp
    assert tolerance.uipp <= limit < tolerance.fail_uipp
    upper = jtol_bench.FIRST_UPPER_UIPP
    while upper <= limit:
        upper *= 2
    bracket = upper if upper == jtol_bench.FIRST_UPPER_UIPP else upper / 2
    assert resolution == pytest.approx(bracket / 2 ** jtol_bench.STEPS)
    assert not tolerance.at_least_cap


def test_step_count_is_fixed():
    calls = []
    search(threshold(0.3, calls))
    assert calls[:2] == [0.0, 0.5]
    assert len(calls) == 2 + jtol_bench.STEPS


def test_bracket_doubles_until_a_fail():
    calls = []
    tolerance = search(threshold(2.6, calls))
    assert calls[:6] == [0.0, 0.5, 1.0, 2.0, 4.0, 3.0]
    assert 2.0 < tolerance.uipp <= 2.6 < tolerance.fail_uipp < 4.0


def test_pass_at_the_cap_reports_at_least_the_cap():
    calls = []
    tolerance = search(threshold(100.0, calls))
    assert jtol_bench.CAP_UIPP == 16.0
    assert calls == [0.0, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
    assert tolerance.at_least_cap
    assert tolerance.uipp == 16.0 and tolerance.fail_uipp is None


def test_fail_exactly_at_the_cap_is_bisected():
    tolerance = search(threshold(15.0))
    assert not tolerance.at_least_cap
    assert 8.0 < tolerance.uipp <= 15.0 < tolerance.fail_uipp <= 16.0


def test_fail_at_the_lower_bound_fails():
    calls = []
    with pytest.raises(BenchError):
        search(lambda uipp: calls.append(uipp) or decide(uipp, -5.0, True))
    assert calls == [0.0]


def test_unlocked_loop_fails_a_step_whatever_its_estimate():
    with pytest.raises(BenchError):
        search(lambda uipp: decide(uipp, -20.0, False))
    assert decide(0.2, -20.0, True).passed
    assert not decide(0.2, -20.0, False).passed


def test_target_is_inclusive_and_signed():
    assert decide(0.2, -12.0, True).passed
    assert not decide(0.2, -11.99, True).passed
    assert decide(0.2, -12.01, True).passed


@pytest.mark.parametrize("log_ber", [math.nan, math.inf, -math.inf, 0.5, None, "-13"])
def test_garbled_estimate_fails(log_ber):
    with pytest.raises(BenchError):
        decide(0.2, log_ber, True)


@pytest.mark.parametrize("locked", [None, 1, "yes"])
def test_garbled_lock_fails(locked):
    with pytest.raises(BenchError):
        decide(0.2, -13.0, locked)


@pytest.mark.parametrize("answer", [None, True, -13.0, Step(0.0, -13.0, True, None)])
def test_missing_or_garbled_step_fails(answer):
    with pytest.raises(BenchError):
        search(lambda uipp: answer)


def test_step_for_another_sj_fails():
    with pytest.raises(BenchError):
        search(lambda uipp: decide(uipp + 0.1, -13.0, True))


def test_tracked_words_cover_periods_and_the_model_bench():
    assert jtol_bench.tracked_words(10e6) == jtol_bench.model_bench.AFTER_WORDS
    assert jtol_bench.tracked_words(10e3, periods=8, least=1000) == 800_000
    assert jtol_bench.tracked_words(100e6, periods=8, least=1000) == 1000
    with pytest.raises(ValueError):
        jtol_bench.tracked_words(0)


def test_tags():
    assert jtol_bench.tag(10e6) == "10mhz"
    assert jtol_bench.tag(0.1e6) == "0p1mhz"
    assert jtol_bench.tag(100e6) == "100mhz"


def load_script():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "scripts" / "plot_jtol.py"
    spec = importlib.util.spec_from_file_location("plot_jtol", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_jtol = load_script()


def write_point(folder, uipp=0.7031, fail=0.7109, sj_hz=10e6, printed=None, cpu=477.0):
    import json

    folder.mkdir(parents=True)
    record = {"sj_hz": sj_hz, "uipp": uipp, "fail_uipp": fail, "at_least_cap": fail is None,
              "tracked_words": 110000, "steps": [{"uipp": 0.0, "log_ber": -30.0, "locked": True, "passed": True}]}
    (folder / "jtol.json").write_text(json.dumps(record))
    suffix = jtol_bench.tag(sj_hz)
    printed = uipp if printed is None else printed
    (folder / "jtol.log").write_text(f"step 1: 0.0000 UIpp\njtol_uipp_{suffix} = {printed:.4f}\ncpu_seconds = {cpu}\n")
    return folder


def test_point_reads_back(tmp_path):
    point = plot_jtol.read_point(write_point(tmp_path / "10mhz"))
    assert point["uipp"] == pytest.approx(0.7031)
    assert point["cpu_seconds"] == pytest.approx(477.0)
    capped = plot_jtol.read_point(write_point(tmp_path / "0.1mhz", uipp=16.0, fail=None, sj_hz=0.1e6))
    assert capped["at_least_cap"]


def test_missing_point_fails(tmp_path):
    with pytest.raises(plot_jtol.CurveError):
        plot_jtol.read_point(tmp_path / "10mhz")


@pytest.mark.parametrize("damage", ["truncate", "log", "printed", "cpu", "fail_below", "cap_with_fail"])
def test_garbled_point_fails(tmp_path, damage):
    folder = tmp_path / "10mhz"
    if damage == "printed":
        write_point(folder, printed=0.5)
    elif damage == "cpu":
        write_point(folder)
        (folder / "jtol.log").write_text("jtol_uipp_10mhz = 0.7031\n")
    elif damage == "fail_below":
        write_point(folder, uipp=0.7, fail=0.6)
    else:
        write_point(folder)
        if damage == "truncate":
            (folder / "jtol.json").write_text((folder / "jtol.json").read_text()[:40])
        elif damage == "log":
            (folder / "jtol.log").unlink()
        else:
            text = (folder / "jtol.json").read_text().replace('"at_least_cap": false', '"at_least_cap": true')
            (folder / "jtol.json").write_text(text)
    with pytest.raises(plot_jtol.CurveError):
        plot_jtol.read_point(folder)


def test_collect_checks_each_folder_frequency(tmp_path):
    write_point(tmp_path / "10mhz")
    write_point(tmp_path / "30mhz")
    (tmp_path / "run.txt").write_text("0123456789abcdef0123456789abcdef01234567\n")
    with pytest.raises(plot_jtol.CurveError):
        plot_jtol.collect(tmp_path, ["10", "30"], "make jtol-curve", tmp_path / "results.json")


def test_collect_needs_a_commit(tmp_path):
    write_point(tmp_path / "10mhz")
    (tmp_path / "run.txt").write_text("not a commit\n")
    with pytest.raises(plot_jtol.CurveError):
        plot_jtol.collect(tmp_path, ["10"], "make jtol-curve", tmp_path / "results.json")


def test_collect_and_plot(tmp_path):
    import json

    write_point(tmp_path / "10mhz")
    write_point(tmp_path / "0.1mhz", uipp=16.0, fail=None, sj_hz=0.1e6)
    write_point(tmp_path / "100mhz", uipp=0.0, fail=0.0078, sj_hz=100e6)
    (tmp_path / "run.txt").write_text("0123456789abcdef0123456789abcdef01234567\n")
    blocks_log = tmp_path / "blocks" / "spec" / "jtol_blocks" / "tt" / "command.log"
    blocks_log.parent.mkdir(parents=True)
    blocks_log.write_text("pulse_peak_mv = 435.7\ncpu_seconds = 250.0\n")
    results = plot_jtol.collect(tmp_path, ["10", "0.1", "100"], "make jtol-curve", tmp_path / "results.json")
    assert [point["sj_hz"] for point in results["points"]] == [0.1e6, 10e6, 100e6]
    assert json.loads((tmp_path / "results.json").read_text())["command"] == "make jtol-curve"
    plot_jtol.plot(plot_jtol.load_results(tmp_path / "results.json"), tmp_path / "curve.png")
    assert (tmp_path / "curve.png").stat().st_size > 1000
