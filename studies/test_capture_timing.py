import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ATTEMPTS = sorted((ROOT / "studies" / "capture_timing" / "attempts").glob("*.patch"))


def test_every_attempt_is_listed():
    assert {patch.stem for patch in ATTEMPTS} == {"sr_latch4", "div_first_pass"}


@pytest.mark.parametrize("patch", ATTEMPTS, ids=lambda patch: patch.stem)
def test_attempt_applies_to_the_schematics(tmp_path, patch):
    (tmp_path / "xschem").mkdir()
    for cell in ("agarin_slicer", "agarin_div"):
        (tmp_path / "xschem" / f"{cell}.sch").write_text((ROOT / "xschem" / f"{cell}.sch").read_text())
    done = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", ATTEMPTS, ids=lambda patch: patch.stem)
def test_attempt_changes_fin_counts_only(patch):
    body = [line for line in patch.read_text().splitlines() if line[:1] in ("+", "-") and line[:3] not in ("---", "+++")]
    assert body and len(body) % 2 == 0
    removed = [line[1:].replace("nfin=", "") for line in body if line.startswith("-")]
    added = [line[1:].replace("nfin=", "") for line in body if line.startswith("+")]
    assert len(removed) == len(added)
    assert all(before.split("{name=")[1].split()[0] == after.split("{name=")[1].split()[0]
               for before, after in zip(removed, added))
