import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rtl" / "synth.ys"

LATCHED_TOP = """
module agarin_logic (input logic enable, input logic d, output logic q);
    always @* if (enable) q = d;
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def synthesise(rtl, folder):
    folder = Path(folder)
    text = SCRIPT.read_text()
    for path in ("rtl/*.sv", "build/rtl/synth/stat.txt", "build/rtl/synth/agarin_logic.json"):
        assert path in text
    text = text.replace("rtl/*.sv", f"{rtl}/*.sv").replace("build/rtl/synth/", f"{folder}/")
    script = folder / "synth.ys"
    script.write_text(text)
    return subprocess.run([tool("yosys"), "-q", "-s", str(script)], cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    done = synthesise(ROOT / "rtl", folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_logic_synthesises_without_latches(synthesised):
    stat = (synthesised / "stat.txt").read_text()
    assert "cells" in stat
    assert "latch" not in stat.lower() and "_SR_" not in stat
    # the interpolator weights are registered on wck fall
    assert "$_DFF_NN0_" in stat or "$_DFF_NN1_" in stat


def test_word_clock_comes_from_a_gate_after_the_divider(synthesised):
    module = json.loads((synthesised / "agarin_logic.json").read_text())["modules"]["agarin_logic"]
    wck = module["ports"]["wck"]["bits"]
    drivers = {}
    for name, cell in module["cells"].items():
        for port, bits in cell["connections"].items():
            if cell["port_directions"][port] == "output":
                for bit in bits:
                    drivers[bit] = cell
    gate = drivers[wck[0]]
    assert gate["type"] in ("$_AND_", "$_NOR_", "$_ANDNOT_"), gate["type"]
    sources = [drivers[bits[0]]["type"] for port, bits in gate["connections"].items()
               if gate["port_directions"][port] == "input"]
    assert len(sources) == 2 and all(kind.startswith("$_DFF") for kind in sources), sources


def test_synthesis_check_catches_a_latch(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "agarin_logic.sv").write_text(LATCHED_TOP)
    done = synthesise(tmp_path / "rtl", tmp_path)
    assert done.returncode != 0
    assert "assertion failed" in (done.stdout + done.stderr).lower()


def test_logic_lints_clean(tmp_path):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "agarin_logic", *sources],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stderr
