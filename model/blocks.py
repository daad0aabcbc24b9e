"""Block measurements that the model is built from, one set a corner."""
import json
import math
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

UI_PS = 62.5
PERIOD_PS = 125.0
CODES = 64
STEPS = 32

CURVES = ("data_rise_ps", "data_fall_ps", "edge_rise_ps", "edge_fall_ps")


class BlocksError(ValueError):
    pass


@dataclass
class Blocks:
    """Transistor figures of one corner, in the lane's absolute time.

    pulse_mv[m] is the differential full-swing pulse response at the slicer inputs at
    pulse_start_ps + m * UI / 32 for a bit sent at the transmitter's origin. Its first sample is the
    settled level before the pulse arrives, and a bit sequence s_n = +-1 gives
    sum_n s_n (pulse(t - n UI) - pulse[0]) / 2.

    Each curve holds, for codes 0 to 63, the rising 50 % crossing at one slicer clock pin, in ps modulo
    125 ps from the clock origin: ckd at D0 and ckdb at D180 (data), cke at E270 and ckeb at E90 (edge).
    The slicer samples sampling_instant_ps after its clock's crossing.
    """
    corner: str
    pulse_start_ps: float
    pulse_mv: np.ndarray
    data_rise_ps: np.ndarray
    data_fall_ps: np.ndarray
    edge_rise_ps: np.ndarray
    edge_fall_ps: np.ndarray
    sampling_instant_ps: float
    ctle_noise_mv_rms: float
    source: str = ""
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.pulse_mv = np.asarray(self.pulse_mv, dtype=float)
        if self.pulse_mv.ndim != 1 or len(self.pulse_mv) < 4 * STEPS or not np.all(np.isfinite(self.pulse_mv)):
            raise BlocksError("pulse_mv must be a finite 1-D array of at least four UIs")
        for name in CURVES:
            curve = np.asarray(getattr(self, name), dtype=float)
            if curve.shape != (CODES,) or not np.all(np.isfinite(curve)):
                raise BlocksError(f"{name} must hold {CODES} finite times")
            if np.any(curve < 0) or np.any(curve >= PERIOD_PS):
                raise BlocksError(f"{name} must lie within 0 to {PERIOD_PS} ps")
            setattr(self, name, curve)
        for name in ("pulse_start_ps", "sampling_instant_ps", "ctle_noise_mv_rms"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BlocksError(f"{name} must be a finite number")
        if self.ctle_noise_mv_rms < 0:
            raise BlocksError("ctle_noise_mv_rms must not be negative")

    def pulse_time_ps(self):
        return self.pulse_start_ps + np.arange(len(self.pulse_mv)) * UI_PS / STEPS

    def to_dict(self):
        data = asdict(self)
        for name in ("pulse_mv",) + CURVES:
            data[name] = [float(value) for value in getattr(self, name)]
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise BlocksError(f"no block measurements at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BlocksError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise BlocksError(f"{path}: not a table of measurements")
    try:
        return Blocks(**data)
    except TypeError as error:
        raise BlocksError(f"{path}: {error}") from None
