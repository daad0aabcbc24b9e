import argparse
import sys

from agarin import cpu
from model import blocks as block_set
from model import stateye, timedomain
from model.assumptions import Assumptions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description="statistical eye and lane model cost of a block set")
    parser.add_argument("blocks", help="block measurements (JSON, as model.blocks writes them)")
    parser.add_argument("--words", type=int, default=20000, help="words timed for the cost a word")
    parser.add_argument("--pattern", default="prbs7", choices=timedomain.PATTERNS)
    parser.add_argument("--ppm", type=float, default=0.0)
    parser.add_argument("--sj-uipp", type=float, default=0.0)
    options = parser.parse_args(argv)

    try:
        blocks = block_set.load(options.blocks)
    except block_set.BlocksError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    assumptions = Assumptions()
    for line in assumptions.lines(blocks):
        print(line)

    eye = stateye.StatEye(blocks, assumptions)
    print(f"eye_centre_ps = {eye.centre_ps:.2f}")
    for target in (1e-12, 1e-4):
        print(f"eye_width_ui_{-round(stateye.math.log10(target))} = {eye.width_ui(target):.4f}")
        print(f"eye_height_mv_{-round(stateye.math.log10(target))} = {eye.height_mv(target):.1f}")

    model = timedomain.LaneModel(blocks, pattern=options.pattern, ppm=options.ppm, sj_uipp=options.sj_uipp)
    edge, data = model.centred_codes()
    cost = timedomain.cost_per_word(model, options.words, edge, data)
    print(f"codes = {edge} {data}")
    print(f"words = {model.words}")
    print(f"word_cost_us = {cost * 1e6:.1f}")
    print(f"errors = {model.errors}")
    print(f"bits_checked = {model.bits_checked}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
