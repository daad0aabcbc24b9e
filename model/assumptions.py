import math
from dataclasses import dataclass, fields


@dataclass(frozen=True)
class Assumptions:
    """Figures that no transistor run gives the model. Every estimate prints them."""
    tx_rj_ps_rms: float = 0.3
    clock_rj_ps_rms: float = 0.3
    slicer_noise_mv_rms: float = 1.0
    slicer_offset_mv: float = 30.0
    sensitivity_band_mv: float = 20.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{item.name} must be a finite number of at least 0")

    def rj_ps_rms(self):
        return math.hypot(self.tx_rj_ps_rms, self.clock_rj_ps_rms)

    def noise_mv_rms(self, blocks):
        """Slicer input-referred noise on top of the CTLE's measured output noise."""
        return math.hypot(blocks.ctle_noise_mv_rms, self.slicer_noise_mv_rms)

    def lines(self, blocks=None):
        rows = [f"assumed_{item.name} = {getattr(self, item.name):g}" for item in fields(self)]
        if blocks is not None:
            rows.append(f"ctle_noise_mv_rms = {blocks.ctle_noise_mv_rms:.3g}")
            rows.append(f"total_noise_mv_rms = {self.noise_mv_rms(blocks):.3g}")
        rows.append(f"total_rj_ps_rms = {self.rj_ps_rms():.3g}")
        return rows
