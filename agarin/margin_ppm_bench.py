import os
import sys
from pathlib import Path

import numpy as np

from agarin import bring_up, cpu, margin_bench
from agarin.bring_up import HarnessError
from agarin.margin_bench import GAINS, MODEL_REACH, SETTLE_WORDS, TRACE_EVERY
from agarin.model_bench import BenchError, block_measurements

ROOT = Path(__file__).resolve().parent.parent

SEED = 41
PPM = 200.0
BRING_UP_WORDS = 60_000

# 2^14 words of 16 bits is 262,144 bits a code, which puts the floor at 1.9e-6, under the 1e-4 edges
SCAN_EXPONENT = 14

# the pilot's walk only places the two windows and shows that each home passes, so a short dwell serves
PILOT_EXPONENT = 6

# each walk starts this many codes inside an edge of the pilot's eye and walks out through it
INSIDE_CODES = 3

SIDES = ("low", "high")


def windows(edges, clamp, inside=INSIDE_CODES):
    """Offset clamp and home of each walk: the home lies inside codes within an edge, and the clamp runs
    from there out to the end of the scan's clamp, so the walk leaves its home towards that edge only."""
    low, high = edges
    if low is None or high is None:
        raise BenchError(f"the 0 ppm eye has an unresolved edge ({margin_bench.describe(edges)}), "
                         f"so the walks cannot be placed")
    home_low = int(round(low)) + inside
    home_high = int(round(high)) - inside
    if not clamp[0] < home_low < home_high < clamp[1]:
        raise BenchError(f"homes {home_low} and {home_high} from edges {low:.2f} and {high:.2f} do not lie "
                         f"in order inside the clamp {clamp[0]} to {clamp[1]}")
    return {"low": ((clamp[0], home_low), home_low), "high": ((home_high, clamp[1]), home_high)}


def check_homes(placed, pilot):
    """Each home must have passed in the pilot's walk at the walks' own ppm, because the walk loads its
    reference there from a synchronised checker and times out at a failing code."""
    low, high = pilot.scan_range
    for side in SIDES:
        home = placed[side][1]
        if not low <= home <= high:
            raise BenchError(f"the {side} walk's home {home} lies outside the pilot's walk over {low} to {high}")
        if pilot.scan_counts.get(home) != 0:
            raise BenchError(f"the {side} walk's home {home} counted {pilot.scan_counts.get(home)!r} errors in the "
                             f"pilot, so it is not a passing code")


def side_edge(offsets, log_ber, side):
    """The edge that one walk was placed to cross, or None when the walk stayed under the target."""
    if side not in SIDES:
        raise BenchError(f"no side {side!r}")
    from model import margin

    low, high = margin.bathtub_edges(offsets, log_ber)
    return low if side == "low" else high


def check_manual(result, home):
    if result.cause != 0:
        raise BenchError(f"the walk from home {home} ended with cause {result.cause} ({result.cause_name})")
    control = result.reads.get("CONTROL")
    if control is None or not control & bring_up.MANUAL:
        raise BenchError(f"CONTROL reads back {control!r}, without the manual offset bit written")
    if result.reads.get("MANUAL_OFFSET") != home:
        raise BenchError(f"MANUAL_OFFSET reads back {result.reads.get('MANUAL_OFFSET')!r}, not the {home} written")
    if result.data_offset != home:
        raise BenchError(f"the walk ended at offset {result.data_offset}, not at its home {home}")


