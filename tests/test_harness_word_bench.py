import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_word_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed")
    binary = tmp_path / "word_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "word_bench_check",
                    str(ROOT / "tb" / "agarin_word_bench.sv"), str(ROOT / "tests" / "cases" / "word_bench_check.sv")],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    writes, captures = {}, []
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "write":
            time, first, second = map(int, fields[1:])
            writes[first] = time
            writes[second] = time
        elif fields and fields[0] == "capture":
            captures.append(tuple(map(int, fields[1:])))
    return writes, captures


def test_bus_words_in_order_one_word_after_the_write(tmp_path):
    writes, captures = run_word_bench(tmp_path)
    values = [value for _, value in captures if value]
    assert len(values) >= 30
    assert values == list(range(values[0], values[0] + len(values)))
    for time, value in captures:
        if value:
            # earlier bus word on the first ck2 rise a word after the write, later one on the next
            assert time - writes[value] == (1000 if value % 2 else 1500)
