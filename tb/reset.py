import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import cpu  # noqa: E402

BENCH = ROOT / "tb" / "reset_tb.sv"
DONE = "reset_tb done"
PHASES = ("held", "released")
ADDRESSES = 64
LINE = re.compile(r"^out (\w+) (\w+)(?:@([0-9a-f]{2}))? ([01xzXZ]+)$")


class ResetBenchError(RuntimeError):
    pass


def output_ports(top):
    """Name and width of every output of the top, read from its source."""
    text = Path(top).read_text()
    header = text[text.index("module agarin_logic"):text.index(");")]
    ports = {}
    for match in re.finditer(r"output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header):
        high, low, name = match.groups()
        ports[name] = int(high) - int(low) + 1 if high is not None else 1
    if not ports:
        raise ResetBenchError(f"no output ports found in {top}")
    return ports


def count_unknowns(lines, ports):
    """Returns (unknown bits, checked bits) over both phases; every line must be understood."""
    expected = set()
    for phase in PHASES:
        for name in ports:
            if name == "rdata":
                expected.update((phase, name, f"{address:02x}") for address in range(ADDRESSES))
            else:
                expected.add((phase, name, None))

    seen = set()
    unknown = checked = 0
    finished = False
    for line in lines:
        line = line.strip()
        if not line:
            continue
        if line == DONE:
            finished = True
            continue
        if re.match(r"^\S+\.sv:\d+: \$finish called at \d+ \(\d+\w*\)$", line):
            continue
        match = LINE.match(line)
        if match is None:
            raise ResetBenchError(f"cannot read simulation line: {line!r}")
        phase, name, address, bits = match.groups()
        key = (phase, name, address)
        if key not in expected:
            raise ResetBenchError(f"unexpected output line: {line!r}")
        if key in seen:
            raise ResetBenchError(f"output reported twice: {line!r}")
        if len(bits) != ports[name]:
            raise ResetBenchError(f"{name} has {len(bits)} bits in the simulation and {ports[name]} in the top")
        seen.add(key)
        checked += len(bits)
        unknown += sum(bit in "xzXZ" for bit in bits)

    if not finished:
        raise ResetBenchError("the simulation did not reach its end")
    missing = expected - seen
    if missing:
        raise ResetBenchError(f"{len(missing)} outputs were not reported, for example {sorted(missing, key=str)[0]}")
    return unknown, checked


def run(rtl, folder):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise ResetBenchError(f"{name} is not installed")
    rtl = Path(rtl)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    if not sources:
        raise ResetBenchError(f"no SystemVerilog in {rtl}")
    image = folder / "reset.vvp"

    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources, str(BENCH)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{built.stdout}{built.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResetBenchError(f"vvp failed:\n{ran.stdout}{ran.stderr}")
    return count_unknowns(ran.stdout.splitlines(), output_ports(rtl / "agarin_logic.sv"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus reset test of agarin_logic")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "rtl" / "reset"))
    arguments = parser.parse_args(argv)
    try:
        unknown, checked = run(arguments.rtl, arguments.folder)
    except (ResetBenchError, OSError, subprocess.SubprocessError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        cpu.report()
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
