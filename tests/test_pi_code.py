import math

import pytest

from agarin import pi_code


def expected_weights(code):
    quadrant, step = divmod(code, 16)
    return [(16 - step, step, 1, 1), (step, 16 - step, 0, 1),
            (16 - step, step, 0, 0), (step, 16 - step, 1, 0)][quadrant]


@pytest.mark.parametrize("code", range(64))
def test_every_code_follows_the_table(code):
    setting = pi_code.decode(code)
    i_weight, q_weight, si, sq = expected_weights(code)
    assert (setting.i_weight, setting.q_weight, setting.si, setting.sq) == (i_weight, q_weight, si, sq)
    assert setting.w == (1 << i_weight) - 1


def test_known_settings():
    assert pi_code.decode(0) == pi_code.PiSetting(0xFFFF, 1, 1)
    assert pi_code.decode(5) == pi_code.PiSetting(0x07FF, 1, 1)
    assert pi_code.decode(16) == pi_code.PiSetting(0x0000, 0, 1)
    assert pi_code.decode(21) == pi_code.PiSetting(0x001F, 0, 1)
    assert pi_code.decode(37) == pi_code.PiSetting(0x07FF, 0, 0)
    assert pi_code.decode(53) == pi_code.PiSetting(0x001F, 1, 0)
    assert pi_code.decode(63) == pi_code.PiSetting(0x7FFF, 1, 0)


def test_bits_are_listed_from_w15():
    assert pi_code.decode(63).bits() == [0] + [1] * 15
    assert pi_code.decode(17).bits() == [0] * 15 + [1]


def test_higher_code_is_a_later_phase_including_the_wrap():
    # the Q clock lags I by 90 degrees, so the phase of I*cos + Q*sin grows with atan2(Q, I)
    def phase(code):
        i_weight, q_weight = pi_code.signed_weights(code)
        return math.degrees(math.atan2(q_weight, i_weight)) % 360

    assert phase(0) == 0 and phase(16) == 90 and phase(32) == 180 and phase(48) == 270
    for code in range(64):
        step = (phase((code + 1) % 64) - phase(code)) % 360
        assert 0 < step < 10


def test_one_unit_moves_a_step():
    for code in range(64):
        changed = pi_code.decode(code).w ^ pi_code.decode((code + 1) % 64).w
        assert bin(changed).count("1") == 1


def test_sign_flips_only_on_a_pair_without_weight():
    flips = []
    for code in range(64):
        following_code = (code + 1) % 64
        now, following = pi_code.decode(code), pi_code.decode(following_code)
        if now.si != following.si:
            flips.append(("si", following_code))
            assert following.i_weight == 0
        if now.sq != following.sq:
            flips.append(("sq", following_code))
            assert following.q_weight == 0
    assert flips == [("si", 16), ("sq", 32), ("si", 48), ("sq", 0)]


@pytest.mark.parametrize("code", [-1, 64, 1.0, True, "3"])
def test_codes_outside_the_range_raise(code):
    with pytest.raises(ValueError):
        pi_code.decode(code)