def run_walk(blocks, build, folder, clamp, exponent, *, ppm, seed, home=None):
    """Bring-up and one scan through the register port, checked as the margin bench checks its own."""
    codes_in_clamp = clamp[1] - clamp[0] + 1
    max_words = (codes_in_clamp + 2) * (2 ** exponent + 4 * SETTLE_WORDS) + 4096
    reads = ["SCAN_SETUP", "OFFSET_CLAMP", "GAINS"] + ([] if home is None else ["CONTROL", "MANUAL_OFFSET"])
    result = bring_up.bring_up(blocks, ppm=ppm, seed=seed, clamp=clamp, gains=GAINS, manual_offset=home,
                               max_words=BRING_UP_WORDS, folder=folder, build=build, scan_exponent=exponent,
                               scan_max_words=max_words, read_at_end=reads, trace_every=TRACE_EVERY)
    record, finished = margin_bench.scan_record(folder)
    margin_bench.check_run(result, clamp, exponent, record, finished)
    if home is not None:
        check_manual(result, home)
    return result, record


def pilot_edges(blocks, eye, result, record, bits, ceiling):
    """Edges of the eye with no phase error, on the edge code and phase that the pilot locked to."""
    from model import margin

    home = result.data_offset
    edge_code = margin_bench.scan_edge_code(result.trace)
    wide = np.arange(home - MODEL_REACH, home + MODEL_REACH + 1)
    d0, d180 = margin.reference_phases(blocks, edge_code, wide, (home, record[home].d0.mean_ps()))
    log_ber = margin.capped(margin.floored_model(margin.statistical_bathtub(eye.curve, d0, d180), bits), ceiling)
    return margin.bathtub_edges(wide, log_ber), edge_code


def walk_bathtubs(eye, result, record, bits):
    """Offsets, scan and model bathtubs (log10 BER, both floored and capped alike) of one walk, the model's
    own bathtub and the offsets whose counts saturated."""
    from model import margin

    unit, limit = bring_up.SCAN_ERRORS_PER_LINE_ERROR, bring_up.SCAN_COUNT_LIMIT
    offsets, ber = margin.scan_ber(result.scan_counts, bits, unit, limit)
    ceiling = margin.ceiling_log10(bits, unit, limit)
    scan_log = margin.capped(margin.floored_log_ber(ber, bits), ceiling)
    model_raw = margin.recorded_bathtub(eye.curve, record, offsets)
    model_log = margin.capped(margin.floored_model(model_raw, bits), ceiling)
    return offsets, scan_log, model_log, model_raw, margin.saturated(result.scan_counts, limit)


def compare(walks):
    """Edges and widths of scan and model from the two walks, each side from its own walk; any edge left
    unresolved stops the bench, since no width can be given without it."""
    from model import margin

    edges = {"scan": [], "model": []}
    for side in SIDES:
        offsets, scan_log, model_log = walks[side]
        for name, log_ber in (("scan", scan_log), ("model", model_log)):
            edge = side_edge(offsets, log_ber, side)
            if edge is None:
                raise BenchError(f"the {name}'s {side} edge is unresolved: its walk over offsets {offsets[0]} to "
                                 f"{offsets[-1]} stays under {margin.TARGET_BER:g} (log10 BER "
                                 f"{', '.join(f'{value:.2f}' for value in log_ber)})")
            edges[name].append(edge)
    scan_edges, model_edges = tuple(edges["scan"]), tuple(edges["model"])
    return scan_edges, model_edges, margin.width_error(scan_edges, model_edges)


