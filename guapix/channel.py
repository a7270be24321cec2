"""Channel bench."""

import argparse
import shutil
import sys

from guapix import bench
from guapix.measure import (MeasureError, cds_error, gray_to_binary, read_bits,
                            window_code, word)
from guapix.scale import ScaleError, scale
from guapix.trim import TrimError

DECK = bench.ROOT / "bench/channel.sp"
TRIM_DECK = bench.ROOT / "bench/trim.sp"
COUNTER = bench.ROOT / "build/rtl/gray_counter.vvp"
LEVELS = [bench.ROOT / "spice/pixel_core.spice", bench.ROOT / "spice/pixel.spice"]
COLUMN_PIXELS = 399
CLOCK_SECONDS = 231.5e-9
RESET_EDGE = 50
WINDOW_CODES = 128
ELECTRON_C = 1.602176634e-19

# conversion gain from the FD step at rest to the step the comparator sees
GAIN = 1.0

# an under-range reset window starts below FD, so the bank must load its first
# count; the over-range signal window stays above FD, so it keeps its last
UNDER_TOP_MV = -20
OVER_FIRST_CODE = 100

NEEDED = ["t_trip_reset", "fd_trip_reset", "fd_before", "fd_after", "lsb_v", "vdd_run"]
MEASURED = NEEDED + ["fd_trip_signal", "pixel_power_nw", "bias_power_uw", "wen_kick_reset_mv",
                     "wen_kick_signal_mv", "bus_check_v", "fd_droop_lsb", "injected_c"]
READ = ["vdd_run", "bus_check_v"] + [f"rbl_{bit}" for bit in range(20)]


def require(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{run} run gave no {', '.join(missing)}")


def prepare():
    """Set up the run folder and return it with the header, netlist and trim code."""
    folder, header, netlist = bench.environment()
    bench.write_spiceinit(folder)
    text = netlist.read_text() + "".join(level.read_text() for level in LEVELS)
    (folder / "column_x399.spice").write_text(scale(text, COLUMN_PIXELS, f"_x{COLUMN_PIXELS}"))
    if not COUNTER.is_file():
        raise bench.BenchError(f"missing {COUNTER}; run make first")
    shutil.copy(COUNTER, folder / COUNTER.name)
    code, pad_na = bench.choose_code(TRIM_DECK, header, netlist, folder)
    return folder, header, netlist, code, pad_na


def stored_words(found):
    """Return the reset and signal codes read from the bank, failing on a dead bus."""
    if found["bus_check_v"] < found["vdd_run"] / 2:
        raise MeasureError("GRAY0 never rose in the reset window, so the counter did not run")
    bits = read_bits([found[f"rbl_{bit}"] for bit in range(20)], found["vdd_run"])
    return gray_to_binary(word(bits, 0)), gray_to_binary(word(bits, 10))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel bench behind the production trim.")
    parser.add_argument("--range-cases", action="store_true",
                        help="start the reset window below FD and place the signal window above it")
    args = parser.parse_args(argv)
    if args.range_cases:
        return range_cases()

    try:
        folder, header, netlist, code, pad_na = prepare()
        params = bench.corner_params()
        params["trim_code"] = code

        # locate the reset trip and the FD step
        bench.log("locating the trips")
        params["locate"] = 1
        located = bench.figures(bench.run(bench.compose(DECK, header, netlist, params), folder, "locate"))
        require(located, NEEDED, "locate")
        lsb = located["lsb_v"]
        reset_guess = int((located["t_trip_reset"] - RESET_EDGE * CLOCK_SECONDS) // CLOCK_SECONDS)
        step_rest = located["fd_before"] - located["fd_after"]
        expected = reset_guess + round(GAIN * step_rest / lsb)
        first = max(0, min(expected - WINDOW_CODES // 2, 1024 - WINDOW_CODES))
        bench.log(f"reset trip near code {reset_guess}, FD step {step_rest * 1e3:.2f} mV, "
                  f"signal window from code {first}")

        # convert
        params["locate"] = 0
        params["sig_first"] = first
        found = bench.figures(bench.run(bench.compose(DECK, header, netlist, params), folder, "measure"))
        require(found, MEASURED + READ, "measure")
        reset_code, signal_code = stored_words(found)
        step_rest = found["fd_before"] - found["fd_after"]
        step_trip = found["fd_trip_reset"] - found["fd_trip_signal"]
        bench.log(f"reset code {reset_code}, signal code {signal_code} (window from {first}), "
                  f"FD step {step_rest * 1e3:.3f} mV at rest, {step_trip * 1e3:.3f} mV at the trips")
        window_code(reset_code, 0, "reset")
        window_code(signal_code, first, "signal")
        error, difference = cds_error(reset_code, signal_code, step_rest, found["lsb_v"], GAIN)
        trip_error, _ = cds_error(reset_code, signal_code, step_trip, found["lsb_v"])
    except (bench.BenchError, TrimError, MeasureError, ScaleError, OSError) as failure:
        bench.log(f"failed: {failure}")
        return 1

    print(f"cds_error_lsb = {error:.3f}")
    print(f"cds_trip_error_lsb = {trip_error:.3f}")
    print(f"cds_code = {difference}")
    print(f"reset_code = {reset_code}")
    print(f"signal_code = {signal_code}")
    print(f"signal_first_code = {first}")
    print(f"step_rest_mv = {step_rest * 1e3:.3f}")
    print(f"step_trip_mv = {step_trip * 1e3:.3f}")
    print(f"gain_ratio = {step_trip / step_rest:.5f}")
    print(f"conversion_gain_uv_e = {step_rest * ELECTRON_C / found['injected_c'] * 1e6:.4f}")
    print(f"fd_droop_lsb = {found['fd_droop_lsb']:.3f}")
    print(f"wen_kick_margin_mv = {min(found['wen_kick_reset_mv'], found['wen_kick_signal_mv']):.1f}")
    print(f"pixel_power_nw = {found['pixel_power_nw']:.3f}")
    print(f"bias_power_uw = {found['bias_power_uw']:.4f}")
    print(f"trim_code = {code}")
    if pad_na is not None:
        print(f"imon_na = {pad_na:.3f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


def range_cases():
    """Run the under-range reset window and the over-range signal window."""
    try:
        folder, header, netlist, code, _ = prepare()
        params = bench.corner_params()
        params.update({"trim_code": code, "range_case": 1, "top_mv": UNDER_TOP_MV,
                       "sig_first": OVER_FIRST_CODE})
        bench.log(f"previous word in both banks, reset window top {UNDER_TOP_MV} mV from V_AZ, "
                  f"signal window from code {OVER_FIRST_CODE}")
        found = bench.figures(bench.run(bench.compose(DECK, header, netlist, params), folder, "measure"))
        require(found, READ, "measure")
        reset_code, signal_code = stored_words(found)
    except (bench.BenchError, TrimError, MeasureError, ScaleError, OSError) as failure:
        bench.log(f"failed: {failure}")
        return 1
    bench.log(f"reset word {reset_code}, signal word {signal_code}")
    print(f"under_range_code = {reset_code}")
    print(f"over_range_code = {signal_code - OVER_FIRST_CODE}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
