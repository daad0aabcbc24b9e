"""Phase interpolator code map: code 0..63 to thermometer bits w[15:0] and sign bits si, sq.

A sign bit at 1 (vdd) puts its pair in true polarity, so the I pair alone with
si = 1 gives the phase of ckip and the Q pair alone with sq = 1 that of ckqp,
which lags ckip by 90 degrees. Unit k of the tail goes to the I pair when
w[k] = 1, and an I weight of n sets w[0] to w[n-1].
"""
from dataclasses import dataclass

CODES = 64
UNITS = 16


@dataclass(frozen=True)
class PiSetting:
    w: int
    si: int
    sq: int

    @property
    def i_weight(self):
        return bin(self.w).count("1")

    @property
    def q_weight(self):
        return UNITS - self.i_weight

    def bits(self):
        """w[15] first, as in the port list."""
        return [(self.w >> k) & 1 for k in range(UNITS - 1, -1, -1)]


def thermometer(count):
    if not 0 <= count <= UNITS:
        raise ValueError(f"weight {count} is outside 0..{UNITS}")
    return (1 << count) - 1


def decode(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code!r} is outside 0..{CODES - 1}")
    quadrant, step = divmod(code, UNITS)

    # quadrants 0 to 3: I+ to Q+, Q+ to I-, I- to Q-, Q- to I+
    if quadrant == 0:
        return PiSetting(thermometer(UNITS - step), 1, 1)
    if quadrant == 1:
        return PiSetting(thermometer(step), 0, 1)
    if quadrant == 2:
        return PiSetting(thermometer(UNITS - step), 0, 0)
    return PiSetting(thermometer(step), 1, 0)


def signed_weights(code):
    """(I, Q) weights with the sign of each pair, in units."""
    setting = decode(code)
    i_sign = 1 if setting.si else -1
    q_sign = 1 if setting.sq else -1
    return i_sign * setting.i_weight, q_sign * setting.q_weight
