import math
from dataclasses import dataclass

import numpy as np

from model.blocks import UI_PS

STREAMS = {"tx_rj": 1, "clock_rj": 2, "noise": 3, "band": 4}


def generator(seed, stream):
    """Numpy generator of one named draw stream; each stream is independent of the others."""
    if stream not in STREAMS:
        raise ValueError(f"no draw stream {stream!r}")
    return np.random.default_rng([int(seed), STREAMS[stream]])


@dataclass(frozen=True)
class Jitter:
    """Transmitter delay: base + A sin(2 pi f t) + ppm 1e-6 t, with A = sj_uipp UI / 2.

    A positive ppm makes every later bit a little later, that is a slower transmitter.
    """
    base_ps: float = 0.0
    sj_uipp: float = 0.0
    sj_hz: float = 10e6
    ppm: float = 0.0

    def __post_init__(self):
        for name in ("base_ps", "sj_uipp", "sj_hz", "ppm"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")
        if self.sj_uipp < 0 or self.sj_hz <= 0:
            raise ValueError("sj_uipp must not be negative and sj_hz must be positive")
        object.__setattr__(self, "_radians_per_ps", 2 * math.pi * self.sj_hz * 1e-12)
        object.__setattr__(self, "_drift", self.ppm * 1e-6)

    @property
    def sj_amplitude_ps(self):
        return self.sj_uipp * UI_PS / 2

    def delay_ps(self, time_ps):
        time_ps = np.asarray(time_ps, dtype=float)
        return (self.base_ps + self.sj_amplitude_ps * np.sin(2 * np.pi * self.sj_hz * time_ps * 1e-12)
                + self.ppm * 1e-6 * time_ps)

    def delay_at(self, time_ps):
        """delay_ps() of one time, as a float."""
        return self.base_ps + self.sj_amplitude_ps * math.sin(self._radians_per_ps * time_ps) + self._drift * time_ps

    def bit_times_ps(self, first, count, rj_ps_rms=0.0, rng=None):
        """Send times of bits first to first + count - 1, each bit n nominally at n UI."""
        nominal = (first + np.arange(count)) * UI_PS
        times = nominal + self.delay_ps(nominal)
        if rj_ps_rms > 0:
            if rng is None:
                raise ValueError("random jitter needs a generator")
            times = times + rj_ps_rms * rng.standard_normal(count)
        return times
