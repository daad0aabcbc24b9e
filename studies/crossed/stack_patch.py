"""Writes the cm_stack attempt: each long device of cm_long as two series devices of l=20n."""
import argparse
import difflib
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BASE_COMMIT = "de14bed"
DEVICE = re.compile(r"^C \{(asap7_[np]fet\.sym)\} (-?\d+) (-?\d+) 0 0 \{name=(N\d+) (.*) nfin=(\d+) l=20n spiceprefix=\"\"\}$")
PIN = re.compile(r"^C \{lab_pin\.sym\} (-?\d+) (-?\d+) (\d) (\d) \{name=l_(N\d+)_([dgsb]) sig_type=std_logic lab=(\w+)\}$")

HEADER = ("Design attempt for the crossed-corner study, not the product: cm_long drawn in l=20n devices, each long\n"
          "device of cm_long replaced by two in series with their gates tied (made by studies/crossed/stack_patch.py).\n")


def split_device(lines, name, partner, fins, drop):
    """name keeps its source and drains into mid_NAME; partner sits above it, from mid_NAME to the old drain."""
    out, device, pins, at = [], None, {}, None
    for line in lines:
        match = DEVICE.match(line)
        if match and match.group(4) == name:
            device, at = match, len(out)
            continue
        match = PIN.match(line)
        if match and match.group(5) == name:
            pins[match.group(6)] = match
            continue
        out.append(line)
    if device is None or set(pins) != set("dgsb"):
        raise SystemExit(f"stack_patch.py: no device {name} with four pins")

    symbol, x, y, model, old_fins = device.group(1), int(device.group(2)), int(device.group(3)), device.group(5), device.group(6)
    middle = f"mid_{name.lower()}"
    fins = fins or old_fins
    nets = {pin: match.group(7) for pin, match in pins.items()}

    def place(device_name, x0, y0, drain, source):
        placed = [f'C {{{symbol}}} {x0} {y0} 0 0 {{name={device_name} {model} nfin={fins} l=20n spiceprefix=""}}']
        for pin, net in (("d", drain), ("g", nets["g"]), ("s", source), ("b", nets["b"])):
            match = pins[pin]
            px, py = int(match.group(1)) - x + x0, int(match.group(2)) - y + y0
            placed.append(f"C {{lab_pin.sym}} {px} {py} {match.group(3)} {match.group(4)} "
                          f"{{name=l_{device_name}_{pin} sig_type=std_logic lab={net}}}")
        return placed

    # the partner goes into free space below the drawing, so no pin lands on another
    out[at:at] = place(name, x, y, middle, nets["s"]) + place(partner, x, y + drop, nets["d"], middle)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--diode-fins", type=int, default=378)
    parser.add_argument("--tail-fins", type=int, default=2000)
    parser.add_argument("--out", type=Path, default=ROOT / "studies/crossed/attempts/cm_stack.patch")
    args = parser.parse_args()

    plans = {
        "agarin_bias.sch": [(f"N{9 + index}", f"N{17 + index}", None) for index in range(8)],
        "agarin_ctle.sch": [("N3", "N6", args.tail_fins), ("N4", "N7", args.tail_fins), ("N5", "N8", args.diode_fins)],
    }
    text = HEADER
    for cell, plan in plans.items():
        # the attempts patch the schematics from before cm_stack was adopted
        old = subprocess.run(["git", "show", f"{BASE_COMMIT}:xschem/{cell}"], cwd=ROOT, check=True,
                             capture_output=True, text=True).stdout.splitlines()
        new = list(old)
        for name, partner, fins in plan:
            new = split_device(new, name, partner, fins, 700)
        diff = difflib.unified_diff([line + "\n" for line in old], [line + "\n" for line in new],
                                    f"a/xschem/{cell}", f"b/xschem/{cell}")
        text += "".join(diff)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
