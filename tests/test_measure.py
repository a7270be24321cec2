"""Channel measurement tests."""

import pytest

from guapix.measure import (MeasureError, cds_error, gray_to_binary, read_bits,
                            farthest, window_code, word)


def binary_to_gray(value):
    return value ^ (value >> 1)


def test_gray_decode_known_values():
    assert gray_to_binary(0b0000000000) == 0
    assert gray_to_binary(0b0000000001) == 1
    assert gray_to_binary(0b0000000011) == 2
    assert gray_to_binary(0b0000000010) == 3
    assert gray_to_binary(0b1000000000) == 1023


def test_gray_decode_every_code():
    assert [gray_to_binary(binary_to_gray(code)) for code in range(1024)] == list(range(1024))


def test_read_polarity():
    # a discharged line is a stored 1
    assert read_bits([0.05, 1.15, 0.1], 1.2) == [1, 0, 1]


def test_read_near_threshold_fails():
    with pytest.raises(MeasureError, match="RBL1"):
        read_bits([0.05, 0.62, 1.1], 1.2)


def test_read_missing_level_fails():
    with pytest.raises(MeasureError):
        read_bits([0.05, None], 1.2)
    with pytest.raises(MeasureError):
        read_bits([0.05], 0)


def test_word_bit_order():
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    assert word(bits, 0) == 1
    assert word(bits, 10) == 512


def test_word_short_read_fails():
    with pytest.raises(MeasureError):
        word([0] * 15, 10)


def test_window_edges():
    assert window_code(308, 300, "signal") == 8
    assert window_code(420, 300, "signal") == 120
    with pytest.raises(MeasureError, match="code 7"):
        window_code(307, 300, "signal")
    with pytest.raises(MeasureError, match="code 121"):
        window_code(421, 300, "signal")


def test_cds_error_known_answer():
    error, difference = cds_error(40, 341, 0.150, 0.0005)
    assert difference == 301
    assert error == pytest.approx(1.0)


def test_cds_error_sign_of_step():
    # a step of the wrong sign must not pass
    error, _ = cds_error(40, 340, -0.150, 0.0005)
    assert error == pytest.approx(600.0)


def test_cds_error_gain():
    error, _ = cds_error(40, 340, 0.150, 0.0005, gain=1.02)
    assert error == pytest.approx(6.0)


def test_farthest_picks_either_order():
    assert farthest([24.2, 21.6], 25.0) == 21.6
    assert farthest([21.6, 24.2], 25.0) == 21.6
    assert farthest([26.9, 23.5], 25.0) == 26.9
    assert farthest([23.5, 26.9], 25.0) == 26.9


def test_farthest_above_and_below():
    # 27.5 is 2.5 nA off and 23.0 only 2.0, so the high one is reported
    assert farthest([23.0, 27.5], 25.0) == 27.5
    assert farthest([27.5, 23.0], 25.0) == 27.5


def test_farthest_missing_fails():
    with pytest.raises(MeasureError):
        farthest([], 25.0)
    with pytest.raises(MeasureError):
        farthest([24.0, None], 25.0)
    with pytest.raises(MeasureError):
        farthest([24.0, float("nan")], 25.0)
