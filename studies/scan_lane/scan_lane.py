import argparse
import hashlib
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import bits, codes, cpu, lane, measure, transmitter  # noqa: E402
from agarin.margin_bench import MODEL_REACH  # noqa: E402

RUNS = ROOT / "build" / "scan_lane"
PAGE = ROOT / "doc" / "scan_lane.rst"
PLAN = "plan.json"
LANE_RESULT = "lane.json"
BLOCKS = "blocks.json"

FAIL_LOG10 = -1.0
PASS_LOG10 = -9.0

# random jitter is cut at 12 sigma, so a rate under 1e-30 is shown as 1e-30
RESOLVED_LOG10_BER = -30.0

# (point, side, prediction); a "fail" point is the innermost offset above 1e-1 on its side and a
# "pass" point the outermost under 1e-9
POINTS = (("low_fail", "low", "fail"), ("low_pass", "low", "pass"),
          ("high_pass", "high", "pass"), ("high_fail", "high", "fail"))
PREDICTIONS = {"fail": "above 1e-1", "pass": "below 1e-9"}

BATHTUB_KIND = ("static: model.stateye.bathtub, the statistical eye (CTLE and slicer noise, transmitter and clock RJ, "
                "slicer offset) read at the D0 and D180 phases of each data code with the edge code held, "
                "without a loop phase histogram, because the transistor lane holds its codes fixed")


class ScanLaneError(RuntimeError):
    pass


# offset choice

def choose(offsets, log_ber, fail=FAIL_LOG10, passing=PASS_LOG10):
    """The four data offsets to run, from a bathtub of log10 BER against consecutive offsets.

    On each side of the best offset the pass point is the outermost offset of the run under
    passing about it, and the fail point the first offset beyond that run above fail.
    """
    offsets = np.asarray(offsets)
    log_ber = np.asarray(log_ber, dtype=float)
    if offsets.ndim != 1 or offsets.shape != log_ber.shape or len(offsets) < 3:
        raise ScanLaneError("a bathtub needs one log10 BER for each of three offsets or more")
    if offsets.dtype.kind not in "iu" or np.any(np.diff(offsets) != 1):
        raise ScanLaneError("bathtub offsets must be consecutive whole numbers")
    if np.any(np.isnan(log_ber)) or np.any(log_ber > 0):
        raise ScanLaneError("a bathtub must hold log10 BERs at or below 0")

    best = int(np.argmin(log_ber))
    if not log_ber[best] < passing:
        raise ScanLaneError(f"no offset of the bathtub lies under 1e{passing:g}")
    left, right = best, best
    while left > 0 and log_ber[left - 1] < passing:
        left -= 1
    while right < len(log_ber) - 1 and log_ber[right + 1] < passing:
        right += 1

    low = next((index for index in range(left - 1, -1, -1) if log_ber[index] > fail), None)
    high = next((index for index in range(right + 1, len(log_ber)) if log_ber[index] > fail), None)
    for side, index, end in (("low", low, offsets[0]), ("high", high, offsets[-1])):
        if index is None:
            raise ScanLaneError(f"the bathtub's {side} side stays at or under 1e{fail:g} out to offset {end}")
    return {"low_fail": int(offsets[low]), "low_pass": int(offsets[left]),
            "high_pass": int(offsets[right]), "high_fail": int(offsets[high])}


# agreement

def check_count(errors, total):
    for name, value in (("errors", errors), ("bits", total)):
        if not isinstance(value, (int, np.integer)) or isinstance(value, bool):
            raise ScanLaneError(f"{name} must be a whole number, not {value!r}")
    if total < lane.LANE_BITS:
        raise ScanLaneError(f"{total} bits compared, fewer than {lane.LANE_BITS}")
    if not 0 <= errors <= total:
        raise ScanLaneError(f"{errors} errors in {total} bits is not a count")


def agrees(prediction, errors, total):
    """Above 1e-1 the lane must show an error, below 1e-9 none."""
    check_count(errors, total)
    if prediction == "fail":
        return errors >= 1
    if prediction == "pass":
        return errors == 0
    raise ScanLaneError(f"unknown prediction {prediction!r}")


