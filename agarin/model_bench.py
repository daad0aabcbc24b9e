import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from agarin import bring_up, codes, cpu, pi_step
from agarin.bring_up import TRACK, HarnessError

ROOT = Path(__file__).resolve().parent.parent
UI_PS = 62.5

SJ_HZ = 10e6
SJ_PERIOD_WORDS = 100_000
AFTER_WORDS = SJ_PERIOD_WORDS + 10_000
MAX_WORDS = 60_000
TRACE_EVERY = 16
SIMULATORS = 2
WIDE_CLOCK_RJ_PS = 1.0

# (name, ppm, sj_uipp, seed)
RUNS = [
    ("plus200_sj020", 200, 0.20, 201),
    ("minus200_sj020", -200, 0.20, 202),
    ("plus200_sj035", 200, 0.35, 203),
    ("minus200_sj035", -200, 0.35, 204),
]


class BenchError(RuntimeError):
    pass


def worse_exponent(log10_bers):
    """BER exponent (-log10 BER) of the worse of several estimates."""
    values = list(log10_bers)
    if not values:
        raise BenchError("no BER estimate to pick from")
    return -max(values)


def block_measurements(corner, folder):
    """Blocks of this corner from its transistor runs; AGARIN_BLOCKS names a saved set instead, for development."""
    from model import blocks as model_blocks

    path = os.environ.get("AGARIN_BLOCKS")
    if path:
        print(f"blocks: {path} (AGARIN_BLOCKS, development only)")
        measured = model_blocks.load(path)
    else:
        from agarin import measure

        measured, source = measure.shared_blocks(measure.corner_from_environment(), workers=SIMULATORS)
        print(f"blocks: measured at {corner} in this run" if source is None
              else f"blocks: {source}, measured at {corner} by another bench of this run")
        for name, value in measure.figures(measured).items():
            print(f"{name} = {value:.6g}")
    if measured.corner != corner:
        raise BenchError(f"the block measurements are of {measured.corner}, not {corner}")
    measured.save(folder / "blocks.json")
    return measured


def run_log_ber(eye_log_ber, errors, bits):
    """log10 BER of one closed loop: the statistical eye over the loop's phase record, or the error
    rate that the word model counted over the same words where that is higher."""
    if not math.isfinite(eye_log_ber) or eye_log_ber > 0:
        raise BenchError(f"log10 BER {eye_log_ber} is not a probability")
    if bits <= 0 or not 0 <= errors <= bits:
        raise BenchError(f"{errors} model errors in {bits} bits is not a count")
    if errors == 0:
        return eye_log_ber
    return max(eye_log_ber, math.log10(errors / bits))


def step_settling(corner, folder):
    """The data interpolator's errors after one-code steps, from this corner's own step deck."""
    from agarin import measure

    try:
        site = measure.corner_from_environment()
        measure.check_corner(site)
        if site.name != corner:
            raise BenchError(f"the step deck's corner {site.name} is not {corner}")
        return pi_step.measure(site, folder / "pi_step")
    except (measure.MeasureError, pi_step.SpiceError, ValueError) as error:
        raise BenchError(f"interpolator step: {error}") from None


def print_margin(label, name, margin, unit):
    low, high = ("early", "late") if unit == "ps" else ("down", "up")
    if margin.shut:
        print(f"{name}: the eye misses 1e-12 at every {'shift' if unit == 'ps' else 'threshold'}, "
              f"so {label} is taken as {margin.worst:g} {unit} a side")
    print(f"{label}_{low}_{unit.lower()}_{name} = {margin.low:.3f}")
    print(f"{label}_{high}_{unit.lower()}_{name} = {margin.high:.3f}")
    print(f"{label}_{unit.lower()}_{name} = {margin.worst:.3f}")


def run_margins(eye, wide_eye, settling, histogram):
    """Timing and voltage margins at 1e-12 of one loop's phases, and the timing margin with wider clock
    jitter and with the interpolator's settling."""
    from model import margins

    return {"timing_margin": (margins.timing_margin(eye.curve, histogram), "ps"),
            "voltage_margin": (margins.voltage_margin(eye, histogram), "mV"),
            "timing_margin_rj1": (margins.timing_margin(wide_eye.curve, histogram), "ps"),
            "timing_margin_settle": (margins.timing_margin(eye.curve, margins.with_settling(
                histogram, settling.values_ps())), "ps")}


def print_settling(settling):
    print(f"interpolator settling: {settling.source}; the curve transient of the blocks times only the last two "
          f"of each code's three cycles, and its waveforms stay with whichever bench measured the blocks")
    for cycle, value in enumerate(settling.worst_ps(), start=1):
        print(f"pi_step_error_cycle{cycle}_ps = {value:.3f}")
    print(f"pi_step_cpu_seconds = {settling.cpu_seconds:.1f}")
    print("timing_margin_settle: every word is taken to follow a one-code step, each of its cycles with the "
          "error measured in that cycle after each step, on either output")


