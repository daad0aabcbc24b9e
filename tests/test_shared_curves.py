import threading

import pytest

from agarin import bench_pi
from agarin.spice import SpiceError

CELLS = """* The cells of bench {bench}
.subckt agarin_pi a b vdd vss
Xinner a b vdd vss agarin_unit
.ends agarin_pi
.subckt agarin_unit a b vdd vss
R1 a b {unit}
.ends agarin_unit
.subckt agarin_ctle a b vdd vss
R1 a b {ctle}
.ends agarin_ctle
"""
DECK = "title\n.include {header}\n.include {cells}\nXpi in out vdd 0 agarin_pi\n.tran 1p 10p\n.end\n"


def files(tmp_path, bench, unit="1k", ctle="2k"):
    folder = tmp_path / bench
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text("* tt\n.temp 25\n")
    cells.write_text(CELLS.format(bench=bench, unit=unit, ctle=ctle))
    return DECK.format(header=header, cells=cells), header, [cells]


def test_key_follows_the_reached_cells_only(tmp_path):
    lane = bench_pi.deck_key(*files(tmp_path, "lane"))
    assert bench_pi.deck_key(*files(tmp_path, "pi")) == lane
    assert bench_pi.deck_key(*files(tmp_path, "other_ctle", ctle="3k")) == lane
    assert bench_pi.deck_key(*files(tmp_path, "other_unit", unit="5k")) != lane
    deck, header, cells = files(tmp_path, "warm")
    header.write_text("* tt\n.temp 125\n")
    assert bench_pi.deck_key(deck, header, cells) != lane


def test_missing_or_open_subcircuit_fails(tmp_path):
    deck, header, cells = files(tmp_path, "lane")
    with pytest.raises(SpiceError, match="agarin_div"):
        bench_pi.deck_key(deck + "Xdiv a b c agarin_div\n", header, cells)
    cells[0].write_text(".subckt agarin_pi a b\nR1 a b 1k\n")
    with pytest.raises(SpiceError, match="no .ends"):
        bench_pi.deck_key(deck, header, cells)


@pytest.fixture
def runs(monkeypatch):
    calls = []

    def fake(deck, folder, name):
        calls.append(folder)
        (folder / "pi_curve.data").write_text(f"time v\n0 {len(calls)}\n")
        return ""

    monkeypatch.setattr(bench_pi.spice, "run", fake)
    return calls


def test_second_bench_copies_the_first_ones_waveforms(tmp_path, runs):
    store = tmp_path / "curves"
    results = []
    for bench in ("lane", "pi"):
        deck, header, cells = files(tmp_path, bench)
        data = tmp_path / bench / "pi_curve.data"
        results.append(bench_pi.simulate_shared(deck, header, cells, tmp_path / bench, data, store))
    assert results[0] is None and results[1].parent == store and len(runs) == 1
    assert (tmp_path / "pi" / "pi_curve.data").read_text() == "time v\n0 1\n"
    deck, header, cells = files(tmp_path, "changed", unit="9k")
    assert bench_pi.simulate_shared(deck, header, cells, tmp_path / "changed", tmp_path / "changed" / "pi_curve.data",
                                    store) is None
    assert len(runs) == 2


def test_benches_at_once_simulate_once(tmp_path, runs):
    store = tmp_path / "curves"
    found = []

    def bench(name):
        deck, header, cells = files(tmp_path, name)
        found.append(bench_pi.simulate_shared(deck, header, cells, tmp_path / name, tmp_path / name / "pi_curve.data",
                                              store))

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("lane", "model", "margin", "pi")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1 and sum(result is None for result in found) == 1


def test_failed_run_leaves_nothing_stored(tmp_path, monkeypatch):
    def failing(deck, folder, name):
        raise SpiceError("ngspice exit code 1")

    monkeypatch.setattr(bench_pi.spice, "run", failing)
    deck, header, cells = files(tmp_path, "lane")
    with pytest.raises(SpiceError):
        bench_pi.simulate_shared(deck, header, cells, tmp_path / "lane", tmp_path / "lane" / "pi_curve.data",
                                 tmp_path / "curves")
    assert not list((tmp_path / "curves").glob("*.data"))


def test_a_fault_run_reads_untouched_curves_from_the_main_run(tmp_path, runs):
    main, fault = tmp_path / "main" / "curves", tmp_path / "fault" / "curves"
    deck, header, cells = files(tmp_path, "lane")
    bench_pi.simulate_shared(deck, header, cells, tmp_path / "lane", tmp_path / "lane" / "pi_curve.data", main)

    # the patch touches a cell that the deck does not reach, so the main run's curve serves
    deck, header, cells = files(tmp_path, "model", ctle="9k")
    stored = bench_pi.simulate_shared(deck, header, cells, tmp_path / "model", tmp_path / "model" / "pi_curve.data",
                                      fault, earlier=[main])
    assert stored.parent == main and len(runs) == 1

    # a patch inside the interpolator's cells is simulated again
    deck, header, cells = files(tmp_path, "pi", unit="9k")
    assert bench_pi.simulate_shared(deck, header, cells, tmp_path / "pi", tmp_path / "pi" / "pi_curve.data",
                                    fault, earlier=[main]) is None
    assert len(runs) == 2 and len(list(main.glob("*.data"))) == 1


def test_main_store_is_found_only_from_a_fault_run(tmp_path):
    from agarin.measure import Corner, earlier_curve_stores

    agarin = tmp_path / "signoff" / "agarin"
    (agarin / "spec" / "curves").mkdir(parents=True)
    fault = agarin / "faults" / "ctle_fault" / "run" / "spec" / "model" / "tt"
    main = agarin / "spec" / "model" / "tt"
    for folder in (fault, main):
        folder.mkdir(parents=True)
    assert earlier_curve_stores(Corner("tt", 0.7, None, None, fault)) == [(agarin / "spec" / "curves").resolve()]
    assert earlier_curve_stores(Corner("tt", 0.7, None, None, main)) == []
    (agarin / "spec" / "curves").rmdir()
    assert earlier_curve_stores(Corner("tt", 0.7, None, None, fault)) == []
