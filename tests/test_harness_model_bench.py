import math
from types import SimpleNamespace

import numpy as np
import pytest

from agarin import model_bench, pi_step
from agarin.bring_up import ACQUIRE, FAILED, STATE_NAMES, TRACK
from model import synthetic
from model.histogram import PhaseHistogram
from model.stateye import eye_centre_ps


def test_worse_exponent_either_order():
    assert model_bench.worse_exponent([-13.2, -15.0]) == pytest.approx(13.2)
    assert model_bench.worse_exponent([-15.0, -13.2]) == pytest.approx(13.2)
    assert model_bench.worse_exponent(iter([-30.0])) == pytest.approx(30.0)


def test_worse_exponent_needs_an_estimate():
    with pytest.raises(model_bench.BenchError):
        model_bench.worse_exponent([])


def test_blocks_from_a_saved_set(tmp_path, monkeypatch):
    saved = tmp_path / "saved.json"
    synthetic.rectangle().save(saved)
    monkeypatch.setenv("AGARIN_BLOCKS", str(saved))
    blocks = model_bench.block_measurements("tt", tmp_path)
    assert blocks.corner == "tt"
    assert (tmp_path / "blocks.json").is_file()


def test_blocks_of_another_corner_fail(tmp_path, monkeypatch):
    saved = tmp_path / "saved.json"
    synthetic.rectangle().save(saved)
    monkeypatch.setenv("AGARIN_BLOCKS", str(saved))
    with pytest.raises(model_bench.BenchError):
        model_bench.block_measurements("ss_cold", tmp_path)


def test_missing_saved_set_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("AGARIN_BLOCKS", str(tmp_path / "none.json"))
    with pytest.raises(ValueError):
        model_bench.block_measurements("tt", tmp_path)


def test_run_log_ber_takes_the_higher_of_eye_and_count():
    assert model_bench.run_log_ber(-30.0, 0, 1000) == pytest.approx(-30.0)
    assert model_bench.run_log_ber(-30.0, 1, 1000) == pytest.approx(-3.0)
    assert model_bench.run_log_ber(-2.0, 1, 1000) == pytest.approx(-2.0)
    assert model_bench.run_log_ber(-0.5, 500, 1000) == pytest.approx(math.log10(0.5))


@pytest.mark.parametrize("eye_log_ber, errors, bits", [
    (-30.0, 0, 0), (-30.0, 5, 4), (-30.0, -1, 1000), (float("nan"), 0, 1000), (0.5, 0, 1000)])
def test_run_log_ber_bad_input_fails(eye_log_ber, errors, bits):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_log_ber(eye_log_ber, errors, bits)


def loop_result(blocks, *, state=TRACK, locked=True, cal_fail=False, errors=0, bits=1_760_000, words=None,
                histogram=True):
    centre = eye_centre_ps(blocks)
    phases = centre + np.linspace(-2.0, 2.0, 2 * model_bench.AFTER_WORDS)
    return SimpleNamespace(
        state=state, locked=locked, cal_fail=cal_fail, cause=0, edge_code=10, data_offset=16,
        state_name=STATE_NAMES[state], cause_name="none", done_word=None if state == ACQUIRE else 1000,
        histogram=PhaseHistogram.of(phases) if histogram is True else histogram,
        after_model_errors=errors, after_model_bits=bits, words=words or model_bench.AFTER_WORDS + 20000,
        model_us_per_word=100.0, exchange_us_per_word=400.0)


def step_result(errors_ps=(0.0,)):
    errors = np.zeros((len(pi_step.STEP_CODES) - 1, 2, pi_step.DWELL_CYCLES))
    errors.flat[:len(errors_ps)] = errors_ps
    return pi_step.StepSettling(pi_step.STEP_CODES, ("ckp", "ckn"), errors, source="synthetic steps")


