import pytest

from agarin import spice


def test_complete_run_passes():
    spice.check_log(f"Reference value : 3.5e-09\n{spice.DONE}\n", "run.log")


@pytest.mark.parametrize("line", [
    "Reference value : 3.55e-09Error: bad v() syntax",
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
])
def test_error_anywhere_in_a_line_fails(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"{line}\n{spice.DONE}\n", "run.log")


@pytest.mark.parametrize("line", ["error_ctle_pct = 5.44", "errors = 0"])
def test_figure_named_error_passes(line):
    spice.check_log(f"{line}\n{spice.DONE}\n", "run.log")


def test_error_on_a_line_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_log(f"Error on line 12 : v1 a b\n{spice.DONE}\n", "run.log")


def test_run_without_its_end_marker_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_log("Reference value : 3.5e-09\n", "run.log")


def test_each_run_keeps_its_own_cpu_seconds(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\necho {done}\n.endc\n.end\n"
    log = spice.run(deck.format(done=spice.DONE), tmp_path, "divider")
    assert "v(b) = 5.000000e-01" in log
    assert 0.0 <= spice.run_cpu_seconds(tmp_path, "divider") < 30.0
    with pytest.raises(spice.SpiceError):
        spice.run_cpu_seconds(tmp_path, "never_run")


def test_failed_run_fails_with_its_exit_code(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken\n.control\nquit 3\n.endc\n.end\n", tmp_path, "broken")
