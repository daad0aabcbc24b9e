import json
import os
import sys
from pathlib import Path

import numpy as np

from agarin import bring_up, codes, cpu
from agarin.bring_up import SCAN, TRACK, HarnessError
from agarin.model_bench import BenchError, block_measurements

ROOT = Path(__file__).resolve().parent.parent

SEED = 31
PPM = 0.0
SJ_UIPP = 0.0
GAINS = {"tracking_kp": 2, "scan_kp": 4, "ki": 12}
BRING_UP_WORDS = 60_000
TRACE_EVERY = 16

# 2^16 words of 16 bits is 1,048,576 bits a code, and 2^15 would fall short of 1e6
SCAN_EXPONENT = 16
SETTLE_WORDS = 8
WALK_LIMIT = 0.01
MIN_CAPTURE_PS = 10.0

# the statistical bathtub is taken this many codes each side of the trained offset, which keeps
# its phases inside the eye's window of one UI each side of the centre
MODEL_REACH = 24

# random jitter is cut at 12 sigma, so a rate under 1e-30 is printed as 1e-30
RESOLVED_LOG10_BER = -30.0

REFERENCE_TIMEOUT = 7


def scan_clamp(corner, environment=None):
    """Offset clamp written for the scan, and the reason for it."""
    environment = os.environ if environment is None else environment
    text = environment.get("AGARIN_MARGIN_CLAMP")
    if text:
        try:
            low, high = (int(part) for part in text.split(","))
        except ValueError:
            raise BenchError(f"AGARIN_MARGIN_CLAMP must read LOW,HIGH, not {text!r}") from None
        bring_up.clamp_word((low, high))
        return (low, high), "AGARIN_MARGIN_CLAMP, a scan outside CI"
    return codes.CLAMP, (f"the logic's reset clamp, within which the lane bench of the same sign-off run holds every "
                         f"capture to {MIN_CAPTURE_PS:g} ps at every corner (capture_early, capture_late)")


def scan_exponent(environment=None, default=SCAN_EXPONENT):
    environment = os.environ if environment is None else environment
    text = environment.get("AGARIN_SCAN_EXPONENT")
    if not text:
        return default, ""
    try:
        value = int(text)
    except ValueError:
        raise BenchError(f"AGARIN_SCAN_EXPONENT must be a whole number, not {text!r}") from None
    if not 1 <= value <= 31:
        raise BenchError(f"AGARIN_SCAN_EXPONENT {value} is outside 1 to 31")
    return value, " (AGARIN_SCAN_EXPONENT, development only)"


def scan_record(folder):
    """The model's record of the scan, offset by offset, from the cocotb run's result."""
    from model.timedomain import OffsetRecord

    path = Path(folder) / "result.json"
    try:
        data = json.loads(path.read_text())
        record = {int(offset): OffsetRecord.from_dict(entry) for offset, entry in data["scan_record"].items()}
        finished = bool(data["scan_finished"])
    except (OSError, KeyError, ValueError, TypeError, AttributeError) as error:
        raise BenchError(f"{path}: no record of the scan ({error})") from None
    return record, finished


def scan_edge_code(trace):
    """Edge code held most often while the scan ran."""
    during = trace.edge_code[trace.state == SCAN]
    if len(during) == 0:
        raise BenchError("the trace holds no word of the scan")
    return int(np.bincount(during, minlength=codes.CODES).argmax())


def check_run(result, clamp, exponent, record, finished):
    if result.state != TRACK or result.cal_fail or not result.locked:
        raise BenchError(f"bring-up and scan ended in {result.state_name}, locked {int(result.locked)}, "
                         f"cal_fail {int(result.cal_fail)}, cause {result.cause_name}")
    if not finished:
        raise BenchError(f"the scan did not return to track within {result.scan_words} words")

    # the walk returns home on a reference time-out with no counts of its own
    if result.cause == REFERENCE_TIMEOUT:
        raise BenchError(f"the walk's reference was not loaded at its home offset {result.data_offset} "
                         f"(cause {result.cause}, {result.cause_name})")
    expected = {"SCAN_SETUP": exponent, "OFFSET_CLAMP": bring_up.clamp_word(clamp),
                "GAINS": bring_up.gains_word(**GAINS)}
    for name, value in expected.items():
        if result.reads.get(name) != value:
            raise BenchError(f"{name} reads back {result.reads.get(name)!r}, not the {value} written")
    if result.scan_range is None:
        raise BenchError("no scan range was read")
    low, high = result.scan_range
    if not clamp[0] <= low <= result.data_offset <= high <= clamp[1]:
        raise BenchError(f"scan range {low} to {high} and trained offset {result.data_offset} "
                         f"do not lie inside the clamp {clamp[0]} to {clamp[1]}")
    if sorted(result.scan_counts) != list(range(low, high + 1)):
        raise BenchError(f"the counts read cover {sorted(result.scan_counts)}, not {low} to {high}")
    short = [offset for offset in range(low, high + 1)
             if offset not in record or record[offset].words < 2 ** exponent + SETTLE_WORDS]
    if short:
        raise BenchError(f"the model spent fewer than {2 ** exponent + SETTLE_WORDS} words at offsets {short}")


