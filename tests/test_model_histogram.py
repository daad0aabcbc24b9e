import numpy as np
import pytest

from model.histogram import HistogramError, PhaseHistogram


def test_counts_mean_and_spread():
    histogram = PhaseHistogram.of([10.02, 10.02, 12.02, 8.02], bin_ps=0.1)
    assert histogram.total == 4
    assert histogram.mean_ps() == pytest.approx(10.05)
    assert histogram.peak_to_peak_ps() == pytest.approx(4.0)
    assert histogram.rms_ps() == pytest.approx(np.sqrt(2.0))


def test_errors_are_deviations_from_the_mean():
    errors = PhaseHistogram.of([100.0, 104.0], bin_ps=0.5).errors()
    centres, weights = errors.points()
    assert centres == pytest.approx([-2.0, 2.0])
    assert weights == pytest.approx([0.5, 0.5])


def test_merge_in_either_order():
    early = PhaseHistogram.of([1.0, 1.0, 2.0])
    late = PhaseHistogram.of([5.0, 9.0])
    one = PhaseHistogram.of([1.0, 1.0, 2.0]).merge(late)
    two = PhaseHistogram.of([5.0, 9.0]).merge(early)
    assert one.total == two.total == 5
    assert one.mean_ps() == pytest.approx(two.mean_ps())
    assert one.mean_ps() == pytest.approx(18.0 / 5, abs=0.03)
    with pytest.raises(HistogramError):
        one.merge(PhaseHistogram(0.1))


def test_round_trip(tmp_path):
    histogram = PhaseHistogram.of([3.0, 4.5, 4.5])
    histogram.save(tmp_path / "phases.json")
    again = PhaseHistogram.load(tmp_path / "phases.json")
    assert np.array_equal(again.counts, histogram.counts)
    assert again.mean_ps() == pytest.approx(histogram.mean_ps())


def test_missing_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(HistogramError):
        PhaseHistogram.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ counts")
    with pytest.raises(HistogramError):
        PhaseHistogram.load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text('{"bin_ps": 0.05}')
    with pytest.raises(HistogramError):
        PhaseHistogram.load(tmp_path / "short.json")
    with pytest.raises(HistogramError):
        PhaseHistogram().mean_ps()
    with pytest.raises(HistogramError):
        PhaseHistogram.of([1.0, float("nan")])
    with pytest.raises(HistogramError):
        PhaseHistogram(bin_ps=0.0)