def main():
    from model import margin
    from model.assumptions import Assumptions
    from model.stateye import StatEye
    from model.timedomain import DATA_BITS

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "margin_ppm" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    clamp, reason = margin_bench.scan_clamp(corner)
    exponent, note = margin_bench.scan_exponent(default=SCAN_EXPONENT)
    bits = DATA_BITS * 2 ** exponent
    print(f"offset clamp {clamp[0]} to {clamp[1]}: {reason}")
    print(f"walks at {PPM:+g} ppm: dwell 2^{exponent} words a code{note}, manual home {INSIDE_CODES} codes inside "
          f"each edge of the pilot's eye, seeds {SEED + 1} (low) and {SEED + 2} (high)")
    print(f"pilot at {PPM:+g} ppm: dwell 2^{PILOT_EXPONENT} words a code, seed {SEED}, to place the walks")

    blocks = block_measurements(corner, folder)
    cpu.report("block_cpu_seconds")
    assumptions = Assumptions()
    eye = StatEye(blocks, assumptions)
    build = bring_up.compile_rtl(folder)
    runs = []

    # pilot at the walks' ppm to place them on passing homes
    ceiling = margin.ceiling_log10(bits, bring_up.SCAN_ERRORS_PER_LINE_ERROR, bring_up.SCAN_COUNT_LIMIT)
    pilot, pilot_record = run_walk(blocks, build, folder / "pilot", clamp, PILOT_EXPONENT, ppm=PPM, seed=SEED)
    runs.append(pilot)
    placement, edge_code = pilot_edges(blocks, eye, pilot, pilot_record, bits, ceiling)
    placed = windows(placement, clamp)
    check_homes(placed, pilot)

    # one short walk across each edge at +200 ppm
    walks, kept = {}, {}
    for number, side in enumerate(SIDES, start=1):
        window, home = placed[side]
        result, record = run_walk(blocks, build, folder / side, window, exponent, ppm=PPM, seed=SEED + number,
                                  home=home)
        runs.append(result)
        offsets, scan_log, model_log, model_raw, full = walk_bathtubs(eye, result, record, bits)
        walks[side] = (offsets, scan_log, model_log)
        kept[side] = (result, record, model_raw, full)
    scan_edges, model_edges, difference = compare(walks)

    # figures, once every check has passed
    print(f"pilot_trained_offset = {pilot.data_offset}")
    print(f"pilot_edge_code = {edge_code}")
    print(f"pilot_eye_low_edge_codes = {placement[0]:.3f}")
    print(f"pilot_eye_high_edge_codes = {placement[1]:.3f}")
    for side in SIDES:
        window, home = placed[side]
        result, record, model_raw, full = kept[side]
        print(f"{side}_walk_clamp_low = {window[0]}")
        print(f"{side}_walk_clamp_high = {window[1]}")
        print(f"{side}_walk_home = {home}")
        print(f"{side}_walk_scan_low = {result.scan_range[0]}")
        print(f"{side}_walk_scan_high = {result.scan_range[1]}")
        print(f"{side}_walk_scan_words = {result.scan_words}")
        print(f"{side}_walk_saturated_codes = {len(full)}")
        if full:
            print(f"the {side} walk's counts saturated at offsets {', '.join(str(offset) for offset in full)}, "
                  f"which are lower bounds")
        for offset, scan_value, model_value in zip(walks[side][0], walks[side][1], model_raw):
            print(f"scan_count_{offset} = {result.scan_counts[offset]}")
            print(f"scan_log10_ber_{offset} = {scan_value:.3f}")
            print(f"model_log10_ber_{offset} = {max(model_value, margin_bench.RESOLVED_LOG10_BER):.3f}")
            print(f"phase_rms_ps_{offset} = {record[offset].d0.rms_ps():.2f}")
    for line in assumptions.lines(blocks):
        print(line)
    print(f"bits_per_code = {bits}")
    print(f"floor_log10_ber = {margin.floor_log10(bits):.3f}")
    print(f"ceiling_log10_ber = {ceiling:.3f}")
    print(f"saturated_codes = {sum(len(kept[side][3]) for side in SIDES)}")
    for side, scan_edge, model_edge in zip(SIDES, scan_edges, model_edges):
        print(f"scan_{side}_edge_codes = {scan_edge:.3f}")
        print(f"model_{side}_edge_codes = {model_edge:.3f}")
    print(f"scan_width_codes = {margin.width(scan_edges):.3f}")
    print(f"model_width_codes = {margin.width(model_edges):.3f}")
    print(f"width_error_codes = {difference:.3f}")

    print(f"scan_words = {sum(kept[side][0].scan_words for side in SIDES)}")
    bring_up.print_costs(runs)
    cpu.report()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, ValueError) as error:
        print(f"margin_ppm bench: {error}", file=sys.stderr)
        cpu.report()
        sys.exit(1)
