import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stack_patch  # noqa: E402

DIODE = """C {asap7_nfet.sym} 1100 250 0 0 {name=N5 model=nmos_lvt nfin=400 l=20n spiceprefix=""}
C {lab_pin.sym} 1120 220 0 1 {name=l_N5_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 250 0 0 {name=l_N5_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 280 0 1 {name=l_N5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 250 0 1 {name=l_N5_b sig_type=std_logic lab=vss}
T {N5: note} 1300 340 0 0 0.25 0.25 {}""".splitlines()


def pins(lines, name):
    found = {}
    for line in lines:
        match = stack_patch.PIN.match(line)
        if match and match.group(5) == name:
            found[match.group(6)] = (match.group(7), int(match.group(1)), int(match.group(2)))
    return found


def test_diode_becomes_two_devices_with_gates_on_the_top_drain():
    lines = stack_patch.split_device(DIODE, "N5", "N8", 378, 700)
    bottom, top = pins(lines, "N5"), pins(lines, "N8")
    assert (bottom["d"][0], bottom["s"][0], bottom["g"][0]) == ("mid_n5", "vss", "ibias")
    assert (top["d"][0], top["s"][0], top["g"][0]) == ("ibias", "mid_n5", "ibias")
    assert top["d"][2] == bottom["d"][2] + 700
    assert sum("nfin=378 l=20n" in line for line in lines) == 2
    assert not any("nfin=400" in line for line in lines)
    assert lines[-1].startswith("T {N5")


def test_fins_kept_when_not_given():
    lines = stack_patch.split_device(DIODE, "N5", "N8", None, 700)
    assert sum("nfin=400 l=20n" in line for line in lines) == 2


def test_missing_device_or_pin_fails():
    with pytest.raises(SystemExit, match="N9"):
        stack_patch.split_device(DIODE, "N9", "N17", None, 700)
    with pytest.raises(SystemExit, match="four pins"):
        stack_patch.split_device([line for line in DIODE if "l_N5_b" not in line], "N5", "N8", None, 700)
