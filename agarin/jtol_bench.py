import argparse
import json
import math
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from agarin import bring_up, codes, cpu, model_bench
from agarin.bring_up import HarnessError
from agarin.model_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
UI_PS = 62.5
WORD_PS = 1000.0

PPM = 200.0
SEED = 301
TARGET_LOG_BER = -12.0
SJ_HZ = 10e6

# bracket and bisection
FIRST_UPPER_UIPP = 0.5
DOUBLINGS = 5
CAP_UIPP = FIRST_UPPER_UIPP * 2 ** DOUBLINGS
STEPS = 6

# the tracking run covers this many SJ periods, and never fewer words than the model bench tracks
SJ_PERIODS = 8


@dataclass
class Step:
    uipp: float
    log_ber: float
    locked: bool
    passed: bool


@dataclass
class Tolerance:
    uipp: float
    fail_uipp: float | None
    steps: list

    @property
    def at_least_cap(self):
        return self.fail_uipp is None


def decide(uipp, log_ber, locked):
    """One step's verdict: the loop must end locked in track with the estimate at or under the target."""
    if not isinstance(locked, bool):
        raise BenchError(f"{uipp:g} UIpp: lock state {locked!r} is not a yes or no")
    if not isinstance(log_ber, (int, float)) or not math.isfinite(log_ber) or log_ber > 0:
        raise BenchError(f"{uipp:g} UIpp: log10 BER {log_ber!r} is not a probability")
    return Step(float(uipp), float(log_ber), locked, locked and log_ber <= TARGET_LOG_BER)


def checked(step, uipp):
    if not isinstance(step, Step) or not isinstance(step.passed, bool):
        raise BenchError(f"{uipp:g} UIpp: the run gave no decision ({step!r})")
    if step.uipp != uipp:
        raise BenchError(f"asked for {uipp:g} UIpp, the run reports {step.uipp!r}")
    return step


def search(evaluate, first_upper=FIRST_UPPER_UIPP, doublings=DOUBLINGS, steps=STEPS):
    """Largest passing SJ from a pass at 0, a fail found by doubling first_upper at most `doublings`
    times, and then `steps` halvings of the bracket. evaluate(uipp) returns a Step."""
    if first_upper <= 0 or doublings < 0 or steps < 0:
        raise ValueError("the bracket needs a positive first upper bound and counts of zero or more")
    taken = []

    def passes(uipp):
        step = checked(evaluate(uipp), uipp)
        taken.append(step)
        return step.passed

    if not passes(0.0):
        raise BenchError("the loop fails with no SJ, so there is no tolerance to bracket")

    low, high = 0.0, None
    for doubling in range(doublings + 1):
        upper = first_upper * 2 ** doubling
        if not passes(upper):
            high = upper
            break
        low = upper
    if high is None:
        return Tolerance(low, None, taken)

    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return Tolerance(low, high, taken)


def tracked_words(sj_hz, periods=SJ_PERIODS, least=model_bench.AFTER_WORDS):
    if sj_hz <= 0:
        raise ValueError("the SJ frequency must be positive")
    return max(int(least), math.ceil(periods * 1e12 / (sj_hz * WORD_PS)))


def tag(sj_hz):
    """Figure suffix of a frequency: 10 MHz is 10mhz, 100 kHz is 0p1mhz."""
    return f"{sj_hz / 1e6:g}".replace(".", "p") + "mhz"


def load_blocks(path, corner, folder):
    from model import blocks as model_blocks

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no block measurements at {path}")
    measured = model_blocks.load(path)
    if measured.corner != corner:
        raise BenchError(f"{path} holds blocks of {measured.corner}, not {corner}")
    print(f"blocks: {path}, measured at {corner} earlier in this make run")
    measured.save(folder / "blocks.json")
    return measured


