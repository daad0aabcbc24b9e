import json
import os
import time
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge

from agarin import bring_up
from agarin.bring_up import REGISTERS, TRACE_COLUMNS

RESET_CYCLES = 8

# an address driven at one exchange is loaded into rdata on the next wck rise and sampled at
# the exchange after that
READ_WORDS = 1


class Loop:
    """One word at a time: codes out of the RTL, the model's bus words back in."""

    def __init__(self, dut, model, config, trace_file):
        self.dut = dut
        self.model = model
        self.swaps = [tuple(pair) for pair in config.get("bus_swaps", [])]
        self.trace_every = int(config.get("trace_every", 1))
        self.trace_file = trace_file
        self.word = 0
        self.model_seconds = 0.0
        self.operations = []
        self.read_words = READ_WORDS
        self.pending_reads = deque()
        self.reads = {}
        self.rotation = [REGISTERS["STATUS"], REGISTERS["ERRORS_LO"], REGISTERS["STATUS"], REGISTERS["ERRORS_HI"]]
        self.status = 0
        self.errors_lo = 0
        self.errors_hi = 0
        self.edge_code = 0
        self.data_code = 0
        self.locked = 0
        self.cal_fail = 0

        # handles and the edge trigger are looked up once, and a port input is written only when it changes
        self.wck_fall = FallingEdge(dut.wck)
        self.readback = dut.readback
        self.words = dut.words
        self.inputs = {"addr": dut.addr, "wdata": dut.wdata, "we": dut.we}
        self.driven = {"addr": None, "wdata": None, "we": None}

    def read(self, name):
        self.operations.append(("read", name, REGISTERS[name], 0))

    def write(self, name, value):
        self.operations.append(("write", name, REGISTERS[name], value))

    @property
    def state(self):
        return self.status & 0x7

    @property
    def synced(self):
        return (self.status >> 4) & 1

    @property
    def cause(self):
        return (self.status >> 8) & 0xF

    @property
    def errors(self):
        return (self.errors_hi << 16) | self.errors_lo

    def sample(self):
        value = self.readback.value.to_unsigned()
        self.edge_code = value & 0x3F
        self.data_code = value >> 6 & 0x3F
        self.locked = value >> 28 & 1
        self.cal_fail = value >> 29 & 1
        if self.pending_reads and self.pending_reads[0][0] < self.word:
            raise RuntimeError(f"the read due at exchange {self.pending_reads[0][0]} was missed")
        if self.pending_reads and self.pending_reads[0][0] == self.word:
            _, name, address = self.pending_reads.popleft()
            data = value >> 12 & 0xFFFF
            if name is not None:
                self.reads[name] = data
            if address == REGISTERS["STATUS"]:
                self.status = data
            elif address == REGISTERS["ERRORS_LO"]:
                self.errors_lo = data
            elif address == REGISTERS["ERRORS_HI"]:
                self.errors_hi = data

    def drive(self, name, value):
        if self.driven[name] != value:
            self.inputs[name].value = value
            self.driven[name] = value

    def port(self):
        if self.operations:
            kind, name, address, value = self.operations.pop(0)
        else:
            kind, name, address, value = "read", None, self.rotation[self.word % len(self.rotation)], 0
        self.drive("addr", address)
        self.drive("wdata", value & 0xFFFF)
        self.drive("we", 1 if kind == "write" else 0)
        if kind == "read":
            self.pending_reads.append((self.word + self.read_words, name, address))

    async def step(self):
        await self.wck_fall
        self.sample()

        started = time.process_time()
        first, second = self.model.word(self.edge_code, self.data_code)
        self.model_seconds += time.process_time() - started
        if self.swaps:
            first = bring_up.swap_bits(first, self.swaps)
            second = bring_up.swap_bits(second, self.swaps)
        self.words.value = (int(second) << 16) | int(first)

        self.port()
        if self.word % self.trace_every == 0:
            row = (self.word, self.edge_code, self.data_code, self.state, self.locked, self.synced,
                   self.cal_fail, self.cause, self.errors)
            self.trace_file.write(",".join(str(value) for value in row) + "\n")
        self.word += 1

    async def drain(self):
        while self.operations or any(name is not None for _, name, _ in self.pending_reads):
            await self.step()


def make_model(config):
    from model import blocks as model_blocks
    from model import timedomain

    return timedomain.LaneModel(model_blocks.load(config["blocks"]), **config["model"])


async def reset(dut):
    dut.rstb.value = 0
    dut.words.value = 0
    dut.addr.value = REGISTERS["STATUS"]
    dut.wdata.value = 0
    dut.we.value = 0
    await ClockCycles(dut.ck2, RESET_CYCLES)
    dut.rstb.value = 1


