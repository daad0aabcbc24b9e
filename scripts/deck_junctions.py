#!/usr/bin/env python3
"""Rewrite the junction areas on every FinFET line of the plain bench decks, in place.

The ADEJ, ASEJ, PDEJ and PSEJ values on these lines are generated: edit a device's fin count, then run
this script (no arguments takes every deck under benches/ and studies/) and commit the decks it changed.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agarin import finfet  # noqa: E402

# the drain capacitance deck compares a device with and without its areas on purpose
KEPT_BARE = {ROOT / "benches" / "junction" / "drain_cap.sp"}


def plain_decks():
    decks = sorted(path for folder in ("benches", "studies") for pattern in ("*.sp", "*.spice")
                   for path in (ROOT / folder).rglob(pattern))
    return [path for path in decks if path not in KEPT_BARE]


def device_lines(lines):
    """Indices of the FinFET lines of a deck: element lines named N, outside .control and past the title."""
    inside_control = False
    for index, line in enumerate(lines):
        words = line.split()
        if index == 0 or not words:
            continue
        head = words[0].lower()
        if head == ".control":
            inside_control = True
        elif head == ".endc":
            inside_control = False
        elif not inside_control and head.startswith("n"):
            yield index


def rewritten(text, where="deck"):
    lines = text.splitlines()
    for index in device_lines(lines):
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise SystemExit(f"deck_junctions.py: {where} line {index + 1} is continued; write the device on one line")
        kept = [word for word in lines[index].split()
                if word.split("=", 1)[0].lower() not in finfet.JUNCTION_WORDS]
        try:
            lines[index] = finfet.with_junctions(" ".join(kept))
        except finfet.FinfetError as error:
            raise SystemExit(f"deck_junctions.py: {where} line {index + 1}: {error}") from None
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("decks", nargs="*", type=Path)
    args = parser.parse_args(arguments)
    for deck in args.decks or plain_decks():
        text = deck.read_text()
        new = rewritten(text, deck.name)
        if new != text:
            deck.write_text(new)
            print(f"rewrote {deck}")


if __name__ == "__main__":
    main()
