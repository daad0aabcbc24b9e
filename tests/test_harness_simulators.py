import shutil
from pathlib import Path

import numpy as np
import pytest

from agarin import bring_up

CASES = Path(__file__).resolve().parent / "cases"
WORDS = 4000


def test_both_simulators_give_the_same_bring_up(tmp_path):
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    results = {}
    for simulator in bring_up.SIMULATORS:
        folder = tmp_path / simulator
        build = bring_up.compile_rtl(folder, simulator=simulator)
        results[simulator] = bring_up.bring_up(CASES / "model_tt.json", seed=3, ppm=200.0, max_words=WORDS,
                                               folder=folder, build=build)
    fast, reference = (results[name] for name in bring_up.SIMULATORS)

    # the run stops in acquisition at the word limit, with the codes moving
    assert fast.words == reference.words >= WORDS and fast.state == bring_up.ACQUIRE
    assert len(np.unique(fast.trace.edge_code)) > 3
    for column in bring_up.TRACE_COLUMNS:
        assert np.array_equal(getattr(fast.trace, column), getattr(reference.trace, column)), column
    assert (fast.state, fast.edge_code, fast.data_offset) == (reference.state, reference.edge_code,
                                                               reference.data_offset)


def test_a_build_without_its_marker_fails(tmp_path):
    with pytest.raises(bring_up.HarnessError):
        bring_up.built_with(tmp_path)
    (tmp_path / "simulator").write_text("nosim\n")
    with pytest.raises(bring_up.HarnessError):
        bring_up.built_with(tmp_path)
