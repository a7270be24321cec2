"""Channel measurement tests."""

from pathlib import Path

import pytest

from guapix.measure import (MeasureError, cds_error, charge_scale, check_word, code_at, drift,
                            farthest, gray_to_binary, kick_margin, level_error, read_bits, settle,
                            window_code, word)
from guapix.schedule import parse

CASES = Path(__file__).resolve().parent / "cases"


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


def test_cds_error_at_the_bench_lsb():
    # 300 mV over 2161 V/s times 231.5 ns is 599.67 codes
    error, difference = cds_error(77, 680, 0.300, 2161 * 231.5e-9)
    assert difference == 603
    assert error == pytest.approx(3.33, abs=0.005)


def test_cds_error_bad_lsb():
    with pytest.raises(MeasureError):
        cds_error(40, 340, 0.150, 0.0)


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


def small_bus():
    return parse((CASES / "schedule_small.txt").read_text()).bus()


def test_code_at_known_schedule():
    bus = small_bus()
    assert code_at(bus, 0.0) == 0
    assert code_at(bus, 650e-9) == 1
    # a change at exactly that instant counts
    assert code_at(bus, 700e-9) == 2
    assert code_at(bus, 1450e-9) == 5
    with pytest.raises(MeasureError, match="outside"):
        code_at(bus, 2.4e-6)
    with pytest.raises(MeasureError):
        code_at(bus, float("nan"))


def test_stored_word_checks():
    bus = small_bus()
    # the bank closed during code 4
    assert check_word(4, bus, 1250e-9, "signal") == 4
    assert check_word(5, bus, 1250e-9, "signal") == 4
    assert check_word(3, bus, 1250e-9, "signal") == 4
    with pytest.raises(MeasureError, match="stored 6"):
        check_word(6, bus, 1250e-9, "signal")
    with pytest.raises(MeasureError, match="stored 2"):
        check_word(2, bus, 1250e-9, "signal")


def test_flipped_bit_fails():
    # a bank closed on code 78; a flipped Gray bit 0 or 1 reads 79 or 77, a
    # neighbour, and every higher bit must fail
    bus = [(0.0, 1e-6, 78)]
    gray = binary_to_gray(78)
    assert [gray_to_binary(gray ^ (1 << bit)) for bit in range(7)] == [79, 77, 73, 65, 81, 113, 49]
    for bit in range(2, 10):
        stored = gray_to_binary(gray ^ (1 << bit))
        with pytest.raises(MeasureError, match="reset bank"):
            check_word(stored, bus, 0.5e-6, "reset")


def test_level_error():
    assert level_error(0.1514, 0.150) == pytest.approx(0.00933, rel=1e-3)
    assert level_error(0.1486, 0.150) == pytest.approx(-0.00933, rel=1e-3)
    with pytest.raises(MeasureError, match="misses"):
        level_error(0.1517, 0.150)
    with pytest.raises(MeasureError, match="misses"):
        level_error(0.0755, 0.150)
    with pytest.raises(MeasureError, match="misses"):
        level_error(-0.150, 0.150)
    with pytest.raises(MeasureError):
        level_error(None, 0.150)


def test_charge_scale_known_answer():
    # the nominal charge gave 127.0 mV where 150 mV is named
    assert charge_scale(0.127, 0.150) == pytest.approx(1.1811, rel=1e-4)
    assert charge_scale(0.300, 0.150, scale_now=1.2) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        charge_scale(-0.127, 0.150)
    with pytest.raises(MeasureError):
        charge_scale(0.0, 0.150)


def test_drift_known_answer():
    # 17 uV in 1 us is 17 uV/us, either way
    assert drift(17e-6, 1e-6) == pytest.approx(17.0)
    assert drift(-17e-6, 1e-6) == pytest.approx(17.0)
    assert drift(34e-6, 2e-6) == pytest.approx(17.0)
    with pytest.raises(MeasureError):
        drift(None, 1e-6)
    with pytest.raises(MeasureError):
        drift(1e-6, 0)


def test_settle_picks_the_larger_drift():
    assert settle([1.3e-6, -5.8e-6], 1e-6) == pytest.approx(5.8)
    assert settle([-5.8e-6, 1.3e-6], 1e-6) == pytest.approx(5.8)
    with pytest.raises(MeasureError):
        settle([], 1e-6)


def test_kick_margin_takes_the_larger_kick():
    assert kick_margin(0.9206, [0.0293, 0.0275]) == pytest.approx(0.8913)
    assert kick_margin(0.9206, [0.0275, 0.0293]) == pytest.approx(0.8913)
    assert kick_margin(0.30, [0.35, 0.10]) == pytest.approx(-0.05)
    with pytest.raises(MeasureError):
        kick_margin(0.9206, [])
    with pytest.raises(MeasureError):
        kick_margin(None, [0.03])
