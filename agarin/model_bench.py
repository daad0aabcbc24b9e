import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from agarin import bring_up, codes, cpu
from agarin.bring_up import TRACK, HarnessError

ROOT = Path(__file__).resolve().parent.parent
UI_PS = 62.5

SJ_HZ = 10e6
SJ_PERIOD_WORDS = 100_000
AFTER_WORDS = SJ_PERIOD_WORDS + 10_000
MAX_WORDS = 60_000
TRACE_EVERY = 16
SIMULATORS = 2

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
    from model.assumptions import Assumptions
    from model.stateye import StatEye, ber_estimate

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_bench" / corner))
    folder.mkdir(parents=True, exist_ok=True)

    blocks = block_measurements(corner, folder)
    assumptions = Assumptions()
    eye = StatEye(blocks, assumptions)
    build = bring_up.compile_rtl(folder)

    with ThreadPoolExecutor(SIMULATORS) as pool:
        jobs = [pool.submit(closed_loop, blocks, folder, build, *run) for run in RUNS]
        results = [job.result() for job in jobs]

    estimates = {}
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

    for line in assumptions.lines(blocks):
        print(line)
    print(f"ber_exponent = {worse_exponent(estimates[name] for name in estimates if name.endswith('sj020')):.2f}")
    print(f"ber_exponent_sj035 = {worse_exponent(estimates[name] for name in estimates if name.endswith('sj035')):.2f}")
    bring_up.print_costs(results)
    cpu.report()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        cpu.report()
        sys.exit(1)