class Loop:
    """Closed loops at one frequency, each in its own folder, with the same seed at every SJ."""

    def __init__(self, blocks, folder, build, sj_hz):
        from model.assumptions import Assumptions
        from model.stateye import StatEye

        self.blocks = blocks
        self.folder = folder
        self.build = build
        self.sj_hz = sj_hz
        self.after_words = tracked_words(sj_hz)
        self.assumptions = Assumptions()
        self.eye = StatEye(blocks, self.assumptions)
        self.results = []

    def __call__(self, uipp):
        from model.stateye import ber_estimate

        number = len(self.results) + 1
        name = f"step{number:02d}"
        result = bring_up.bring_up(self.blocks, ppm=PPM, sj_uipp=uipp, sj_hz=self.sj_hz, seed=SEED,
                                   max_words=model_bench.MAX_WORDS, folder=self.folder / name, build=self.build,
                                   after_words=self.after_words, trace_every=model_bench.TRACE_EVERY,
                                   clamp=codes.CLAMP)
        self.results.append(result)
        if result.histogram is None or result.histogram.total // 2 < self.after_words:
            raise BenchError(f"{name}: no phase histogram over the {self.after_words} tracked words")
        eye_log_ber = ber_estimate(self.blocks, self.assumptions, result.histogram, self.eye)
        log_ber = model_bench.run_log_ber(eye_log_ber, result.after_model_errors, result.after_model_bits)
        step = decide(uipp, log_ber, model_bench.settled(result))
        state = result.state_name if result.cause == 0 else f"{result.state_name} ({result.cause_name})"
        print(f"step {number}: {uipp:.4f} UIpp, log10 BER {log_ber:.2f}, locked {int(result.locked)}, "
              f"state {state}, phase {result.histogram.peak_to_peak_ps() / UI_PS:.3f} UIpp, "
              f"{'pass' if step.passed else 'fail'}", flush=True)
        return step


def report(tolerance, sj_hz, folder, after_words):
    suffix = tag(sj_hz)
    if tolerance.at_least_cap:
        print(f"result: passes at the cap of {CAP_UIPP:g} UIpp at {sj_hz / 1e6:g} MHz, so the tolerance is at "
              f"least {CAP_UIPP:g} UIpp")
    else:
        print(f"result: {tolerance.uipp:.4f} UIpp passes and {tolerance.fail_uipp:.4f} UIpp fails at "
              f"{sj_hz / 1e6:g} MHz")
    print(f"jtol_uipp_{suffix} = {tolerance.uipp:.4f}")
    print(f"jtol_at_least_cap_{suffix} = {int(tolerance.at_least_cap)}")
    if not tolerance.at_least_cap:
        print(f"jtol_resolution_uipp_{suffix} = {tolerance.fail_uipp - tolerance.uipp:.4f}")
    print(f"jtol_steps_{suffix} = {len(tolerance.steps)}")
    print(f"tracked_words = {after_words}")
    record = {"sj_hz": sj_hz, "ppm": PPM, "seed": SEED, "target_log10_ber": TARGET_LOG_BER,
              "tracked_words": after_words, "cap_uipp": CAP_UIPP, "uipp": tolerance.uipp,
              "fail_uipp": tolerance.fail_uipp, "at_least_cap": tolerance.at_least_cap,
              "steps": [asdict(step) for step in tolerance.steps]}
    (folder / "jtol.json").write_text(json.dumps(record, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest SJ at +200 ppm with the BER estimate at or under 1e-12")
    parser.add_argument("--sj-mhz", type=float, default=SJ_HZ / 1e6, help="SJ frequency in MHz")
    parser.add_argument("--blocks", type=Path, help="block measurements made earlier in the same make run")
    parser.add_argument("--blocks-only", action="store_true", help="measure the blocks and stop")
    args = parser.parse_args(argv)
    sj_hz = args.sj_mhz * 1e6
    if not math.isfinite(sj_hz) or sj_hz <= 0:
        raise BenchError(f"SJ frequency {args.sj_mhz} MHz is not positive")

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "jtol_bench" / corner))
    folder.mkdir(parents=True, exist_ok=True)

    if args.blocks is not None:
        blocks = load_blocks(args.blocks, corner, folder)
    else:
        blocks = model_bench.block_measurements(corner, folder)
    if args.blocks_only:
        cpu.report()
        return

    build = bring_up.compile_rtl(folder)
    loop = Loop(blocks, folder, build, sj_hz)
    print(f"sj at {sj_hz / 1e6:g} MHz, {PPM:+g} ppm, seed {SEED}, {loop.after_words} tracked words, "
          f"target log10 BER {TARGET_LOG_BER:g}")
    tolerance = search(loop)
    report(tolerance, sj_hz, folder, loop.after_words)
    for line in loop.assumptions.lines(blocks):
        print(line)
    bring_up.print_costs(loop.results)
    cpu.report()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError) as error:
        print(f"jtol bench: {error}", file=sys.stderr)
        cpu.report()
        sys.exit(1)
