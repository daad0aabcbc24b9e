import shutil
import subprocess
from pathlib import Path

import pytest

import test_rtl_units as units

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "logic_inverted_vote.patch"


def patched_copy(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run([units.tool("patch"), "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "rtl"


def test_fault_patch_says_what_it_is():
    first = PATCH.read_text().splitlines()[0]
    assert "deliberate test bug" in first.lower()


def test_fault_patch_applies_to_the_project():
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    done = subprocess.run(["git", "apply", "--check", str(PATCH)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_patched_logic_compiles(tmp_path):
    rtl = patched_copy(tmp_path)
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    done = subprocess.run([units.tool("iverilog"), "-g2012", "-o", str(tmp_path / "top.vvp"), "-s", "agarin_logic", *sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_patched_detector_votes_the_other_way(tmp_path):
    data = [0, 1] * 8
    early = sum(data[j] << j for j in range(16)) | sum(data[s] << (16 + s) for s in range(16))
    units.write_hex(tmp_path / "words.hex", [early, early], 8)
    plusargs = [f"+words={tmp_path / 'words.hex'}", "+count=2"]
    clean = units.records(units.simulate("rtl_bbpd_tb", tmp_path, plusargs), "vote")
    faulty = units.records(units.simulate("rtl_bbpd_tb", tmp_path, plusargs, rtl=patched_copy(tmp_path)), "vote")
    # the second word has every triple early, the first one is against a zero before it
    assert int(clean[1][1]) == 16 and [int(value) for value in clean[1][3:5]] == [1, 0]
    assert int(faulty[1][1]) == -16 and [int(value) for value in faulty[1][3:5]] == [0, 1]
