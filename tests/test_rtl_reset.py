import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "tb" / "reset.py")
reset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_bench)

PORTS = {"wck": 1, "pie_w": 4, "rdata": 2}


def lines_for(ports, value="0", skip=None, extra=()):
    lines = []
    for phase in reset_bench.PHASES:
        for name, width in ports.items():
            if name == "rdata":
                for address in range(reset_bench.ADDRESSES):
                    lines.append(f"out {phase} rdata@{address:02x} {value * width}")
            elif (phase, name) != skip:
                lines.append(f"out {phase} {name} {value * width}")
    lines.extend(extra)
    lines.append(reset_bench.DONE)
    lines.append("/tmp/tb/reset_tb.sv:70: $finish called at 12664 (1ps)")
    return lines


def test_counts_known_and_unknown_bits():
    assert reset_bench.count_unknowns(lines_for(PORTS), PORTS) == (0, 2 * (1 + 4 + 2 * 64))
    lines = lines_for(PORTS)
    lines[1] = "out held pie_w 0x1z"
    assert reset_bench.count_unknowns(lines, PORTS) == (2, 2 * (1 + 4 + 2 * 64))
    assert reset_bench.count_unknowns(lines_for(PORTS, "x"), PORTS) == (266, 266)


@pytest.mark.parametrize("damage", ["garbled", "unfinished", "missing", "narrow", "twice"])
def test_unreadable_simulations_fail(damage):
    lines = lines_for(PORTS)
    if damage == "garbled":
        lines.insert(3, "VCD warning: something else")
    elif damage == "unfinished":
        lines.remove(reset_bench.DONE)
    elif damage == "missing":
        lines = lines_for(PORTS, skip=("released", "pie_w"))
    elif damage == "narrow":
        lines[1] = "out held pie_w 010"
    else:
        lines.insert(2, lines[1])
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.count_unknowns(lines, PORTS)


def test_output_ports_of_the_top():
    ports = reset_bench.output_ports(ROOT / "rtl" / "agarin_logic.sv")
    assert ports == {"wck": 1, "edge_code": 6, "data_code": 6, "pie_w": 16, "pie_si": 1, "pie_sq": 1,
                     "pid_w": 16, "pid_si": 1, "pid_sq": 1, "rdata": 16, "locked": 1, "cal_fail": 1}


def test_reset_bench_on_the_logic(tmp_path):
    unknown, checked = reset_bench.run(ROOT / "rtl", tmp_path)
    assert (unknown, checked) == (0, 2 * (51 + 16 * 64))


def test_reset_bench_finds_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "agarin_regs.sv"
    text = regs.read_text()
    assert text.count("            manual_offset <= 6'd16;\n") == 1
    regs.write_text(text.replace("            manual_offset <= 6'd16;\n", ""))
    unknown, checked = reset_bench.run(rtl, tmp_path / "run")
    # MANUAL_OFFSET[5:0] after release; with rstb held the read register shows its own reset value
    assert (unknown, checked) == (6, 2 * (51 + 16 * 64))


def test_reset_bench_finds_a_read_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    regs = rtl / "agarin_regs.sv"
    text = regs.read_text()
    assert text.count("            rdata <= '0;\n") == 1
    regs.write_text(text.replace("            rdata <= '0;\n", "            rdata <= rdata;\n"))
    unknown, checked = reset_bench.run(rtl, tmp_path / "run")
    # rdata at all 64 addresses while rstb is held, and known once wck loads it
    assert (unknown, checked) == (16 * 64, 2 * (51 + 16 * 64))


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reset_bench.shutil, "which", lambda name: None)
    assert reset_bench.main(["--folder", str(tmp_path)]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err


def test_logic_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "agarin_bbpd.sv").write_text("module agarin_bbpd (\n")
    with pytest.raises(reset_bench.ResetBenchError, match="iverilog failed"):
        reset_bench.run(rtl, tmp_path / "run")
