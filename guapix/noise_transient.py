"""Transient noise bench."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from guapix import bench
from guapix.measure import MeasureError, require, window_code
from guapix.trim import TrimError

DECK = bench.ROOT / "bench/noise_transient.sp"
NOISE_DECK = bench.ROOT / "bench/noise.sp"
TRIM_DECK = bench.ROOT / "bench/trim.sp"
CLOCK_SECONDS = 231.5e-9
RESET_EDGE = 50
HOLD_EDGE = 205
WINDOW_CODES = 128
SIGNAL_TRIP_CODE = 64
WORKERS = 2

# sources
BAND_LOW = 500.0
NOISE_STEP = 0.25e-6
FLICKER_C = 1e-9
CORNERS = tuple(500.0 * 10 ** (index / 2) for index in range(7))
DENSITY_SPAN = 4

# One seed for each conversion. The quiet runs reuse the first two with the
# sources at zero.
SEEDS = (1001, 1002, 1003, 1004, 1005, 1006, 1007, 1008, 1009, 1010,
         1011, 1012, 1013, 1014, 1015, 1016, 1017, 1018, 1019, 1020,
         1021, 1022, 1023, 1024, 1025, 1026, 1027, 1028, 1029, 1030)
QUIET_SEEDS = SEEDS[:2]

LOCATED = ["t_trip_reset", "fd_before", "fd_after", "lsb_v"]
CONVERTED = LOCATED + ["t_trip_signal"]

# .noise on bench/noise.sp's circuit at its DC trip, run past 1/(4 tau) so that
# the white part is fitted where the flicker has died away
DENSITY_CONTROL = """set num_threads=1
option itl1=500 itl6=500
op
let fd_now = v(fd)
let start = fd_now - 0.06
let stop = fd_now + 0.1
dc vramp $&start $&stop 0.1m
meas dc trip find v(ramp) when v(out2)=$&half cross=1
set trip_value = $&trip
tran 20n 50u 0 20n
meas tran t_ramp when v(ramp)=$trip_value fall=1
meas tran t_out when v(out2)=$&half rise=1 from=$&t_ramp
let t_d = t_out - t_ramp
let f_top = 1/(2*t_d)
let f_end = {span}*f_top
set f_end_value = $&f_end
echo "f_top = $&f_top"
alter vramp dc = $trip_value
noise v(out2) vramp dec 40 {low} $f_end_value
setplot noise1
wrdata {name} inoise_spectrum"""


def trip_position(t_trip, t_start, clock=CLOCK_SECONDS):
    """Return a trip's position in counts from its window's first edge, unquantised."""
    if t_trip is None or not math.isfinite(t_trip):
        raise MeasureError(f"bad trip time {t_trip!r}")
    return (t_trip - t_start) / clock


def trip_code(t_trip, t_start, clock=CLOCK_SECONDS):
    """Return the count at which OUT2 trips, the last count edge at or before the trip."""
    return math.floor(trip_position(t_trip, t_start, clock))


def conversion(found, first_code, clock=CLOCK_SECONDS):
    """Return the CDS difference in counts, unquantised and as a code, from the two trips."""
    reset_start = RESET_EDGE * clock
    signal_start = (HOLD_EDGE + first_code) * clock
    reset = trip_position(found.get("t_trip_reset"), reset_start, clock)
    signal = first_code + trip_position(found.get("t_trip_signal"), signal_start, clock)
    reset_code = window_code(trip_code(found.get("t_trip_reset"), reset_start, clock), 0, "reset")
    signal_code = first_code + window_code(
        trip_code(found.get("t_trip_signal"), signal_start, clock), 0, "signal")
    return signal - reset, signal_code - reset_code


def spread(values):
    """Return the rms spread of a set about its own mean (n - 1 in the divisor)."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError(f"need two values or more for a spread, have {len(values)}")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"bad value {value!r}")
    return float(np.std(values, ddof=1))


