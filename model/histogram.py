import json
import math
from pathlib import Path

import numpy as np


class HistogramError(ValueError):
    pass


class PhaseHistogram:
    """Counts of sampling phases (ps) in bins of bin_ps; bin k is centred on (k + 0.5) bin_ps + shift_ps."""

    def __init__(self, bin_ps=0.05, first=0, counts=(), shift_ps=0.0):
        if not (isinstance(bin_ps, (int, float)) and math.isfinite(bin_ps) and bin_ps > 0):
            raise HistogramError("bin_ps must be a positive number")
        if not math.isfinite(shift_ps):
            raise HistogramError("shift_ps must be finite")
        counts = np.asarray(counts, dtype=np.int64)
        if counts.ndim != 1 or np.any(counts < 0):
            raise HistogramError("counts must be a 1-D array of counts of at least 0")
        self.bin_ps = float(bin_ps)
        self.first = int(first)
        self.counts = counts.copy()
        self.shift_ps = float(shift_ps)

    @classmethod
    def of(cls, values, bin_ps=0.05):
        histogram = cls(bin_ps)
        histogram.add(values)
        return histogram

    def add(self, values, counts=None):
        """Add phases, each counted once or counts[i] times."""
        values = np.asarray(values, dtype=float).ravel()
        if not np.all(np.isfinite(values)):
            raise HistogramError("non-finite phase")
        if counts is not None:
            counts = np.asarray(counts).ravel()
            if counts.shape != values.shape or not np.issubdtype(counts.dtype, np.integer) or np.any(counts < 0):
                raise HistogramError("counts must be whole numbers of at least 0, one for each phase")
        if len(values) == 0:
            return
        index = np.floor((values - self.shift_ps) / self.bin_ps).astype(np.int64)
        low, high = int(index.min()), int(index.max())
        if len(self.counts) == 0:
            self.first, self.counts = low, np.zeros(high - low + 1, dtype=np.int64)
        else:
            start = min(low, self.first)
            stop = max(high + 1, self.first + len(self.counts))
            if start != self.first or stop != self.first + len(self.counts):
                grown = np.zeros(stop - start, dtype=np.int64)
                grown[self.first - start:self.first - start + len(self.counts)] = self.counts
                self.first, self.counts = start, grown
        if counts is None:
            self.counts += np.bincount(index - self.first, minlength=len(self.counts))
        else:
            np.add.at(self.counts, index - self.first, counts.astype(np.int64))

    def merge(self, other):
        if other.bin_ps != self.bin_ps or other.shift_ps != self.shift_ps:
            raise HistogramError("only histograms of one binning can be merged")
        if len(other.counts) == 0:
            return self
        if len(self.counts) == 0:
            self.first, self.counts = other.first, other.counts.copy()
            return self
        start = min(self.first, other.first)
        stop = max(self.first + len(self.counts), other.first + len(other.counts))
        total = np.zeros(stop - start, dtype=np.int64)
        total[self.first - start:self.first - start + len(self.counts)] += self.counts
        total[other.first - start:other.first - start + len(other.counts)] += other.counts
        self.first, self.counts = start, total
        return self

    @property
    def total(self):
        return int(self.counts.sum())

    def _check(self):
        if self.total == 0:
            raise HistogramError("the phase histogram is empty")

    def centres_ps(self):
        return (self.first + np.arange(len(self.counts)) + 0.5) * self.bin_ps + self.shift_ps

    def probabilities(self):
        self._check()
        return self.counts / self.total

    def points(self):
        """Centres and probabilities of the occupied bins."""
        keep = self.counts > 0
        return self.centres_ps()[keep], self.probabilities()[keep]

    def mean_ps(self):
        centres, weights = self.points()
        return float(np.dot(centres, weights))

    def rms_ps(self):
        centres, weights = self.points()
        return float(np.sqrt(np.dot((centres - self.mean_ps()) ** 2, weights)))

    def peak_to_peak_ps(self):
        centres, _ = self.points()
        return float(centres[-1] - centres[0])

    def errors(self, reference_ps=None):
        """The same counts as deviations from reference_ps (default the mean)."""
        reference = self.mean_ps() if reference_ps is None else float(reference_ps)
        return PhaseHistogram(self.bin_ps, self.first, self.counts, self.shift_ps - reference)

    def to_dict(self):
        return {"bin_ps": self.bin_ps, "first": self.first, "shift_ps": self.shift_ps,
                "counts": [int(count) for count in self.counts]}

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise HistogramError("a phase histogram must be a table")
        try:
            return cls(data["bin_ps"], data["first"], data["counts"], data.get("shift_ps", 0.0))
        except (KeyError, TypeError, ValueError) as error:
            raise HistogramError(f"bad phase histogram: {error}") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict()) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise HistogramError(f"no phase histogram at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise HistogramError(f"{path}: not JSON ({error})") from None
        return cls.from_dict(data)
