import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import crossed_bench as study  # noqa: E402

SLICER = """slicer test deck
Vcm cm 0 0.45
.control
op
let cm_v = 0.47
alter vcm dc = cm_v
tran 1p 10p
.endc
.end
"""

VOLTS = [0.40, 0.43, 0.45, 0.48, 0.52, 0.55, 0.58]


# common mode set by hand

def test_slicer_deck_takes_the_given_common_mode():
    lines = study.slicer_deck_at(SLICER, 0.43).splitlines()
    assert "alter vcm dc = 0.4300" in lines
    assert "alter vcm dc = cm_v" not in lines


def test_slicer_deck_without_or_with_two_alter_lines_fails():
    with pytest.raises(study.StudyError, match="0 lines"):
        study.slicer_deck_at(SLICER.replace("alter vcm dc = cm_v\n", ""), 0.43)
    with pytest.raises(study.StudyError, match="2 lines"):
        study.slicer_deck_at(SLICER.replace("alter vcm dc = cm_v\n", "alter vcm dc = cm_v\n" * 2), 0.43)


# span of passing common modes

def test_span_runs_out_from_the_design_range():
    resolve = [60.0, 44.0, 30.0, 29.0, 31.0, 40.0, 50.0]
    assert study.passing_span(VOLTS, resolve, 45.0, (0.45, 0.52)) == (0.43, 0.55)


def test_span_is_not_symmetric_by_chance():
    resolve = [40.0, 44.0, 30.0, 29.0, 31.0, 46.0, 50.0]
    assert study.passing_span(VOLTS, resolve, 45.0, (0.45, 0.52)) == (0.40, 0.52)
    assert study.passing_span(VOLTS, resolve[::-1], 45.0, (0.45, 0.52)) == (0.45, 0.58)


def test_span_stops_at_a_failing_point_outside():
    resolve = [30.0, 46.0, 30.0, 29.0, 31.0, 30.0, 30.0]
    assert study.passing_span(VOLTS, resolve, 45.0, (0.45, 0.52)) == (0.45, 0.58)


def test_failing_point_inside_the_design_range_gives_no_span():
    low, high = study.passing_span(VOLTS, [30.0, 30.0, 30.0, 47.0, 30.0, 30.0, 30.0], 45.0, (0.45, 0.52))
    assert low != low and high != high


def test_span_needs_rising_volts_and_a_point_inside():
    with pytest.raises(study.StudyError, match="rise"):
        study.passing_span(VOLTS[::-1], [30.0] * 7, 45.0, (0.45, 0.52))
    with pytest.raises(study.StudyError, match="inside"):
        study.passing_span([0.30, 0.35], [30.0, 30.0], 45.0, (0.45, 0.52))


# transient variant with the shunt option

def test_shunt_variant_adds_the_option_once_after_the_supplies():
    bench = study.BENCHES["ctle_tran_shunt"]
    text = (study.ROOT / bench.deck).read_text()
    lines = study.corner_deck(text, "h", "c", bench.edits, bench.stop).splitlines()
    assert lines.count(".option rshunt=1e12") == 1
    assert lines[lines.index(".option rshunt=1e12") - 1] == "vddbias vddb 0 {vdd}"
    assert "tail_op_headroom_mv" in "\n".join(lines)


def test_plain_transient_has_no_shunt():
    bench = study.BENCHES["ctle_tran"]
    text = (study.ROOT / bench.deck).read_text()
    assert "rshunt" not in study.corner_deck(text, "h", "c", bench.edits, bench.stop)
