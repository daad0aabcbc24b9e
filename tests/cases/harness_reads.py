import io
import json
import os
from pathlib import Path

import cocotb

from agarin.bring_up import clamp_word, gains_word
from tb.closed_loop import Loop, reset

RESET_READS = ("CONTROL", "GAINS", "OFFSET_CLAMP", "MANUAL_OFFSET", "SCAN_SETUP", "SCAN_INDEX")
WRITES = {"MANUAL_OFFSET": 0x2A, "OFFSET_CLAMP": clamp_word((3, 29)), "GAINS": gains_word(1, 3, 10),
          "SCAN_SETUP": 5, "SCAN_INDEX": 7}


class QuietLane:
    """Bus words of zeros in place of the lane model."""

    def word(self, edge_code, data_code):
        return 0, 0


async def session(loop):
    reads = []

    for name in RESET_READS:
        loop.read(name)
    await loop.drain()
    reads.append(dict(loop.reads))
    loop.reads.clear()

    # sequencer stopped, then every read back to back
    loop.write("CONTROL", 0)
    for name, value in WRITES.items():
        loop.write(name, value)
    for name in WRITES:
        loop.read(name)
    await loop.drain()
    reads.append(dict(loop.reads))
    loop.reads.clear()

    # a read in the word after the write of the same register
    loop.write("MANUAL_OFFSET", 0x15)
    loop.read("MANUAL_OFFSET")
    loop.read("SCAN_INDEX")
    await loop.drain()
    reads.append(dict(loop.reads))
    return reads


@cocotb.test()
async def back_to_back_reads(dut):
    read_words = int(os.environ["AGARIN_READ_WORDS"])
    await reset(dut)
    loop = Loop(dut, QuietLane(), {}, io.StringIO())
    loop.read_words = read_words
    reads = await session(loop)
    Path(os.environ["AGARIN_READS_RESULT"]).write_text(json.dumps(reads) + "\n")
