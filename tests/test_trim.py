# =============================================================================
# test_trim.py  Trim code picker tests
# =============================================================================
import pytest

from tickpulse.trim import TrimError, code_bits, pick_code, span

TARGET = 13.0


def linear_gains(first_db, step_db):
    return {code: first_db + step_db * code for code in range(16)}


def test_picks_nearest_target():
    # 11.0 dB at code 0 in 0.25 dB steps reaches 13.0 dB at code 8
    assert pick_code(linear_gains(11.0, 0.25), TARGET) == 8


def test_default_target_sits_above_13_db():
    # 13.25 dB at code 9 is nearer 13.2 dB than 13.0 dB at code 8
    assert pick_code(linear_gains(11.0, 0.25)) == 9


def test_picks_by_distance_not_by_sign():
    gains = linear_gains(10.0, 0.0)
    gains[5] = 12.9
    gains[6] = 13.2
    assert pick_code(gains, TARGET) == 5
    gains[5], gains[6] = 13.2, 12.9
    assert pick_code(gains, TARGET) == 6


def test_tie_goes_to_lower_code():
    gains = linear_gains(0.0, 0.0)
    gains[3] = 12.75
    gains[9] = 13.25
    assert pick_code(gains, TARGET) == 3
    gains[3], gains[9] = 13.25, 12.75
    assert pick_code(gains, TARGET) == 3


def test_saturates_at_the_ends():
    assert pick_code(linear_gains(14.0, 0.1), TARGET) == 0
    assert pick_code(linear_gains(8.0, 0.1), TARGET) == 15


def test_falling_gain_table():
    assert pick_code(linear_gains(15.0, -0.25), TARGET) == 8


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


def test_span_of_a_centred_table():
    # 11.0 to 14.75 dB
    report = span(linear_gains(11.0, 0.25), TARGET)
    assert report["inside_db"] == pytest.approx(1.75)
    assert report["largest_step_db"] == pytest.approx(0.25)
    assert report["least_step_db"] == pytest.approx(0.25)


def test_span_takes_the_nearer_end_both_ways():
    # 10.0 to 13.75 dB is 0.75 dB inside at the top, 3.0 at the bottom
    assert span(linear_gains(10.0, 0.25), TARGET)["inside_db"] == pytest.approx(0.75)
    # 12.5 to 16.25 dB is 0.5 dB inside at the bottom
    assert span(linear_gains(12.5, 0.25), TARGET)["inside_db"] == pytest.approx(0.5)


def test_span_missing_the_target_is_negative():
    assert span(linear_gains(13.5, 0.1), TARGET)["inside_db"] == pytest.approx(-0.5)


def test_span_finds_the_largest_and_a_falling_step():
    # code 1 at 11.6 dB: a 0.6 dB step up, then 0.1 dB down to code 2
    gains = linear_gains(11.0, 0.25)
    gains[1] = 11.6
    report = span(gains)
    assert report["largest_step_db"] == pytest.approx(0.6)
    assert report["least_step_db"] == pytest.approx(-0.1)


def test_span_needs_every_code():
    gains = linear_gains(11.0, 0.25)
    del gains[7]
    with pytest.raises(TrimError):
        span(gains)