def likely_errors(log_ber, total):
    """Expected errors in total bits at a BER, and the chance of one error or more."""
    if not math.isfinite(log_ber) or log_ber > 0:
        raise ScanLaneError(f"log10 BER {log_ber} is not a probability")
    rate = 10.0 ** log_ber
    return total * rate, -math.expm1(total * math.log1p(-rate)) if rate < 1 else 1.0


# model

def model_bathtub(blocks, edge_code, home, reach=MODEL_REACH):
    """Offsets about the trained one and the model's log10 BER at each, D0 at home placed as the model places it."""
    from model.stateye import StatEye, bathtub, code_phases_ps

    eye = StatEye(blocks)
    home_d0, _ = code_phases_ps(blocks, edge_code, [home], eye.centre_ps)
    anchor = (home, float(home_d0[0]))
    offsets = np.arange(home - reach, home + reach + 1)
    d0, d180 = code_phases_ps(blocks, edge_code, offsets, eye.centre_ps, anchor=anchor)

    # keep the offsets whose phases the eye's window of one UI each side of its centre holds
    inside = ((np.minimum(d0, d180) >= eye.phases_ps[0]) & (np.maximum(d0, d180) <= eye.phases_ps[-1]))
    middle = reach
    if not inside[middle]:
        raise ScanLaneError(f"the trained offset {home} samples outside the eye's window")
    low, high = middle, middle
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(offsets) - 1 and inside[high + 1]:
        high += 1
    offsets = offsets[low:high + 1]
    log_ber = bathtub(eye.curve, blocks, edge_code, offsets, eye.centre_ps, anchor=anchor)
    return eye, offsets, log_ber, d0[low:high + 1], d180[low:high + 1]


def shown(log_ber):
    return max(float(log_ber), RESOLVED_LOG10_BER)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def plan(corner):
    """Blocks, bring-up and the model's bathtub at this corner, and the four offsets to run."""
    blocks = lane.block_measurements(corner)
    choice, result = lane.logic_codes(blocks, corner)
    print(f"codes from the logic on the model of this corner: edge {choice.edge_code}, data offset "
          f"{choice.data_offset}, data {choice.data_code} (bring-up seed {lane.BRING_UP_SEED}, done at word "
          f"{result.done_word}, offset clamp {codes.CLAMP[0]} to {codes.CLAMP[1]})")
    eye, offsets, log_ber, d0, d180 = model_bathtub(blocks, choice.edge_code, choice.data_offset)
    picks = choose(offsets, log_ber)
    for line in eye.assumptions.lines(blocks):
        print(line)

    rates = dict(zip(offsets.tolist(), log_ber.tolist()))
    points = {}
    for name, side, prediction in POINTS:
        offset = picks[name]
        points[name] = {"side": side, "prediction": prediction, "offset": offset,
                        "data_code": (choice.edge_code + offset) % codes.CODES, "model_log10_ber": rates[offset]}
    record = {
        "corner": corner.name, "edge_code": choice.edge_code, "trained_offset": choice.data_offset,
        "data_code": choice.data_code, "bring_up_seed": lane.BRING_UP_SEED, "bathtub": BATHTUB_KIND,
        "blocks": BLOCKS, "blocks_sha256": digest(Path(corner.folder) / BLOCKS),
        "offsets": offsets.tolist(), "model_log10_ber": log_ber.tolist(),
        "d0_ps": d0.tolist(), "d180_ps": d180.tolist(), "points": points,
    }
    (Path(corner.folder) / PLAN).write_text(json.dumps(record, indent=1) + "\n")

    print(f"bathtub: {BATHTUB_KIND}")
    for offset, value in rates.items():
        print(f"model_log10_ber_{offset} = {shown(value):.3f}")
    print(f"edge_code = {choice.edge_code}")
    print(f"trained_offset = {choice.data_offset}")
    for name, point in points.items():
        print(f"{name}_offset = {point['offset']}")
        print(f"{name}_model_log10_ber = {shown(point['model_log10_ber']):.3f}")
    return record


# lane at one offset

