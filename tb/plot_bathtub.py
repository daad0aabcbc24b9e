import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KEYS = ("scan_offsets", "scan_log10_ber", "model_offsets", "model_log10_ber", "scan_edges", "model_edges",
        "target_ber", "bits_per_code", "clamp", "scan_errors_per_line_error")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_bathtub: no bathtub data at {path}")
    data = json.loads(path.read_text())
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise SystemExit(f"plot_bathtub: {path} has no {', '.join(missing)}")
    return data


def plot(data, out, title):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    floor = math.log10(0.5 / data["bits_per_code"])
    ceiling = data.get("ceiling_log10_ber", 0.0)
    if "eye_offsets" in data:
        axes.plot(data["eye_offsets"], data["eye_log10_ber"], lw=0.8, ls=":", color="0.4",
                  label="statistical eye, no phase error")
    # the model's edges are taken with its codes held between the scan's floor and ceiling, and its line is drawn so
    axes.plot(data["model_offsets"], [min(max(value, floor), ceiling) for value in data["model_log10_ber"]], lw=1.2,
              color="tab:blue", label="statistical eye with the phases recorded at each code")
    axes.plot(data["scan_offsets"], data["scan_log10_ber"], "-", lw=0.8, color="tab:red")
    seen = [(offset, value) for offset, value in zip(data["scan_offsets"], data["scan_log10_ber"]) if value > floor + 1e-9]
    clean = [offset for offset, value in zip(data["scan_offsets"], data["scan_log10_ber"]) if value <= floor + 1e-9]
    axes.plot([offset for offset, _ in seen], [value for _, value in seen], "o", ms=3, color="tab:red",
              label=f"RTL scan, line errors (scan counts / {data['scan_errors_per_line_error']})")
    axes.plot(clean, [floor] * len(clean), "o", ms=3, mfc="white", color="tab:red",
              label="RTL scan, no error (drawn at half an error)")
    axes.axhline(math.log10(data["target_ber"]), color="k", lw=0.6, ls="--")
    axes.axhline(floor, color="tab:red", lw=0.5, ls=":")
    if "ceiling_log10_ber" in data:
        axes.axhline(ceiling, color="tab:red", lw=0.5, ls="-.")
    for edge, color in [(edge, "tab:red") for edge in data["scan_edges"]] + [(edge, "tab:blue") for edge in data["model_edges"]]:
        if edge is not None:
            axes.axvline(edge, color=color, lw=0.5, alpha=0.6)
    for end in data["clamp"]:
        axes.axvspan(end - 0.5, end + 0.5, color="0.85", lw=0)
    axes.set_ylim(-16.0, 0.0)
    axes.set_xlabel("data offset (code)")
    axes.set_ylabel("log10 BER")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="lower center", bbox_to_anchor=(0.45, 0.07), fontsize=7)
    axes.text(0.01, 0.02, f"dashed 1e-4, dotted half an error over {data['bits_per_code']:,} bits, "
              f"dash-dot saturated count, shaded clamp ends",
              transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="bathtub of a margin bench run against the statistical eye")
    parser.add_argument("data", help="bathtub.json of a margin bench run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the data, for the title")
    arguments = parser.parse_args()
    data = load(arguments.data)
    plot(data, arguments.out, f"{arguments.run}, model, {data['bits_per_code']:,} bits a code")


if __name__ == "__main__":
    main()
