"""Plot the channel's differential insertion loss from the scikit-rf description and the SPICE ladder."""

import argparse
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from channel import description, simulate  # noqa: E402

PLOT_PATH = Path(__file__).resolve().parents[1] / "doc" / "plots" / "channel_loss.png"
CAPTION = ("Model of the channel, not a measurement. Scikit-rf description and fitted SPICE ladder (ngspice .ac),\n"
           "pads excluded, between 100 ohm differential ports.")


def draw(folder, path):
    frequency, spice = simulate.ac_s21(folder, pads=False)
    reference_loss = description.insertion_loss_db(frequency, pads=False)
    spice_loss = -20 * np.log10(np.abs(spice))

    loss_8ghz = description.insertion_loss_db([8e9], pads=False)[0]
    spice_8ghz = np.interp(8e9, frequency, spice_loss)
    notch = description.notch_frequency(pads=False)
    band = (frequency >= 15e9) & (frequency <= 30e9)
    spice_notch = frequency[band][np.argmax(spice_loss[band])]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency / 1e9, -reference_loss, color="tab:blue", linewidth=2.0, label="scikit-rf description")
    axes.plot(frequency / 1e9, -spice_loss, color="tab:orange", linewidth=1.0, linestyle="--", label="SPICE ladder, .ac")
    axes.axvline(8.0, color="grey", linewidth=0.8)
    axes.annotate(f"8 GHz: {loss_8ghz:.2f} dB (scikit-rf), {spice_8ghz:.2f} dB (SPICE)",
                  xy=(8.0, -loss_8ghz), xytext=(9.0, -4.0), fontsize=8, arrowprops={"arrowstyle": "->"})
    axes.axvline(notch / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.annotate(f"via stub notch {notch / 1e9:.2f} GHz (SPICE {spice_notch / 1e9:.2f} GHz)",
                  xy=(notch / 1e9, -42.0), xytext=(10.5, -46.0),
                  fontsize=8, arrowprops={"arrowstyle": "->"})
    axes.set_xlim(0, 30)
    axes.set_ylim(-50, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Channel differential insertion loss", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.text(0.01, 0.01, CAPTION, fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return loss_8ghz, spice_8ghz, notch, spice_notch


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's insertion loss.")
    parser.add_argument("--out", type=Path, default=PLOT_PATH)
    parser.add_argument("--run", type=Path, help="folder for the ngspice run (default: a temporary one)")
    arguments = parser.parse_args()
    if arguments.run:
        figures = draw(arguments.run, arguments.out)
    else:
        with tempfile.TemporaryDirectory() as folder:
            figures = draw(folder, arguments.out)
    print(f"wrote {arguments.out}")
    print("loss at 8 GHz {:.3f} dB (scikit-rf), {:.3f} dB (SPICE), notch {:.2f} GHz (scikit-rf), {:.2f} GHz (SPICE)".format(
        figures[0], figures[1], figures[2] / 1e9, figures[3] / 1e9))


if __name__ == "__main__":
    main()
