import json
import shutil
from pathlib import Path

import pytest

from agarin import bring_up

CASES = Path(__file__).resolve().parent / "cases"


TOOLS = {"verilator": ("verilator",), "icarus": ("iverilog", "vvp")}


@pytest.fixture(scope="module", params=bring_up.SIMULATORS)
def build(request, tmp_path_factory):
    missing = [tool for tool in TOOLS[request.param] if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{request.param} is not installed ({', '.join(missing)})")
    return bring_up.compile_rtl(tmp_path_factory.mktemp("reads"), simulator=request.param)


def session(build, folder, read_words):
    result = folder / "reads.json"
    try:
        bring_up._runner(bring_up.built_with(build)).test(test_module="tests.cases.harness_reads", hdl_toplevel=bring_up.TOP,
                                                         hdl_toplevel_lang="verilog", build_dir=build,
                                                         test_dir=folder,
                                                         extra_env={"AGARIN_READS_RESULT": str(result),
                                                                    "AGARIN_READ_WORDS": str(read_words)},
                                                         results_xml=str(folder / "results.xml"),
                                                         log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise bring_up.HarnessError(f"the cocotb run failed ({error})") from None
    bring_up.check_results_xml(folder / "results.xml")
    return json.loads(result.read_text())


def test_back_to_back_reads_get_their_own_values(build, tmp_path):
    at_reset, written, after_write = session(build, tmp_path, 1)
    assert at_reset == {"CONTROL": 0x0001, "GAINS": 0x0C42, "OFFSET_CLAMP": 0x2000, "MANUAL_OFFSET": 16,
                        "SCAN_SETUP": 16, "SCAN_INDEX": 0}
    assert written == {"MANUAL_OFFSET": 0x2A, "OFFSET_CLAMP": 0x1D03, "GAINS": 0x0A31, "SCAN_SETUP": 5, "SCAN_INDEX": 7}
    assert after_write == {"MANUAL_OFFSET": 0x15, "SCAN_INDEX": 7}


def test_reads_taken_a_word_late_get_the_next_address(build, tmp_path):
    at_reset, written, after_write = session(build, tmp_path, 2)
    # each value is that of the address given after it
    assert at_reset["CONTROL"] == 0x0C42 and at_reset["GAINS"] == 0x2000
    assert written["MANUAL_OFFSET"] == 0x1D03 and written["OFFSET_CLAMP"] == 0x0A31


def test_reads_taken_in_the_word_of_the_address_fail(build, tmp_path):
    with pytest.raises(bring_up.HarnessError):
        session(build, tmp_path, 0)
    assert "the read due at exchange" in (tmp_path / "sim.log").read_text()
