import json
import threading

import pytest

from agarin import measure
from agarin.measure import Corner, MeasureError
from model.blocks import BlocksError
from tests.test_model_blocks import example


@pytest.fixture
def counted(monkeypatch):
    calls = []

    def fake(corner, workers=3):
        calls.append(corner.folder)
        return example(corner=corner.name, sampling_instant_ps=7.0 + len(calls))

    monkeypatch.setattr(measure, "measure_blocks", fake)
    return calls


def bench_corner(tmp_path, bench, name="tt", cells="R1 a b 1k\n"):
    folder = tmp_path / "spec" / bench / name
    folder.mkdir(parents=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* {name}\n.temp 25\n")
    netlist.write_text(f"* The cells of bench {bench}\n{cells}")
    return Corner(name, 0.7, header, netlist, folder)


def test_second_bench_reads_the_first_ones_blocks(tmp_path, counted):
    first, source = measure.shared_blocks(bench_corner(tmp_path, "lane"))
    again, stored = measure.shared_blocks(bench_corner(tmp_path, "model"))
    assert source is None and stored.parent == tmp_path / "spec" / "blocks"
    assert len(counted) == 1 and again.sampling_instant_ps == first.sampling_instant_ps == 8.0


def test_other_cells_or_corner_are_measured_again(tmp_path, counted):
    measure.shared_blocks(bench_corner(tmp_path, "lane"))
    _, source = measure.shared_blocks(bench_corner(tmp_path, "model", cells="R1 a b 2k\n"))
    assert source is None
    _, source = measure.shared_blocks(bench_corner(tmp_path, "margin", name="ss_hot"))
    assert source is None and len(counted) == 3


def test_benches_at_once_measure_once(tmp_path, counted):
    corners = [bench_corner(tmp_path, bench) for bench in ("lane", "model", "margin", "margin_ppm")]
    results = []
    threads = [threading.Thread(target=lambda corner=corner: results.append(measure.shared_blocks(corner)))
               for corner in corners]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(counted) == 1 and len(results) == 4
    assert sum(source is None for _, source in results) == 1


def test_garbled_or_foreign_store_fails(tmp_path, counted):
    corner = bench_corner(tmp_path, "lane")
    measure.shared_blocks(corner)
    stored = next((tmp_path / "spec" / "blocks").glob("*.json"))
    stored.write_text("{not json")
    with pytest.raises(BlocksError):
        measure.shared_blocks(bench_corner(tmp_path, "model"))
    stored.write_text(json.dumps(example(corner="ff_hot").to_dict()))
    with pytest.raises(MeasureError, match="ff_hot"):
        measure.shared_blocks(bench_corner(tmp_path, "margin"))


def test_missing_netlist_fails_before_any_store(tmp_path, counted):
    corner = bench_corner(tmp_path, "lane")
    corner.netlist.unlink()
    with pytest.raises(MeasureError, match="netlist"):
        measure.shared_blocks(corner)
    assert not counted and not (tmp_path / "spec" / "blocks").exists()