def read_plan(folder):
    path = Path(folder) / PLAN
    try:
        record = json.loads(path.read_text())
        edge = record["edge_code"]
        points = [record["points"][name] for name, *_ in POINTS]
        offsets = [point["offset"] for point in points]
        rates = [point["model_log10_ber"] for point in points]
        texts = [record[key] for key in ("corner", "blocks", "blocks_sha256")]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ScanLaneError(f"{path}: no readable plan ({error})") from None
    if not isinstance(edge, int) or not 0 <= edge < codes.CODES:
        raise ScanLaneError(f"{path}: edge code {edge!r} is not a code")
    if not all(isinstance(offset, int) and not isinstance(offset, bool) for offset in offsets):
        raise ScanLaneError(f"{path}: offsets {offsets} are not whole numbers")
    if not all(isinstance(rate, (int, float)) and math.isfinite(rate) and rate <= 0 for rate in rates):
        raise ScanLaneError(f"{path}: model rates {rates} are not log10 BERs")
    if not all(isinstance(text, str) and text for text in texts):
        raise ScanLaneError(f"{path}: no corner or blocks named")
    return record


def plan_blocks(folder, record):
    from model import blocks as model_blocks

    path = Path(folder) / record["blocks"]
    if not path.is_file() or digest(path) != record["blocks_sha256"]:
        raise ScanLaneError(f"{path} is missing or is not the file that the plan was made from")
    return model_blocks.load(path)


def lane_choice(blocks, edge_code, offset):
    data = (edge_code + offset) % codes.CODES
    instant = blocks.sampling_instant_ps
    return codes.Choice(edge_code, offset, data,
                        float(codes.sampling_times(blocks.edge_rise_ps, instant)[edge_code]),
                        float(codes.sampling_times(blocks.data_rise_ps, instant)[data]))


def data_errors(corner, sent, time, columns):
    """Data bits of the bus against those sent, aligned and compared as the lane bench does."""
    edges, rows = lane.bus_words(time, columns, corner.vdd, lane.RESET_RELEASE + lane.SETTLE_WORDS * lane.WORD)
    data, _ = lane.serial(rows)
    first = int(np.floor((edges[0] - transmitter.T0) / lane.UI)) - 8
    if first > lane.MAX_LATENCY:
        raise ScanLaneError("the first bus word comes after the latency window")
    return bits.compare(sent, lane.aligned(data, first), lane.MAX_LATENCY, minimum_bits=lane.LANE_BITS)


def run_point(corner, plan_folder, name, top):
    record = read_plan(plan_folder)
    if record["corner"] != corner.name:
        raise ScanLaneError(f"the plan is of {record['corner']}, not {corner.name}")
    blocks = plan_blocks(plan_folder, record)
    print(f"blocks: {Path(plan_folder) / record['blocks']}, measured once by the plan of this run")
    point = record["points"][name]
    choice = lane_choice(blocks, record["edge_code"], point["offset"])
    print(f"{name}: edge code {choice.edge_code}, data offset {choice.data_offset}, data code {choice.data_code}, "
          f"model log10 BER {shown(point['model_log10_ber']):.3f}")
    print(f"lane top: {top}")

    before = cpu.cpu_seconds()
    sent, time, columns = lane.run_lane(corner, choice, top)
    seconds = cpu.cpu_seconds() - before
    compared = data_errors(corner, sent, time, columns)
    result = {"point": name, "offset": choice.data_offset, "edge_code": choice.edge_code,
              "data_code": choice.data_code, "data_errors": compared.errors, "bits": compared.bits,
              "latency_ui": compared.latency, "lane_cpu_seconds": seconds}
    (Path(corner.folder) / LANE_RESULT).write_text(json.dumps(result, indent=1) + "\n")
    for key in ("offset", "edge_code", "data_code", "data_errors", "bits", "latency_ui"):
        print(f"{key} = {result[key]}")
    print(f"lane_cpu_seconds = {seconds:.1f}")
    return result


# results and page