@cocotb.test()
async def closed_loop(dut):
    config = json.loads(Path(os.environ["AGARIN_LOOP_CONFIG"]).read_text())
    folder = Path(config["folder"])
    model = make_model(config)

    await reset(dut)

    result = {"reset_values": {}, "reads": {}}
    started = time.process_time()
    with open(folder / "trace.csv", "w") as trace_file:
        trace_file.write(",".join(TRACE_COLUMNS) + "\n")
        loop = Loop(dut, model, config, trace_file)

        # reset values, then the set-up with the sequencer stopped
        for name in config.get("read_at_reset", []):
            loop.read(name)
        await loop.drain()
        result["reset_values"] = dict(loop.reads)
        loop.reads.clear()

        control = config["control"]
        loop.write("CONTROL", control & ~bring_up.RUN)
        for name, value in config.get("writes", []):
            loop.write(name, value)
        loop.write("CONTROL", control)
        await loop.drain()
        start_word = loop.word

        # bring-up until track or failed
        done_word = None
        while loop.word - start_word < config["max_words"]:
            await loop.step()
            if loop.state in (bring_up.TRACK, bring_up.FAILED):
                done_word = loop.word
                break
        result["done_word"] = done_word

        # errors over a window that starts once the checker has synchronised after bring-up
        waited = 0
        while not loop.synced and waited < config.get("sync_wait_words", 2048):
            await loop.step()
            waited += 1
        settle = config.get("settle_words", 0)
        loop.read("ERRORS_LO")
        loop.read("ERRORS_HI")
        await loop.drain()
        errors_before = loop.reads["ERRORS_HI"] << 16 | loop.reads["ERRORS_LO"]
        model_errors, model_bits = model.errors, model.bits_checked
        lost_sync = False
        for _ in range(settle):
            await loop.step()
            lost_sync |= not loop.synced
        loop.read("ERRORS_LO")
        loop.read("ERRORS_HI")
        loop.read("STATUS")
        await loop.drain()
        errors_after = loop.reads["ERRORS_HI"] << 16 | loop.reads["ERRORS_LO"]
        result["sync_wait_words"] = waited
        result["settle_words"] = settle
        result["settle_errors"] = errors_after - errors_before
        result["settle_lost_sync"] = lost_sync or errors_after < errors_before
        result["settle_status"] = loop.reads["STATUS"]
        result["settle_model_errors"] = model.errors - model_errors
        result["settle_model_bits"] = model.bits_checked - model_bits

        # margin scan through the register port
        if config.get("scan_exponent") is not None:
            loop.write("SCAN_SETUP", config["scan_exponent"])
            loop.write("CONTROL", control | bring_up.SCAN_START)
            await loop.drain()
            model.start_record()
            scan_start = loop.word
            seen_other = False
            finished = False
            while loop.word - scan_start < config["scan_max_words"]:
                await loop.step()
                if loop.state != bring_up.TRACK:
                    seen_other = True
                elif seen_other:
                    finished = True
                    break
            record = model.stop_record()
            result["scan_words"] = loop.word - scan_start
            result["scan_finished"] = finished
            result["scan_record"] = {str(offset): entry.to_dict() for offset, entry in sorted(record.items())}
            loop.read("SCAN_RANGE")
            await loop.drain()
            scan_range = loop.reads["SCAN_RANGE"]
            low, high = scan_range & 0x3F, (scan_range >> 8) & 0x3F
            counts = {}
            # SCAN_COUNT follows SCAN_INDEX a word later, so one read sits between them
            for offset in range(low, high + 1):
                loop.write("SCAN_INDEX", offset)
                loop.read("SCAN_INDEX")
                loop.read("SCAN_COUNT")
                await loop.drain()
                if loop.reads["SCAN_INDEX"] != offset:
                    raise RuntimeError(f"SCAN_INDEX reads {loop.reads['SCAN_INDEX']} after {offset} was written")
                counts[offset] = loop.reads["SCAN_COUNT"]
            result["scan_range"] = [low, high]
            result["scan_counts"] = counts

        # tracking run with the model's phase-error record
        after = config.get("after_words", 0)
        if after:
            before = model.histogram()
            model_errors, model_bits = model.errors, model.bits_checked
            for _ in range(after):
                await loop.step()
            result["histogram"] = bring_up.histogram_since(model.histogram(), before).to_dict()
            result["after_model_errors"] = model.errors - model_errors
            result["after_model_bits"] = model.bits_checked - model_bits
        result["after_words"] = after

        for name in ["CODES", "STATUS", "ERRORS_LO", "ERRORS_HI", "INTEGRATOR"] + config.get("read_at_end", []):
            loop.read(name)
        await loop.drain()
        result["reads"] = dict(loop.reads)

    loop_seconds = time.process_time() - started
    result["words"] = loop.word
    result["model_seconds"] = loop.model_seconds
    result["loop_seconds"] = loop_seconds
    result["edge_code"] = loop.edge_code
    result["data_code"] = loop.data_code
    result["locked"] = loop.locked
    result["cal_fail"] = loop.cal_fail
    result["complete"] = True
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