def spread_interval(value, count, z=1.959964):
    """Return the 95% interval of a spread from count samples, by the Wilson-Hilferty chi-square."""
    if count < 2:
        raise MeasureError(f"need two samples or more for an interval, have {count}")
    freedom = count - 1
    width = math.sqrt(2 / (9 * freedom))
    low_square = freedom * (1 - 2 / (9 * freedom) - z * width) ** 3
    high_square = freedom * (1 - 2 / (9 * freedom) + z * width) ** 3
    return value * math.sqrt(freedom / high_square), value * math.sqrt(freedom / low_square)


def held_sigma(density, step):
    """Return the sample spread of a held white source of one-sided density V^2/Hz."""
    if density < 0 or step <= 0:
        raise MeasureError(f"bad density {density!r} or step {step!r}")
    return math.sqrt(density / (2 * step))


def held_shape(frequency, corner, step):
    """Return the density shape of a held source through an RC with the given corner, 1 at DC."""
    frequency = np.asarray(frequency, dtype=float)
    hold = np.sinc(frequency * step) ** 2
    if corner is None:
        return hold
    return hold / (1 + (frequency / corner) ** 2)


def stationary_sigma(sigma, corner, step):
    """Return the spread of a held source's RC output once it is stationary."""
    decay = math.exp(-2 * math.pi * corner * step)
    return sigma * math.sqrt((1 - decay) / (1 + decay))