def describe(edges):
    return ", ".join("unresolved" if edge is None else f"{edge:.2f}" for edge in edges)


def main():
    from model.assumptions import Assumptions

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "margin" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    clamp, reason = scan_clamp(corner)
    exponent, note = scan_exponent()
    print(f"offset clamp {clamp[0]} to {clamp[1]}: {reason}")
    print(f"scan: dwell 2^{exponent} words a code{note}, scan kp {GAINS['scan_kp']}, tracking kp {GAINS['tracking_kp']}, "
          f"ki {GAINS['ki']}, integrator held by the logic during the scan")
    print(f"lane model: PRBS7, {PPM:g} ppm, no sinusoidal jitter, seed {SEED}, bring-up within {BRING_UP_WORDS} words")
    print(f"clamp_low = {clamp[0]}")
    print(f"clamp_high = {clamp[1]}")
    print(f"scan_exponent = {exponent}")
    print(f"seed = {SEED}")

    blocks = block_measurements(corner, folder)
    assumptions = Assumptions()
    build = bring_up.compile_rtl(folder)

    # bring-up and scan through the register port
    scan_folder = folder / "scan"
    max_words = (clamp[1] - clamp[0] + 3) * (2 ** exponent + 4 * SETTLE_WORDS) + 4096
    result = bring_up.bring_up(blocks, ppm=PPM, sj_uipp=SJ_UIPP, seed=SEED, clamp=clamp, gains=GAINS,
                               max_words=BRING_UP_WORDS, folder=scan_folder, build=build, scan_exponent=exponent,
                               scan_max_words=max_words, read_at_end=["SCAN_SETUP", "OFFSET_CLAMP", "GAINS"],
                               trace_every=TRACE_EVERY)
    record, finished = scan_record(scan_folder)
    check_run(result, clamp, exponent, record, finished)
    print(f"centring_stop_low = {int(result.stop_low)}")
    print(f"centring_stop_high = {int(result.stop_high)}")
    for line in result.centring_report(clamp):
        print(line)
    print(f"trained offset {result.data_offset}, edge code {result.edge_code}, bring-up done at word "
          f"{result.done_word}, scan {result.scan_range[0]} to {result.scan_range[1]} in {result.scan_words} words")
    analyse(blocks, assumptions, result, record, folder, corner, clamp)

    bring_up.print_costs([result])
    cpu.report()


def pooled_comparison(eye, pooled, offsets, d0, d180, bits, ceiling):
    """Edges of the eye convolved with one histogram pooled over the scan, or None where its phases leave
    the eye's window. It is printed beside the row's figure only, so a loop that wandered during a dwell
    gives a line of text here rather than stopping the bench."""
    from model import margin

    reach = max(abs(pooled.centres_ps()[0]), abs(pooled.centres_ps()[-1]))
    if min(d0.min(), d180.min()) - reach < eye.phases_ps[0] or max(d0.max(), d180.max()) + reach > eye.phases_ps[-1]:
        print(f"the pooled comparison is not made: its phase errors reach {reach:.1f} ps, "
              f"outside the eye's window of {eye.phases_ps[0]:.1f} to {eye.phases_ps[-1]:.1f} ps")
        return None
    return margin.bathtub_edges(offsets, margin.capped(margin.floored_model(
        margin.statistical_bathtub(eye.curve.convolved(pooled), d0, d180), bits), ceiling))


