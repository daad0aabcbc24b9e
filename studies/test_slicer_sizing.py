import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ATTEMPTS = sorted((ROOT / "studies" / "slicer_sizing" / "attempts").glob("*.patch"))
DEVICE = re.compile(r"name=(N\w+) model=(\w+) nfin=(\d+) ")


def changed_fins(patch):
    """Device, model and fins of each line the patch takes away and puts in."""
    removed, added = {}, {}
    for line in patch.read_text().splitlines():
        match = DEVICE.search(line)
        if match and line.startswith("-") and not line.startswith("---"):
            removed[match.group(1)] = (match.group(2), int(match.group(3)))
        elif match and line.startswith("+") and not line.startswith("+++"):
            added[match.group(1)] = (match.group(2), int(match.group(3)))
    return removed, added


def test_every_attempt_is_listed():
    assert {patch.stem for patch in ATTEMPTS} == {"tail7", "tail10", "tail14", "tail20", "tail14_latch24", "nand8"}


@pytest.mark.parametrize("patch", ATTEMPTS, ids=lambda patch: patch.stem)
def test_attempt_changes_fin_counts_only(patch):
    removed, added = changed_fins(patch)
    assert removed and removed.keys() == added.keys()
    for name in removed:
        assert removed[name][0] == added[name][0]
        assert removed[name][1] != added[name][1]
    body = [line for line in patch.read_text().splitlines() if line[:1] in ("+", "-") and line[:3] not in ("---", "+++")]
    assert len(body) == 2 * len(removed)


@pytest.mark.parametrize("patch", ATTEMPTS, ids=lambda patch: patch.stem)
def test_attempt_applies_to_the_schematics(tmp_path, patch):
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem" / "agarin_slicer.sch").write_text((ROOT / "xschem" / "agarin_slicer.sch").read_text())
    done = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_tail_attempts_by_name():
    for patch in ATTEMPTS:
        removed, added = changed_fins(patch)
        if patch.stem.startswith("tail"):
            assert added["Ntail"] == ("nmos_lvt", int(re.match(r"tail(\d+)", patch.stem).group(1)))
            assert removed["Ntail"] == ("nmos_lvt", 16)


def test_screen_runs_from_anywhere(tmp_path):
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(ROOT / "studies" / "slicer_sizing" / "screen.py"),
                           "--help"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_screen_fails_without_a_corner(tmp_path):
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(ROOT / "studies" / "slicer_sizing" / "screen.py")],
                          cwd=tmp_path, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "--header" in done.stderr