def band_power(frequency, density, low, high):
    """Integrate a density over low to high, taking it as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if high <= low or low < frequency[0] or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz outside the density's "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    edges = np.unique(np.clip(np.concatenate([[low, high], frequency]), low, high))
    values = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density)))
    total = 0.0
    for start, stop, first, last in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        exponent = math.log(last / first) / math.log(stop / start)
        if abs(exponent + 1) < 1e-9:
            total += first * start * math.log(stop / start)
        else:
            total += first * start / (exponent + 1) * ((stop / start) ** (exponent + 1) - 1)
    return total


def read_density(path):
    """Return the frequencies and the one-sided density in V^2/Hz from a wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise MeasureError(f"cannot read {path}: {failure}") from None
    if table.shape[0] < 10 or table.shape[1] < 2:
        raise MeasureError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    frequency, level = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table[:, :2])) and np.all(level > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasureError(f"{path} holds a non-positive, non-finite or unordered density")
    return frequency, level ** 2


def nonnegative_fit(matrix, target):
    """Least squares with every coefficient at zero or above, by dropping negative columns."""
    active = list(range(matrix.shape[1]))
    while active:
        solution, *_ = np.linalg.lstsq(matrix[:, active], target, rcond=None)
        if np.all(solution >= 0):
            coefficients = np.zeros(matrix.shape[1])
            coefficients[active] = solution
            return coefficients
        active.pop(int(np.argmin(solution)))
    raise MeasureError("no source fits the density")


def fit_sources(frequency, density, step=NOISE_STEP, corners=CORNERS):
    """Fit a held white source and held Lorentzians to a density, weighted by the density.

    Returns the white density, the Lorentzians' low-frequency densities and the model.
    """
    shapes = [held_shape(frequency, None, step)] + [held_shape(frequency, corner, step) for corner in corners]
    matrix = np.column_stack(shapes) / density[:, None]
    levels = nonnegative_fit(matrix, np.ones_like(density))
    model = np.column_stack(shapes) @ levels
    return levels[0], levels[1:], model


def source_params(white, flicker, seed, step=NOISE_STEP, corners=CORNERS, capacitance=FLICKER_C):
    """Return the deck parameters of the sources, each capacitor started from a seeded draw."""
    random = np.random.default_rng(seed)
    params = {"noise_seed": seed, "noise_step": step, "flicker_c": capacitance,
              "white_sigma": f"{held_sigma(white, step):.6e}"}
    for index, (level, corner) in enumerate(zip(flicker, corners)):
        sigma = held_sigma(level, step)
        params[f"flicker_sigma{index}"] = f"{sigma:.6e}"
        params[f"flicker_r{index}"] = f"{1 / (2 * math.pi * corner * capacitance):.6e}"
        start = stationary_sigma(sigma, corner, step) * random.standard_normal()
        params[f"flicker_start{index}"] = f"{start:.6e}"
    return params


def density_run(header, netlist, folder, params, drop, name):
    """Run .noise at one FD level and return its band top, frequencies and density."""
    control = DENSITY_CONTROL.format(span=DENSITY_SPAN, low=BAND_LOW, name=f"{name}.txt")
    level = dict(params, fd_drop=f"{drop:.6f}")
    output = bench.run(bench.compose(NOISE_DECK, header, netlist, level, control.splitlines()), folder, name)
    found = bench.figures(output, {"f_top"})
    require(found, ["f_top"], name)
    frequency, density = read_density(folder / f"{name}.txt")
    return found["f_top"], frequency, density


def convert(header, netlist, folder, params, seed, noise_on, name):
    """Run one conversion and return its figures."""
    output = bench.run(bench.compose(DECK, header, netlist, dict(params, noise_seed=seed, noise_on=noise_on)),
                       folder, name)
    found = bench.figures(output, set(CONVERTED))
    require(found, CONVERTED, name)
    return found


def main():
    try:
        folder, header, netlist = bench.environment()
        bench.write_spiceinit(folder)
        trim_code, _ = bench.choose_code(TRIM_DECK, header, netlist, folder)
        params = bench.corner_params()
        params["trim_code"] = trim_code

        # run the estimate, the locate pass and the reset level's density
        bench.log("running the .noise estimate, the locate pass and the reset level's density")
        with ThreadPoolExecutor(WORKERS) as pool:
            estimate_job = pool.submit(bench.run, bench.compose(NOISE_DECK, header, netlist, params),
                                       folder, "estimate")
            locate_job = pool.submit(bench.run, bench.compose(DECK, header, netlist,
                                                              dict(params, locate=1, noise_on=0)),
                                     folder, "locate")
            reset_job = pool.submit(density_run, header, netlist, folder, params, 0.0, "density_reset")
            located = bench.figures(locate_job.result(), set(LOCATED))
            require(located, LOCATED, "locate")
            step = located["fd_before"] - located["fd_after"]
            signal_job = pool.submit(density_run, header, netlist, folder, params, step, "density_signal")
            estimate = bench.figures(estimate_job.result(), {"noise_uv"})
            require(estimate, ["noise_uv"], "estimate")
            reset_top, frequency, reset_density = reset_job.result()
            signal_top, signal_frequency, signal_density = signal_job.result()

        # place the signal window
        lsb = located["lsb_v"]
        reset_code = trip_code(located["t_trip_reset"], RESET_EDGE * CLOCK_SECONDS)
        first = reset_code + round(step / lsb) - SIGNAL_TRIP_CODE
        first = max(0, min(first, 1024 - WINDOW_CODES))
        params["sig_first"] = first
        bench.log(f"reset trip at code {reset_code}, FD step {step * 1e3:.2f} mV, signal window from code {first}")

        # integrate the estimate for this step, one band at each FD level
        step_estimate = math.sqrt(band_power(frequency, reset_density, BAND_LOW, reset_top)
                                  + band_power(signal_frequency, signal_density, BAND_LOW, signal_top))

        # fit the sources to the mean of the two levels
        count = min(len(frequency), len(signal_frequency))
        if not np.allclose(frequency[:count], signal_frequency[:count], rtol=1e-6):
            raise MeasureError("the two density runs have different frequency points")
        frequency = frequency[:count]
        density = (reset_density[:count] + signal_density[:count]) / 2
        white, flicker, model = fit_sources(frequency, density)
        error_db = 10 * np.log10(model / density)
        top = min(reset_top, signal_top)
        band_error = band_power(frequency, model, BAND_LOW, top) / band_power(frequency, density, BAND_LOW, top) - 1
        flicker_1k = float(sum(level * held_shape(1e3, corner, NOISE_STEP)
                               for level, corner in zip(flicker, CORNERS)))
        bench.log(f"white {math.sqrt(white) * 1e9:.1f} nV/rtHz, flicker {math.sqrt(flicker_1k) * 1e9:.1f} "
                  f"nV/rtHz at 1 kHz, fit within {np.max(np.abs(error_db)):.2f} dB")
        for corner, level in zip(CORNERS, flicker):
            bench.log(f"Lorentzian at {corner:.0f} Hz: {math.sqrt(level) * 1e9:.1f} nV/rtHz below its corner")

        # convert, two runs at a time
        jobs = [(seed, 0, f"quiet_{seed}") for seed in QUIET_SEEDS]
        jobs += [(seed, 1, f"noisy_{seed}") for seed in SEEDS]
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = []
            for seed, noise_on, name in jobs:
                run_params = dict(params, **source_params(white, flicker, seed))
                futures.append(pool.submit(convert, header, netlist, folder, run_params, seed, noise_on, name))
            results = []
            try:
                for (seed, noise_on, name), future in zip(jobs, futures):
                    found = future.result()
                    analog, difference = conversion(found, first)
                    bench.log(f"{name}: CDS {analog:.3f} counts, code {difference}")
                    results.append((seed, noise_on, analog * found["lsb_v"], difference))
            except Exception:
                # drop the queued runs, because a failed conversion voids the set
                for future in futures:
                    future.cancel()
                raise
    except (bench.BenchError, TrimError, MeasureError, OSError) as failure:
        bench.log(f"failed: {failure}")
        return 1

    quiet = [result for result in results if result[1] == 0]
    noisy = [result for result in results if result[1] == 1]
    quiet_volts = [volts for _, _, volts, _ in quiet]
    quiet_codes = [code for _, _, _, code in quiet]
    noise_volts = spread(volts for _, _, volts, _ in noisy)
    noise_code = spread(code for _, _, _, code in noisy)
    if not noise_volts > 0:
        bench.log("failed: the noisy conversions have no spread, so the sources made no noise")
        return 1
    low, high = spread_interval(noise_volts, len(noisy))

    # quantise both codes, each adding LSB^2/12
    quantised = math.sqrt((step_estimate / lsb) ** 2 + 2 / 12)
    print(f"estimate_uv = {estimate['noise_uv']:.2f}")
    print(f"estimate_step_uv = {step_estimate * 1e6:.2f}")
    print(f"conversions = {len(noisy)}")
    print(f"transient_noise_uv = {noise_volts * 1e6:.2f}")
    print(f"transient_noise_low_uv = {low * 1e6:.2f}")
    print(f"transient_noise_high_uv = {high * 1e6:.2f}")
    print(f"transient_noise_lsb = {noise_volts / lsb:.4f}")
    print(f"transient_code_rms_lsb = {noise_code:.4f}")
    print(f"expected_code_rms_lsb = {quantised:.4f}")
    print(f"transient_over_estimate = {noise_volts * 1e6 / estimate['noise_uv']:.4f}")
    print(f"transient_over_step_estimate = {noise_volts / step_estimate:.4f}")
    print(f"quiet_spread_uv = {(max(quiet_volts) - min(quiet_volts)) * 1e6:.3f}")
    print(f"quiet_code_spread = {max(quiet_codes) - min(quiet_codes)}")
    print(f"quiet_code = {quiet_codes[0]}")
    print(f"noisy_code_mean = {np.mean([code for _, _, _, code in noisy]):.3f}")
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"signal_first_code = {first}")
    print(f"white_nv = {math.sqrt(white) * 1e9:.2f}")
    print(f"flicker_1k_nv = {math.sqrt(flicker_1k) * 1e9:.2f}")
    print(f"fit_error_db = {np.max(np.abs(error_db)):.3f}")
    print(f"fit_band_error_pct = {band_error * 100:.3f}")
    for seed, _, volts, difference in noisy:
        print(f"seed_{seed}_cds_uv = {volts * 1e6:.2f}")
        print(f"seed_{seed}_code = {difference}")
    print(f"trim_code = {trim_code}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