def analyse(blocks, assumptions, result, record, folder, corner, clamp):
    from model import margin
    from model.stateye import StatEye
    from model.timedomain import DATA_BITS
    from tb import plot_bathtub

    low, high = result.scan_range
    home = result.data_offset
    bits = DATA_BITS * 2 ** result.reads["SCAN_SETUP"]
    for name, value in (("trained_offset", home), ("scan_low", low), ("scan_high", high),
                        ("scan_words", result.scan_words)):
        print(f"{name} = {value}")

    # scan bathtub from the logic's counts, floored and capped
    unit, limit = bring_up.SCAN_ERRORS_PER_LINE_ERROR, bring_up.SCAN_COUNT_LIMIT
    offsets, ber = margin.scan_ber(result.scan_counts, bits, unit, limit)
    full = margin.saturated(result.scan_counts, limit)
    ceiling = margin.ceiling_log10(bits, unit, limit)
    scan_log = margin.capped(margin.floored_log_ber(ber, bits), ceiling)
    scan_edges = margin.bathtub_edges(offsets, scan_log)

    # statistical eye with the phase errors recorded at each code of the scan, bounded as the scan is
    eye = StatEye(blocks, assumptions)
    model_log = margin.recorded_bathtub(eye.curve, record, offsets)
    model_edges = margin.bathtub_edges(offsets, margin.capped(margin.floored_model(model_log, bits), ceiling))

    # for comparison: one histogram pooled over the codes under 1 %, and the eye with no phase error
    edge_code = scan_edge_code(result.trace)
    wide = np.arange(home - MODEL_REACH, home + MODEL_REACH + 1)
    d0, d180 = margin.reference_phases(blocks, edge_code, wide, (home, record[home].d0.mean_ps()))
    tracked = {offset: record[offset] for offset, rate in zip(offsets, ber) if rate <= WALK_LIMIT}
    pooled = margin.phase_errors(tracked, wide, d0, d180)
    pooled_edges = pooled_comparison(eye, pooled, wide, d0, d180, bits, ceiling)
    plain_log = margin.statistical_bathtub(eye.curve, d0, d180)
    plain_edges = margin.bathtub_edges(wide, margin.capped(margin.floored_model(plain_log, bits), ceiling))

    for offset, value in zip(offsets, ber):
        entry = record[offset]
        print(f"scan_count_{offset} = {result.scan_counts[offset]}")
        if value > 0:
            print(f"scan_log10_ber_{offset} = {np.log10(value):.3f}")
        print(f"model_log10_ber_{offset} = {max(model_log[offset - low], RESOLVED_LOG10_BER):.3f}")
        print(f"model_errors_{offset} = {entry.errors}")
        print(f"phase_rms_ps_{offset} = {entry.d0.rms_ps():.2f}")
    print(f"scan_edge_code = {edge_code}")
    print(f"pooled_phase_error_rms_ps = {pooled.rms_ps():.3f}")
    print(f"pooled_phase_error_pp_ps = {pooled.peak_to_peak_ps():.3f}")
    for line in assumptions.lines(blocks):
        print(line)

    print(f"bits_per_code = {bits}")
    print(f"floor_log10_ber = {margin.floor_log10(bits):.3f}")
    print(f"ceiling_log10_ber = {ceiling:.3f}")
    print(f"saturated_codes = {len(full)}")
    if full:
        print(f"saturated counts ({limit}) at offsets {', '.join(str(offset) for offset in full)}: each is a lower "
              f"bound, so both bathtubs are cut at a line rate of {10 ** ceiling:.4f}")
    print(f"scan_edges_codes = {describe(scan_edges)}")
    print(f"model_edges_codes = {describe(model_edges)}")
    if pooled_edges is not None:
        print(f"pooled_edges_codes = {describe(pooled_edges)}")
    print(f"no_phase_error_edges_codes = {describe(plain_edges)}")
    for side, edge, end in (("low", scan_edges[0], low), ("high", scan_edges[1], high)):
        if edge is None:
            print(f"the scan's {side} edge is unresolved: the walk stopped at offset {end}, the clamp end, "
                  f"before its line error rate passed {margin.TARGET_BER:g}, so no width is compared")
    for side, edge in (("low", model_edges[0]), ("high", model_edges[1])):
        if edge is None:
            print(f"the model's {side} edge is unresolved: its bathtub stays under {margin.TARGET_BER:g} "
                  f"to the last scanned offset, so no width is compared")
    for name, edges in (("scan", scan_edges), ("model", model_edges), ("pooled", pooled_edges),
                        ("no_phase_error", plain_edges)):
        value = None if edges is None else margin.width(edges)
        if value is not None:
            print(f"{name}_width_codes = {value:.3f}")
    difference = margin.width_error(scan_edges, model_edges)
    if difference is not None:
        print(f"width_error_codes = {difference:.3f}")

    # plot data and picture
    data = {"corner": corner, "clamp": list(clamp), "scan_exponent": result.reads["SCAN_SETUP"],
            "bits_per_code": bits, "seed": SEED, "trained_offset": home, "edge_code": edge_code,
            "target_ber": margin.TARGET_BER, "scan_errors_per_line_error": unit,
            "ceiling_log10_ber": ceiling, "saturated_offsets": [int(offset) for offset in full],
            "scan_offsets": [int(offset) for offset in offsets], "scan_log10_ber": [float(value) for value in scan_log],
            "scan_counts": [int(result.scan_counts[offset]) for offset in offsets],
            "model_offsets": [int(offset) for offset in offsets],
            "model_log10_ber": [float(value) for value in model_log],
            "eye_offsets": [int(offset) for offset in wide], "eye_log10_ber": [float(value) for value in plain_log],
            "scan_edges": list(scan_edges), "model_edges": list(model_edges), "width_error_codes": difference}
    (folder / "bathtub.json").write_text(json.dumps(data, indent=1) + "\n")
    plot_bathtub.plot(data, folder / "bathtub.png", f"margin bench at {corner}, model, {bits:,} bits a code")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, ValueError) as error:
        print(f"margin bench: {error}", file=sys.stderr)
        cpu.report()
        sys.exit(1)