def run_bench(tmp_path, monkeypatch, capsys, blocks, results, settling=None):
    saved = tmp_path / "saved.json"
    blocks.save(saved)
    settling = settling or step_result()
    monkeypatch.setattr(model_bench, "step_settling", lambda corner, folder: settling)
    monkeypatch.setenv("AGARIN_BLOCKS", str(saved))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(model_bench.bring_up, "compile_rtl", lambda folder: tmp_path)
    monkeypatch.setattr(model_bench.bring_up, "bring_up", lambda *args, folder, **kwargs: results[folder.name])
    model_bench.main()
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line), lines


def test_open_eye_after_a_clean_bring_up(tmp_path, monkeypatch, capsys):
    blocks = synthetic.rectangle(200.0)
    results = {name: loop_result(blocks) for name, *_ in model_bench.RUNS}
    values, _ = run_bench(tmp_path, monkeypatch, capsys, blocks, results)
    assert values["ber_exponent"] == "30.00"
    assert values["ber_exponent_sj035"] == "30.00"
    assert values["state_plus200_sj020"] == str(TRACK)


def test_closed_eye_gives_a_high_estimate_after_a_failed_bring_up(tmp_path, monkeypatch, capsys):
    blocks = synthetic.rectangle(10.0)
    results = {name: loop_result(blocks, state=FAILED, locked=False, cal_fail=True) for name, *_ in model_bench.RUNS}
    values, lines = run_bench(tmp_path, monkeypatch, capsys, blocks, results)
    assert float(values["ber_exponent"]) == pytest.approx(-math.log10(0.5), abs=0.01)
    assert float(values["ber_exponent_sj035"]) == pytest.approx(-math.log10(0.5), abs=0.01)
    assert values["cal_fail_minus200_sj020"] == "1"
    assert values["state_minus200_sj020"] == str(FAILED)
    assert any(line.startswith("minus200_sj020: bring-up ended in failed") for line in lines)


@pytest.mark.parametrize("worse", ["plus200_sj020", "minus200_sj020"])
def test_counted_errors_of_either_run_set_the_figure(tmp_path, monkeypatch, capsys, worse):
    blocks = synthetic.rectangle(200.0)
    results = {name: loop_result(blocks, errors=2 if name == worse else 1, bits=100_000)
               for name, *_ in model_bench.RUNS}
    values, _ = run_bench(tmp_path, monkeypatch, capsys, blocks, results)
    assert float(values["ber_exponent"]) == pytest.approx(-math.log10(2e-5), abs=0.005)
    assert float(values[f"log10_ber_eye_{worse}"]) == pytest.approx(-30.0)


def test_bring_up_out_of_words_still_gives_its_figures(tmp_path, monkeypatch, capsys):
    blocks = synthetic.rectangle(10.0)
    results = {name: loop_result(blocks, state=ACQUIRE, locked=False, errors=50_000, bits=100_000)
               for name, *_ in model_bench.RUNS}
    values, lines = run_bench(tmp_path, monkeypatch, capsys, blocks, results)
    assert float(values["ber_exponent"]) == pytest.approx(-math.log10(0.5), abs=0.01)
    assert "bring_up_words_plus200_sj020" not in values
    assert any(line.startswith("plus200_sj020: bring-up ran out of words") for line in lines)


@pytest.mark.parametrize("histogram", [None, PhaseHistogram.of([150.0, 151.0])])
def test_missing_phase_record_fails(tmp_path, monkeypatch, capsys, histogram):
    blocks = synthetic.rectangle(200.0)
    results = {name: loop_result(blocks, histogram=histogram) for name, *_ in model_bench.RUNS}
    with pytest.raises(model_bench.BenchError):
        run_bench(tmp_path, monkeypatch, capsys, blocks, results)