def settled(result):
    return result.state == TRACK and result.locked and not result.cal_fail


def closed_loop(blocks, folder, build, name, ppm, sj_uipp, seed):
    # a failed bring-up still runs the tracking words at the codes that it left, so a closed eye
    # gives a high estimate rather than no figure
    result = bring_up.bring_up(blocks, ppm=ppm, sj_uipp=sj_uipp, sj_hz=SJ_HZ, seed=seed, max_words=MAX_WORDS,
                               folder=folder / name, build=build, after_words=AFTER_WORDS,
                               trace_every=TRACE_EVERY, clamp=codes.CLAMP)
    if result.histogram is None or result.histogram.total < AFTER_WORDS:
        raise BenchError(f"{name}: no phase histogram over the tracking run")
    return result


def main():
    from model import margins
    from model.assumptions import Assumptions
    from model.stateye import StatEye, ber_estimate

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_bench" / corner))
    folder.mkdir(parents=True, exist_ok=True)

    blocks = block_measurements(corner, folder)
    assumptions = Assumptions()
    eye = StatEye(blocks, assumptions)
    wide_eye = StatEye(blocks, replace(assumptions, clock_rj_ps_rms=WIDE_CLOCK_RJ_PS))
    build = bring_up.compile_rtl(folder)

    with ThreadPoolExecutor(1) as step_pool, ThreadPoolExecutor(SIMULATORS) as pool:
        step = step_pool.submit(step_settling, corner, folder)
        jobs = [pool.submit(closed_loop, blocks, folder, build, *run) for run in RUNS]
        results = [job.result() for job in jobs]
        settling = step.result()

    estimates = {}
    found = {}
    for (name, ppm, sj_uipp, seed), result in zip(RUNS, results):
        eye_log_ber = ber_estimate(blocks, assumptions, result.histogram, eye)
        log_ber = run_log_ber(eye_log_ber, result.after_model_errors, result.after_model_bits)
        estimates[name] = log_ber
        if not settled(result):
            ended = "ran out of words" if result.done_word is None else f"ended in {result.state_name}"
            print(f"{name}: bring-up {ended} (locked {int(result.locked)}, cal_fail {int(result.cal_fail)}, "
                  f"cause {result.cause_name}), so the estimate is taken at the codes that it left")
        print(f"state_{name} = {result.state}")
        print(f"locked_{name} = {int(result.locked)}")
        print(f"cal_fail_{name} = {int(result.cal_fail)}")
        print(f"edge_code_{name} = {result.edge_code}")
        print(f"data_offset_{name} = {result.data_offset}")
        if result.done_word is not None:
            print(f"bring_up_words_{name} = {result.done_word}")
        print(f"tracked_words_{name} = {result.histogram.total // 2}")
        print(f"phase_pp_ui_{name} = {result.histogram.peak_to_peak_ps() / UI_PS:.3f}")
        print(f"phase_rms_ps_{name} = {result.histogram.rms_ps():.2f}")
        print(f"model_errors_{name} = {result.after_model_errors}")
        print(f"model_bits_{name} = {result.after_model_bits}")
        print(f"log10_ber_eye_{name} = {eye_log_ber:.2f}")
        print(f"log10_ber_{name} = {log_ber:.2f}")
        found[name] = run_margins(eye, wide_eye, settling, result.histogram)

    print_settling(settling)
    for name in found:
        for label, (margin, unit) in found[name].items():
            print_margin(label, name, margin, unit)

    for line in assumptions.lines(blocks):
        print(line)
    print(f"assumed_wide_clock_rj_ps_rms = {WIDE_CLOCK_RJ_PS:g}")
    print(f"ber_exponent = {worse_exponent(estimates[name] for name in estimates if name.endswith('sj020')):.2f}")
    print(f"ber_exponent_sj035 = {worse_exponent(estimates[name] for name in estimates if name.endswith('sj035')):.2f}")
    for label in ("timing_margin", "voltage_margin", "timing_margin_rj1", "timing_margin_settle"):
        for amplitude, suffix in (("sj020", ""), ("sj035", "_sj035")):
            pair = [found[name][label] for name in found if name.endswith(amplitude)]
            unit = pair[0][1]
            print(f"{label}{suffix}_{unit.lower()} = {margins.worst(margin.worst for margin, _ in pair):.3f}")
    bring_up.print_costs(results)
    cpu.report()


if __name__ == "__main__":
    from model.stateye import EyeError

    try:
        main()
    except (BenchError, HarnessError, EyeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        cpu.report()
        sys.exit(1)
