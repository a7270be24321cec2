"""Transient noise bench tests."""

import math

import numpy as np
import pytest

from guapix.measure import MeasureError
from guapix.noise_transient import (CLOCK_SECONDS, HOLD_EDGE, RESET_EDGE, band_power, conversion,
                                    fit_sources, held_shape, held_sigma, read_density,
                                    source_params, spread, spread_interval, stationary_sigma,
                                    trip_code)


def test_trip_code_counts_edges():
    # a trip just after edge 71 of the window is count 71, not 72
    start = RESET_EDGE * CLOCK_SECONDS
    assert trip_code(start + 71.1 * CLOCK_SECONDS, start) == 71
    assert trip_code(start + 71.9 * CLOCK_SECONDS, start) == 71


def test_trip_code_rejects_missing_time():
    with pytest.raises(MeasureError):
        trip_code(float("nan"), 0.0)
    with pytest.raises(MeasureError):
        trip_code(None, 0.0)


def test_conversion_known_answer():
    # reset trip 71.5 counts into its window, signal trip 64.25 counts into a window from 275
    first = 275
    found = {"t_trip_reset": (RESET_EDGE + 71.5) * CLOCK_SECONDS,
             "t_trip_signal": (HOLD_EDGE + first + 64.25) * CLOCK_SECONDS}
    analog, code = conversion(found, first)
    assert analog == pytest.approx(275 + 64.25 - 71.5)
    assert code == 275 + 64 - 71


def test_conversion_outside_window_fails():
    found = {"t_trip_reset": (RESET_EDGE + 3.5) * CLOCK_SECONDS,
             "t_trip_signal": (HOLD_EDGE + 275 + 64.25) * CLOCK_SECONDS}
    with pytest.raises(MeasureError):
        conversion(found, 275)


def test_conversion_missing_trip_fails():
    with pytest.raises(MeasureError):
        conversion({"t_trip_reset": (RESET_EDGE + 70) * CLOCK_SECONDS}, 275)


def test_spread_known_set():
    # 2, 4, 4, 4, 5, 5, 7, 9 has mean 5 and a sum of squares about it of 32
    assert spread([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7))
    assert spread([3, 3, 3]) == 0


def test_spread_needs_two_finite_values():
    with pytest.raises(MeasureError):
        spread([1.0])
    with pytest.raises(MeasureError):
        spread([1.0, float("nan")])


def test_spread_interval_known_answer():
    # 29 degrees of freedom: chi-square 16.047 and 45.722 at 2.5% and 97.5%
    low, high = spread_interval(1.0, 30)
    assert low == pytest.approx(math.sqrt(29 / 45.722), rel=2e-3)
    assert high == pytest.approx(math.sqrt(29 / 16.047), rel=2e-3)
    with pytest.raises(MeasureError):
        spread_interval(1.0, 1)


def test_held_sigma_known_answer():
    # 400 nV/rtHz held for 0.25 us: sigma^2 = 1.6e-13 / 5e-7
    assert held_sigma(1.6e-13, 0.25e-6) == pytest.approx(math.sqrt(3.2e-7))
    with pytest.raises(MeasureError):
        held_sigma(1e-13, 0.0)


def test_held_source_density_by_simulation():
    # a held Gaussian sequence has a low-frequency one-sided density of 2 sigma^2 step
    random = np.random.default_rng(7)
    step, sigma, samples = 1e-6, 1e-3, 1 << 16
    values = random.normal(0, sigma, samples)
    spectrum = np.abs(np.fft.rfft(values)) ** 2 * 2 * step / samples
    low = spectrum[1:samples // 20].mean()
    assert low == pytest.approx(2 * sigma ** 2 * step, rel=0.05)


def test_stationary_sigma_known_answer():
    # a corner of 1/(2 pi step) gives decay exp(-1)
    decay = math.exp(-1)
    expected = 2.0 * math.sqrt((1 - decay) / (1 + decay))
    assert stationary_sigma(2.0, 1 / (2 * math.pi * 1e-6), 1e-6) == pytest.approx(expected)


def test_band_power_of_flat_and_one_over_f():
    frequency = np.logspace(2, 6, 161)
    assert band_power(frequency, np.full_like(frequency, 1e-14), 500, 1e5) == pytest.approx(1e-14 * 99500)
    assert band_power(frequency, 1e-9 / frequency, 500, 5e4) == pytest.approx(1e-9 * math.log(100))


def test_band_power_outside_density_fails():
    frequency = np.logspace(3, 5, 81)
    with pytest.raises(MeasureError):
        band_power(frequency, np.ones_like(frequency), 500, 1e4)


def test_fit_recovers_white_and_lorentzian():
    step, corners = 0.25e-6, (500.0, 5000.0, 50000.0)
    frequency = np.logspace(np.log10(500), np.log10(7e5), 150)
    density = 1.5e-13 * held_shape(frequency, None, step) + 3e-12 * held_shape(frequency, 5000.0, step)
    white, flicker, model = fit_sources(frequency, density, step, corners)
    assert white == pytest.approx(1.5e-13, rel=1e-6)
    assert flicker == pytest.approx([0, 3e-12, 0], abs=1e-18)
    assert model == pytest.approx(density, rel=1e-6)


def test_fit_of_one_over_f_within_half_a_decibel():
    frequency = np.logspace(np.log10(500), np.log10(7e5), 200)
    density = 1.5e-13 + 1.2e-9 / frequency
    _, _, model = fit_sources(frequency, density)
    assert np.max(np.abs(10 * np.log10(model / density))) < 0.5


def test_source_params_repeat_with_seed():
    first = source_params(1.6e-13, [2e-12, 0, 0, 0, 0, 0, 0], 1001)
    again = source_params(1.6e-13, [2e-12, 0, 0, 0, 0, 0, 0], 1001)
    other = source_params(1.6e-13, [2e-12, 0, 0, 0, 0, 0, 0], 1002)
    assert first == again
    assert first["flicker_start0"] != other["flicker_start0"]
    assert float(first["white_sigma"]) == pytest.approx(math.sqrt(1.6e-13 / 5e-7), rel=1e-6)
    assert float(first["flicker_r0"]) == pytest.approx(1 / (2 * math.pi * 500 * 1e-9), rel=1e-6)


def test_read_density(tmp_path):
    path = tmp_path / "density.txt"
    frequency = np.logspace(np.log10(500), 5, 20)
    np.savetxt(path, np.column_stack([frequency, np.full_like(frequency, 4e-7)]))
    read_frequency, density = read_density(path)
    assert read_frequency == pytest.approx(frequency)
    assert density == pytest.approx(np.full_like(frequency, 1.6e-13))


def test_read_density_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_density(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("500 4e-7\n600 nan\n" * 8)
    with pytest.raises(MeasureError):
        read_density(garbled)
    short = tmp_path / "short.txt"
    short.write_text("500 4e-7\n600 4e-7\n")
    with pytest.raises(MeasureError):
        read_density(short)
    words = tmp_path / "words.txt"
    words.write_text("frequency density\n" * 12)
    with pytest.raises(MeasureError):
        read_density(words)


def test_command_outside_signoff_fails(monkeypatch):
    from guapix import noise_transient

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise_transient.main() == 1
