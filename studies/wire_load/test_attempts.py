import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ATTEMPTS = sorted((ROOT / "studies" / "wire_load" / "attempts").glob("*.patch"))
BLOCK = re.compile(r"^It applies to agarin_pi as of commit ([0-9a-f]{7,40})\b", re.M)


def block_of(patch):
    """The commit named in the patch's text, whose agarin_pi the patch was written against."""
    found = BLOCK.findall(patch.read_text().split("\n--- ", 1)[0])
    if len(found) != 1:
        raise ValueError(f"{patch.name} names {len(found)} block commits, one needed")
    return found[0]


def test_every_attempt_is_listed():
    assert {patch.stem for patch in ATTEMPTS} == {"bias_capacitor_2fin_switches", "bias_capacitor_only",
                                                  "code_path_4fin", "converter_cross_pair", "tail_switches_2fin"}


@pytest.mark.parametrize("patch", ATTEMPTS, ids=lambda patch: patch.stem)
def test_attempt_applies_to_the_block_it_names(tmp_path, patch):
    if shutil.which("git") is None:
        pytest.fail("git is not installed")
    shown = subprocess.run(["git", "show", f"{block_of(patch)}:xschem/agarin_pi.sch"], cwd=ROOT,
                           capture_output=True, text=True)
    assert shown.returncode == 0, shown.stderr
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem" / "agarin_pi.sch").write_text(shown.stdout)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("text", ["no commit here\n\n--- a/x\n",
                                  "It applies to agarin_pi as of commit 81f8c41.\n"
                                  "It applies to agarin_pi as of commit 8803a05.\n\n--- a/x\n"])
def test_a_patch_without_exactly_one_block_fails(tmp_path, text):
    patch = tmp_path / "broken.patch"
    patch.write_text(text)
    with pytest.raises(ValueError, match="block commits"):
        block_of(patch)
