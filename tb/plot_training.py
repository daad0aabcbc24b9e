import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from agarin import bring_up  # noqa: E402

SEED = 11
MAX_WORDS = 60000
SETTLE_WORDS = 2048


def main():
    parser = argparse.ArgumentParser(description="codes, state and checker errors of one bring-up on a model set")
    parser.add_argument("blocks", help="block measurements of the model (a blocks.json)")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--folder", default=str(ROOT / "build" / "training_plot"))
    arguments = parser.parse_args()

    result = bring_up.bring_up(arguments.blocks, seed=SEED, max_words=MAX_WORDS, settle_words=SETTLE_WORDS,
                               folder=arguments.folder)
    trace = result.trace
    print(f"edge code {result.edge_code}, data offset {result.data_offset}, {result.state_name}, "
          f"bring-up ended at word {result.done_word}, {result.words} words")

    figure, (codes, state, errors) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8),
                                                  gridspec_kw={"height_ratios": [3, 1, 1.5]})
    codes.plot(trace.word, trace.edge_code, lw=0.8, label="edge code")
    codes.plot(trace.word, trace.data_offset(), lw=0.8, label="data offset")
    codes.set_ylabel("code")
    codes.set_ylim(-1, 64)
    codes.legend(loc="upper right", fontsize=8)
    codes.set_title(f"RTL bring-up on the tt model, PRBS7, 0 ppm, seed {SEED}, "
                    f"{result.words} words ({16 * result.words} bits)", fontsize=9)

    names = bring_up.STATE_NAMES
    state.step(trace.word, trace.state, where="post", lw=0.8, color="k")
    state.set_yticks(sorted(names), [names[key] for key in sorted(names)], fontsize=7)
    state.set_ylim(-0.5, max(names) + 0.5)

    errors.plot(trace.word, trace.errors, lw=0.8, color="tab:red")
    errors.set_ylabel("checker\nerrors", fontsize=8)
    errors.set_xlabel("word (1 GHz)")
    for axis in (codes, state, errors):
        axis.grid(alpha=0.3)
        if result.done_word is not None:
            axis.axvline(result.done_word, color="tab:green", lw=0.8, ls="--")

    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
