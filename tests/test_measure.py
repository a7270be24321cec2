"""Channel measurement tests."""

import pytest

from guapix.measure import (MeasureError, cds_error, gray_to_binary, read_bits,
                            signal_first_code, window_code, word)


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


def test_signal_window_is_centred():
    # 150 mV at 0.5 mV a code puts the trip 300 codes after the reset trip
    assert signal_first_code(40, 0.150, 0.0005) == 40 + 300 - 64
    assert signal_first_code(40, 0.0, 0.0005) == 0
    assert signal_first_code(100, 0.6, 0.0005) == 1024 - 128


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