def read_lane(path, name, record):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
        found = {key: result[key] for key in ("point", "offset", "edge_code", "data_errors", "bits",
                                              "lane_cpu_seconds")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ScanLaneError(f"{path}: no readable lane result ({error})") from None
    expected = {"point": name, "offset": record["points"][name]["offset"], "edge_code": record["edge_code"]}
    for key, value in expected.items():
        if found[key] != value:
            raise ScanLaneError(f"{path}: {key} is {found[key]!r}, but the plan gives {value!r}")
    check_count(found["data_errors"], found["bits"])
    if not isinstance(found["lane_cpu_seconds"], (int, float)) or not found["lane_cpu_seconds"] > 0:
        raise ScanLaneError(f"{path}: lane CPU seconds {found['lane_cpu_seconds']!r}")
    return found


def bench_cpu(log):
    """The bench's own cpu_seconds print, the last in its log."""
    found = re.findall(r"^cpu_seconds = ([0-9.]+)$", Path(log).read_text(), re.MULTILINE) if Path(log).is_file() else []
    if not found:
        raise ScanLaneError(f"{log}: no cpu_seconds")
    return float(found[-1])


def run_folder(runs, name, bench):
    return Path(runs) / name / "sim" / "spec" / bench / "tt"


def read_record(path):
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise ScanLaneError(f"{path}: no commit on its first line")
    return lines


def collect(runs=RUNS):
    runs = Path(runs)
    lines = read_record(runs / "run.txt")
    plan_folder = run_folder(runs, "plan", "plan")
    record = read_plan(plan_folder)
    rows = []
    for name, side, prediction in POINTS:
        folder = run_folder(runs, name, "lane")
        found = read_lane(folder / LANE_RESULT, name, record)
        log_ber = record["points"][name]["model_log10_ber"]
        expected, chance = likely_errors(log_ber, found["bits"])
        rows.append({"point": name, "side": side, "prediction": prediction, "offset": found["offset"],
                     "data_code": (record["edge_code"] + found["offset"]) % codes.CODES,
                     "model_log10_ber": log_ber, "errors": found["data_errors"], "bits": found["bits"],
                     "expected_errors": expected, "chance_of_an_error": chance,
                     "agrees": agrees(prediction, found["data_errors"], found["bits"]),
                     "lane_cpu_seconds": found["lane_cpu_seconds"],
                     "bench_cpu_seconds": bench_cpu(folder / "command.log")})
    command = next((line.split(":", 1)[1].strip() for line in lines if line.startswith("command:")), None)
    if not command:
        raise ScanLaneError(f"{runs / 'run.txt'}: no command")
    changed = [line.split()[-1] for line in lines if re.match(r"^( M|M |MM|A |\?\?) ", line)]
    return {"commit": lines[0].strip(), "command": command, "changed": changed, "corner": record["corner"],
            "edge_code": record["edge_code"], "trained_offset": record["trained_offset"],
            "bathtub": record["bathtub"], "plan_cpu_seconds": bench_cpu(plan_folder / "command.log"),
            "rows": rows}


def log_text(value):
    return "below -30" if value <= RESOLVED_LOG10_BER else f"{value:.2f}"


def table(rows):
    heads = ["Side", "Offset", "Data code", "Model log10 BER", "Prediction", "Expected errors", "Lane errors",
             "Bits", "Agreement"]
    cells = [[row["side"], str(row["offset"]), str(row["data_code"]), log_text(row["model_log10_ber"]),
              PREDICTIONS[row["prediction"]], f"{row['expected_errors']:.2g}", str(row["errors"]), str(row["bits"]),
              "agrees" if row["agrees"] else "disagrees"] for row in rows]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [heads] + cells:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def page(result):
    rows = result["rows"]
    commit = result["commit"][:7]
    total_bits = sorted({row["bits"] for row in rows})
    fail_rows = [row for row in rows if row["prediction"] == "fail"]
    least = min(fail_rows, key=lambda row: row["expected_errors"])
    verdict = ("Every lane agrees with the model's prediction." if all(row["agrees"] for row in rows) else
               "The lanes at offsets " + ", ".join(str(row["offset"]) for row in rows if not row["agrees"])
               + " disagree with the model's prediction.")
    changed = (f" The run was made with these files differing from that commit: {', '.join(result['changed'])}."
               if result["changed"] else "")
    lines = ["Margin scan against the transistor lane", "=======================================", "",
             "The margin scan steps the data interpolator away from the trained offset with the edge code held. "
             "This page runs the schematic lane at four of those data offsets at tt and compares its data errors "
             "with the model's estimate of the bit error rate there.", "",
             "Method", "------", "",
             f"The blocks are measured once at {result['corner']} and the logic is brought up on their model as the "
             f"lane bench does it. Bring-up left edge code {result['edge_code']} and data offset "
             f"{result['trained_offset']}. The model's bathtub is the static one of the statistical eye, read at the "
             "D0 and D180 phases of each data code with the edge code held. It carries the CTLE and slicer noise, "
             "the transmitter and clock random jitter and the slicer offset that the model assumes, and no loop "
             "phase histogram, because the lane's codes do not move. On each side of the eye the outermost offset "
             "below 1e-9 and the innermost offset above 1e-1 are run.", "",
             "Each offset runs the transistor lane in its own folder, with PRBS7 through the channel and every block "
             "of the data path as transistors, and the data bits at the demux output are compared with those sent. "
             "Every lane reads the block measurements and codes of the one plan run, so the four lanes share them. "
             "A lane agrees when it shows at least one error where the model predicts above 1e-1, and none where "
             "it predicts below 1e-9.", "",
             "Results", "-------", "",
             f"The lane figures are schematic and the BERs are model estimates. The runs are of commit {commit} "
             f"(``{result['command']}``), and the commit, the command and the file checksums are recorded in "
             f"build/scan_lane/run.txt.{changed} Each lane compared {' or '.join(str(value) for value in total_bits)} "
             "bits.", ""]
    lines += table(rows)
    passing = max(row["expected_errors"] for row in rows if row["prediction"] == "pass")
    lines += ["", f"{verdict} The expected errors are the model's rate times the bits compared. Where the model "
              f"predicts above 1e-1, at least {least['expected_errors']:.0f} errors are expected in {least['bits']} "
              f"bits, and the chance of none is {1 - least['chance_of_an_error']:.1e} or less. Where it predicts "
              f"below 1e-9, at most {passing:.1e} errors are expected.", "",
              "The lanes took " + ", ".join(f"{row['lane_cpu_seconds']:.0f} ({row['side']}, offset {row['offset']})"
                                            for row in rows)
              + f" CPU seconds in ngspice, and the plan run (blocks and bring-up) {result['plan_cpu_seconds']:.0f}.",
              "",
              "This page is written by ``studies/scan_lane/scan_lane.py page`` from the runs of ``make scan-lane``.", ""]
    return "\n".join(lines)


def write_page(runs=RUNS, target=PAGE):
    result = collect(runs)
    (Path(runs) / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    Path(target).write_text(page(result))
    for row in result["rows"]:
        print(f"{row['side']} {row['prediction']}: offset {row['offset']}, model log10 BER "
              f"{log_text(row['model_log10_ber'])}, lane {row['errors']} errors in {row['bits']} bits, "
              f"{'agrees' if row['agrees'] else 'disagrees'}")
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="scan_lane")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="blocks, bring-up, bathtub and the four offsets (under signoff)")
    point = commands.add_parser("lane", help="the transistor lane at one offset of the plan (under signoff)")
    point.add_argument("--plan", type=Path, required=True, help="folder of the plan run")
    point.add_argument("--point", required=True, choices=[name for name, *_ in POINTS])
    point.add_argument("--top", type=Path, default=lane.LANE, help="netlist of agarin_lane")
    written = commands.add_parser("page", help="result.json and the doc page from the runs")
    written.add_argument("--runs", type=Path, default=RUNS)
    written.add_argument("--page", type=Path, default=PAGE)
    options = parser.parse_args(arguments)

    try:
        if options.command == "page":
            write_page(options.runs, options.page)
            return 0
        corner = measure.corner_from_environment()
        Path(corner.folder).mkdir(parents=True, exist_ok=True)
        if options.command == "plan":
            plan(corner)
        else:
            run_point(corner, options.plan, options.point, options.top)
    except ScanLaneError as error:
        print(f"scan lane: {error}", file=sys.stderr)
        if options.command != "page":
            cpu.report()
        return 1
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