def test_margins_of_every_run_and_of_each_pair(tmp_path, monkeypatch, capsys):
    blocks = synthetic.rectangle(200.0)
    results = {name: loop_result(blocks) for name, *_ in model_bench.RUNS}
    values, lines = run_bench(tmp_path, monkeypatch, capsys, blocks, results, step_result([1.5, -1.5]))
    for name, *_ in model_bench.RUNS:
        early = float(values[f"timing_margin_early_ps_{name}"])
        late = float(values[f"timing_margin_late_ps_{name}"])
        assert float(values[f"timing_margin_ps_{name}"]) == min(early, late)
        assert 20.0 < early < 31.25 and 20.0 < late < 31.25
        assert float(values[f"timing_margin_rj1_ps_{name}"]) < float(values[f"timing_margin_ps_{name}"])
        assert float(values[f"timing_margin_settle_ps_{name}"]) < float(values[f"timing_margin_ps_{name}"])
        down = float(values[f"voltage_margin_down_mv_{name}"])
        up = float(values[f"voltage_margin_up_mv_{name}"])
        assert down - up == pytest.approx(60.0, abs=0.01)
        assert float(values[f"voltage_margin_mv_{name}"]) == up
    assert float(values["timing_margin_ps"]) > 0
    assert float(values["voltage_margin_sj035_mv"]) > 0
    assert values["pi_step_error_cycle1_ps"] == "1.500"
    assert any(line.startswith("interpolator settling: synthetic steps") for line in lines)


@pytest.mark.parametrize("worse", ["plus200_sj035", "minus200_sj035"])
def test_the_worse_run_of_a_pair_sets_the_margin(tmp_path, monkeypatch, capsys, worse):
    blocks = synthetic.rectangle(200.0)
    results = {name: loop_result(blocks) for name, *_ in model_bench.RUNS}
    centre = eye_centre_ps(blocks)
    results[worse].histogram = PhaseHistogram.of(centre + 8.0 + np.linspace(-2.0, 2.0, 2 * model_bench.AFTER_WORDS))
    values, _ = run_bench(tmp_path, monkeypatch, capsys, blocks, results)
    other = "minus200_sj035" if worse == "plus200_sj035" else "plus200_sj035"
    assert float(values["timing_margin_sj035_ps"]) == float(values[f"timing_margin_ps_{worse}"])
    assert float(values[f"timing_margin_ps_{worse}"]) == pytest.approx(
        float(values[f"timing_margin_ps_{other}"]) - 8.0, abs=0.3)
    assert float(values[f"timing_margin_late_ps_{worse}"]) < float(values[f"timing_margin_early_ps_{worse}"])


def test_closed_eye_gives_negative_margins(tmp_path, monkeypatch, capsys):
    blocks = synthetic.rectangle(10.0)
    results = {name: loop_result(blocks, state=FAILED, locked=False, cal_fail=True) for name, *_ in model_bench.RUNS}
    values, lines = run_bench(tmp_path, monkeypatch, capsys, blocks, results)
    assert float(values["timing_margin_ps"]) == pytest.approx(-31.25)
    assert float(values["voltage_margin_mv"]) == pytest.approx(-30.0)
    assert any("misses 1e-12 at every shift" in line for line in lines)


def test_a_failed_step_deck_fails_the_bench(tmp_path, monkeypatch, capsys):
    blocks = synthetic.rectangle(200.0)
    results = {name: loop_result(blocks) for name, *_ in model_bench.RUNS}

    def broken(corner, folder):
        raise model_bench.BenchError("interpolator step: no crossings")

    saved = tmp_path / "saved.json"
    blocks.save(saved)
    monkeypatch.setenv("AGARIN_BLOCKS", str(saved))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(model_bench, "step_settling", broken)
    monkeypatch.setattr(model_bench.bring_up, "compile_rtl", lambda folder: tmp_path)
    monkeypatch.setattr(model_bench.bring_up, "bring_up", lambda *args, folder, **kwargs: results[folder.name])
    with pytest.raises(model_bench.BenchError, match="interpolator step"):
        model_bench.main()


def test_step_deck_outside_signoff_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError, match="interpolator step"):
        model_bench.step_settling("tt", tmp_path)
