# =============================================================================
# test_trim.py  Trim code picker tests
# =============================================================================
import pytest

from tickpulse.trim import TrimError, code_bits, pick_code


def linear_gains(first_db, step_db):
    return {code: first_db + step_db * code for code in range(16)}


def test_picks_nearest_target():
    # 11.0 dB at code 0 in 0.25 dB steps reaches 13.0 dB at code 8
    assert pick_code(linear_gains(11.0, 0.25)) == 8


def test_picks_by_distance_not_by_sign():
    gains = linear_gains(10.0, 0.0)
    gains[5] = 12.9
    gains[6] = 13.2
    assert pick_code(gains) == 5
    gains[5], gains[6] = 13.2, 12.9
    assert pick_code(gains) == 6


def test_tie_goes_to_lower_code():
    gains = linear_gains(0.0, 0.0)
    gains[3] = 12.75
    gains[9] = 13.25
    assert pick_code(gains) == 3
    gains[3], gains[9] = 13.25, 12.75
    assert pick_code(gains) == 3


def test_saturates_at_the_ends():
    assert pick_code(linear_gains(14.0, 0.1)) == 0
    assert pick_code(linear_gains(8.0, 0.1)) == 15


def test_falling_gain_table():
    assert pick_code(linear_gains(15.0, -0.25)) == 8


@pytest.mark.parametrize("gains", [
    {code: 13.0 for code in range(15)},
    {code: 13.0 for code in range(17)},
    {**linear_gains(11.0, 0.25), 4: float("nan")},
    {**linear_gains(11.0, 0.25), 4: "13.0"},
    [13.0] * 16,
])
def test_garbled_tables_fail(gains):
    with pytest.raises(TrimError):
        pick_code(gains)


def test_code_bits_msb_first():
    assert code_bits(8) == (1, 0, 0, 0)
    assert code_bits(1) == (0, 0, 0, 1)
    assert code_bits(13) == (1, 1, 0, 1)
    with pytest.raises(TrimError):
        code_bits(16)
