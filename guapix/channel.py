"""Channel bench."""

import argparse
import os
import re
import sys
from pathlib import Path

from guapix import bench, schedule
from guapix.measure import (MeasureError, cds_error, charge_scale, check_word, code_at,
                            gray_to_binary, kick_margin, level_error, read_bits, require,
                            settle, window_code, word)
from guapix.scale import ScaleError, logical_lines, scale
from guapix.schedule import ScheduleError
from guapix.trim import TrimError

DECK = bench.ROOT / "bench/channel.sp"
TRIM_DECK = bench.ROOT / "bench/trim.sp"
THRESHOLD_DECK = bench.ROOT / "bench/trip_threshold.sp"
# the threshold sweep's second run, after a first that stopped on its timestep
THRESHOLD_RETRY = ".option reltol=1e-5"
IMAGE = bench.ROOT / "build/rtl/channel_schedule.vvp"
LEVELS = [bench.ROOT / "spice/pixel.spice"]
TRIP_BUFFER = bench.ROOT / "build/cells/trip_buffer.spice"
LATCH_BITS = 20
INCLUDE = ".include schedule.inc"
COLUMN_PIXELS = 399
WINDOW_CODES = 128
ELECTRON_C = 1.602176634e-19
DEFAULT_STEP_MV = 150

# options after the deck's own, for agreement runs
OPTIONS = []

# the other 399 pixels as full pixels with their latch banks, for the power check
# Each bank at m = 399 is one more bank's worth of devices in every solve, so
# the sign-off rows keep the column-equivalent pixel.
REAL_COLUMN = []
EQUIVALENT_INCLUDE = ".include spice/column_equivalent.spice"
REAL_INCLUDE = ".include spice/column_real.spice"
EQUIVALENT_MODEL = re.compile(r"^(\+[^\n]*\s)column_equivalent[ \t]*$", re.MULTILINE)

# waveforms of the conversion run, for the datasheet's plot only
# Setting GUAPIX_WAVEFORMS saves these nodes as well and writes them with wrdata
# into the run folder. The extra saves leave the deck's timesteps and figures
# as they are.
WAVEFORM_SWITCH = "GUAPIX_WAVEFORMS"
WAVEFORM_FILE = "waveforms.txt"
WAVEFORM_NODES = ["v(ramp)", "v(fd)", "v(xpixel.out1)", "v(xpixel.out2)", "v(az)", "v(tg)",
                  "v(wen_rst)", "v(wen_sig)", "v(rsel)"]
TRAN = re.compile(r"^tran\s.*$", re.MULTILINE)

# rest samples and hold, in seconds from the schedule's edges
# The second rest sample comes before the hold, so FD's droop over the hold
# counts as error.
BEFORE_TRANSFER = 0.1e-6
AFTER_TRANSFER = 2e-6
BEFORE_SIGNAL = 0.5e-6
SETTLE_WINDOW = 1e-6
STOP_AFTER_SENSE = 0.2e-6

# FD may drift at most this much in the microsecond before each rest sample.
# A node still settling at this rate with a 1 us time constant is 20 uV
# (0.04 LSB) from its rest. FD's leakage alone gave 5.8 uV/us at ff_hot.
SETTLE_LIMIT_UV_US = 20.0

# an under-range reset window starts below FD, so the bank must load its first
# count; the over-range signal window stays above FD, so it keeps its last
UNDER_TOP_MV = -20
OVER_FIRST_CODE = 100
PRIOR_WORD = 682

LOCATED = ["t_trip_reset", "fd_trip_reset", "step_rest_uv", "vdd_run"]
READ = ["vdd_run", "t_close_reset", "t_close_signal"] + [f"rbl_{bit}" for bit in range(20)]
MEASURED = LOCATED + READ + ["drift_before_uv", "drift_after_uv", "t_trip_signal", "step_trip_uv",
                             "kick_reset_v", "kick_signal_v", "droop_uv", "injected_c",
                             "pixel_power_nw", "bias_power_uw"]


def prepare():
    """Set up the run folder and return it with the header, netlist and trim code."""
    folder, header, netlist = bench.environment()
    bench.write_spiceinit(folder)
    text = netlist.read_text() + TRIP_BUFFER.read_text() + "".join(level.read_text() for level in LEVELS)
    (folder / "column_x399.spice").write_text(scale(text, COLUMN_PIXELS, f"_x{COLUMN_PIXELS}"))
    code, pad_na = bench.choose_code(TRIM_DECK, header, netlist, folder)
    return folder, header, netlist, code, pad_na


def latch_nodes(text, prefix, bits=LATCH_BITS):
    """Return each bit's latch node X under the bank instance prefix, as the netlist names it.

    A drawn bank is one flat subcircuit with xbitN_x among its nets; the
    schematic keeps xbitN as an instance of a subcircuit with a net x.
    """
    bodies = {}
    body = None
    for line in logical_lines(text):
        words = [word for word in line.lower().split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            body = bodies.setdefault(words[1], [])
            body.append(words[2:])
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    if "latch_bank" not in bodies:
        raise bench.BenchError("the netlist has no latch_bank subcircuit")
    ports, *lines = bodies["latch_bank"]
    nets = set(ports).union(*(words[1:] for words in lines))
    models = {words[0]: words[-1] for words in lines if len(words) > 2}

    nodes = []
    for bit in range(bits):
        flat = f"xbit{bit}_x"
        model = models.get(f"xbit{bit}")
        if flat in nets:
            nodes.append(f"{prefix}.{flat}")
        elif model in bodies and "x" in set(bodies[model][0]).union(*(words[1:] for words in bodies[model][1:])):
            nodes.append(f"{prefix}.xbit{bit}.x")
        else:
            raise bench.BenchError(f"latch_bank names no latch node for bit {bit} ({flat} or xbit{bit}.x)")
    return nodes


def with_nodesets(text, nodes):
    """Return the deck with every latch node set low for the operating point."""
    marker = "\n.control\n"
    if marker not in text:
        raise bench.BenchError("deck has no control block")
    lines = [".nodeset " + " ".join(f"v({node})=0" for node in nodes[start:start + 10])
             for start in range(0, len(nodes), 10)]
    return text.replace(marker, "\n" + "\n".join(lines) + marker, 1)


def waveforms_wanted():
    return os.environ.get(WAVEFORM_SWITCH, "") not in ("", "0")


def with_waveforms(text):
    """Return the deck with the waveform nodes saved and written after its transient."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise bench.BenchError(f"expected one tran line in {DECK.name}, found {len(found)}")
    nodes = " ".join(WAVEFORM_NODES)
    lines = [f"save {nodes}", found[0], "set wr_singlescale", "set wr_vecnames",
             f"wrdata {WAVEFORM_FILE} {nodes}"]
    return TRAN.sub(lambda match: "\n".join(lines), text)


def with_real_column(text):
    """Return the deck with the column-equivalent pixel swapped for full pixels with their banks."""
    if text.count(EQUIVALENT_INCLUDE) != 1:
        raise bench.BenchError(f"expected one '{EQUIVALENT_INCLUDE}' line in the deck")
    text, count = EQUIVALENT_MODEL.subn(r"\1column_real", text)
    if count != 1:
        raise bench.BenchError(f"expected one column_equivalent instance in the deck, found {count}")
    return text.replace(EQUIVALENT_INCLUDE, REAL_INCLUDE)


def simulate(name, plan, stop, params, setup, hold_bus=False):
    """Write the schedule's sources for a run, run the channel deck and return its figures."""
    folder, header, netlist = setup
    (folder / f"{name}.inc").write_text(schedule.include(plan, stop, hold_bus))
    text = bench.compose(DECK, header, netlist, params)
    if INCLUDE not in text:
        raise bench.BenchError(f"{DECK.name} has no '{INCLUDE}' line")
    cells = Path(netlist).read_text()
    nodes = latch_nodes(cells, "xpixel.xbank")
    if REAL_COLUMN:
        text = with_real_column(text)
        nodes += latch_nodes(cells, "xequivalent.xpixels.xbank")
    text = with_nodesets(text, nodes)
    text = text.replace(INCLUDE, "\n".join([f".include {name}.inc"] + OPTIONS))
    if name == "measure" and waveforms_wanted():
        bench.log(f"writing {', '.join(WAVEFORM_NODES)} to {WAVEFORM_FILE}")
        text = with_waveforms(text)
    return bench.figures(bench.run(text, folder, name))


def sweep(text, folder):
    """Run the threshold sweep, once more at the tighter tolerance if it stopped on its timestep."""
    try:
        return bench.run(text, folder, "trip_threshold")
    except bench.BenchError:
        log = folder / "trip_threshold.log"
        if not (log.exists() and "timestep too small" in log.read_text().lower()):
            raise
    if text.count("\n.end\n") != 1:
        raise bench.BenchError("the threshold deck has no single .end line for the second run's option")
    bench.log(f"the sweep stopped with a timestep too small; running it again with '{THRESHOLD_RETRY}'")
    return bench.run(text.replace("\n.end\n", f"\n{THRESHOLD_RETRY}\n.end\n"), folder, "trip_threshold_tight")


def trip_threshold(params, setup):
    """Return the trip buffer's static threshold in volts from a slow sweep of OUT2."""
    folder, header, netlist = setup
    text = bench.compose(THRESHOLD_DECK, header, netlist, params)
    nodes = latch_nodes(Path(netlist).read_text(), "xbank")
    bench.log(f"latches start low at {nodes[0]} to {nodes[-1]}")
    text = with_nodesets(text, nodes)
    found = bench.figures(sweep(text, folder))
    require(found, ["trip_threshold_v", "vdd_run"], "trip threshold")
    threshold = found["trip_threshold_v"]
    if not 0 < threshold < found["vdd_run"]:
        raise MeasureError(f"trip threshold {threshold!r} V outside the supply")
    return threshold


def stored_words(found):
    """Return the reset and signal codes read from the bank."""
    bits = read_bits([found[f"rbl_{bit}"] for bit in range(20)], found["vdd_run"])
    return gray_to_binary(word(bits, 0)), gray_to_binary(word(bits, 10))


def checked_words(found, bus):
    """Return both stored words, each checked against the bus code at its bank's closing."""
    reset_code, signal_code = stored_words(found)
    reset_close = check_word(reset_code, bus, found["t_close_reset"], "reset")
    signal_close = check_word(signal_code, bus, found["t_close_signal"], "signal")
    bench.log(f"reset word {reset_code} (closed on {reset_close}), "
              f"signal word {signal_code} (closed on {signal_close})")
    return reset_code, signal_code


def window_times(plan):
    """Return each bank's window, from its WEN rise to one period after its fall, and the sense instant."""
    times = {}
    for name, line in (("reset", "wen_rst"), ("signal", "wen_sig")):
        start = plan.rise(line, -1)
        times[f"t_{name}_start"] = start
        times[f"t_{name}_end"] = plan.fall(line, -1) + plan.period
        times[f"t_{name}_kick_end"] = plan.next_bus_edge(start)
    times["t_sense"] = plan.sense()
    times["t_stop"] = times["t_sense"] + STOP_AFTER_SENSE
    return times


def transfer_times(plan):
    """Return the transfer pulse's start and width from TG's edges."""
    start = plan.rise("tg", 0)
    end = next((time for time in plan.edges("tg", 0) if time > start), None)
    if end is None:
        raise ScheduleError("TG never falls after the transfer")
    return start, end - start


def scaled(params, values):
    merged = dict(params)
    merged.update({name: repr(value) for name, value in values.items()})
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the channel bench behind the production trim.")
    parser.add_argument("--range-cases", action="store_true",
                        help="start the reset window below FD and place the signal window above it")
    parser.add_argument("--reltol", type=float,
                        help="tighten the transient's relative tolerance, for an agreement run")
    parser.add_argument("--range-with", metavar="CORNER:STEP_MV",
                        help="convert the range frame too in the run at this corner and level, trimmed")
    parser.add_argument("--real-column", action="store_true",
                        help="take the other 399 pixels as full pixels with their latch banks")
    args = parser.parse_args(argv)
    if args.real_column:
        bench.log("the other 399 pixels are full pixels with their latch banks")
        REAL_COLUMN.append(True)
    if args.reltol is not None:
        if not 0 < args.reltol < 1e-4:
            parser.error("--reltol must lie below the 1e-4 of the sign-off runs")
        OPTIONS.append(f".option reltol={args.reltol:g}")
    if args.range_cases or range_case_asked(bench.corner_params()):
        return range_cases()
    with_range = range_frame_here(args.range_with, bench.corner_params())

    try:
        folder, header, netlist, code, pad_na = prepare()
        setup = (folder, header, netlist)
        params = bench.corner_params()
        params["trim_code"] = code
        target = float(params.get("step_mv", DEFAULT_STEP_MV)) * 1e-3

        # take the trip buffer's static threshold
        bench.log("sweeping OUT2 into the bank for the trip threshold")
        threshold = trip_threshold(params, setup)
        bench.log(f"trip threshold {threshold * 1e3:.1f} mV")

        # locate the reset trip and the FD step with the nominal charge
        bench.log("locating the reset trip and the FD step with the count bus held")
        plan = schedule.run(IMAGE, folder, "locate_schedule", 0)
        transfer, width = transfer_times(plan)
        after = transfer + width + AFTER_TRANSFER
        times = {"t_transfer": transfer, "transfer_width": width, "t_before": transfer - BEFORE_TRANSFER,
                 "t_after": after, "t_hold_end": after, "t_stop": after + 0.05e-6,
                 "t_reset_start": plan.rise("wen_rst", -1),
                 "t_reset_end": plan.fall("wen_rst", -1) + plan.period}
        located = simulate("locate", plan, times["t_stop"], scaled(dict(params, locate=1), times), setup,
                           hold_bus=True)
        require(located, LOCATED, "locate")
        lsb = plan.lsb
        reset_guess = code_at(plan.bus(), located["t_trip_reset"])
        step_located = located["step_rest_uv"] * 1e-6
        factor = charge_scale(step_located, target)
        expected = reset_guess + round(target / lsb)
        first = max(0, min(expected - WINDOW_CODES // 2, 1024 - WINDOW_CODES))
        bench.log(f"reset trip near code {reset_guess}, FD step {step_located * 1e3:.3f} mV, "
                  f"charge scaled by {factor:.5f}, signal window from code {first}")

        # convert on the schedule for that window
        plan = schedule.run(IMAGE, folder, "schedule", first)
        if abs(transfer_times(plan)[0] - transfer) > 1e-12:
            raise ScheduleError("the conversion's transfer moved from the locate run's")
        times.update(window_times(plan))
        times["t_hold_end"] = plan.rise("ramp_run", -1) - BEFORE_SIGNAL
        times["charge_scale"] = factor
        bench.log(f"converting to {times['t_stop'] * 1e6:.2f} us")
        found = simulate("measure", plan, times["t_stop"], scaled(params, times), setup)
        require(found, MEASURED, "measure")

        # check the words against the codes at which the banks closed
        reset_code, signal_code = checked_words(found, plan.bus())
        bench.log(f"signal window from {first}")
        window_code(reset_code, 0, "reset")
        window_code(signal_code, first, "signal")

        # check the step at rest and FD's settling before each sample
        step_rest = found["step_rest_uv"] * 1e-6
        step_trip = found["step_trip_uv"] * 1e-6
        miss = level_error(step_rest, target)
        drift = settle([found["drift_before_uv"] * 1e-6, found["drift_after_uv"] * 1e-6],
                       SETTLE_WINDOW)
        bench.log(f"FD step {step_rest * 1e3:.3f} mV at rest ({miss * 100:+.2f} % from the level), "
                  f"{step_trip * 1e3:.3f} mV at the trips, drift {drift:.2f} uV/us")
        if drift > SETTLE_LIMIT_UV_US:
            raise MeasureError(f"FD drifts {drift:.2f} uV/us before a rest sample, "
                               f"above {SETTLE_LIMIT_UV_US:g}")

        error, difference = cds_error(reset_code, signal_code, step_rest, lsb)
        trip_error, _ = cds_error(reset_code, signal_code, step_trip, lsb)
        kicks = (found["kick_reset_v"], found["kick_signal_v"])
        margin = kick_margin(threshold, kicks)
        droop = abs(found["droop_uv"]) * 1e-6 / lsb

        # convert the range frame in the same run
        if with_range:
            range_words = range_frame(setup, params)
    except (bench.BenchError, TrimError, MeasureError, ScaleError, ScheduleError, OSError) as failure:
        bench.log(f"failed: {failure}")
        return 1

    print(f"cds_error_lsb = {error:.3f}")
    print(f"cds_trip_error_lsb = {trip_error:.3f}")
    print(f"cds_code = {difference}")
    print(f"reset_code = {reset_code}")
    print(f"signal_code = {signal_code}")
    print(f"signal_first_code = {first}")
    print(f"step_target_mv = {target * 1e3:.3f}")
    print(f"lsb_uv = {lsb * 1e6:.3f}")
    print(f"step_rest_mv = {step_rest * 1e3:.3f}")
    print(f"step_trip_mv = {step_trip * 1e3:.3f}")
    print(f"gain_ratio = {step_trip / step_rest:.5f}")
    print(f"conversion_gain_uv_e = {step_rest * ELECTRON_C / found['injected_c'] * 1e6:.4f}")
    print(f"fd_settle_uv_us = {drift:.3f}")
    print(f"fd_droop_lsb = {droop:.3f}")
    print(f"trip_threshold_mv = {threshold * 1e3:.1f}")
    print(f"wen_kick_reset_mv = {kicks[0] * 1e3:.1f}")
    print(f"wen_kick_signal_mv = {kicks[1] * 1e3:.1f}")
    print(f"wen_kick_margin_mv = {margin * 1e3:.1f}")
    print(f"pixel_power_nw = {found['pixel_power_nw']:.3f}")
    print(f"power_window_us = {times['t_stop'] * 1e6:.3f}")
    print(f"bias_power_uw = {found['bias_power_uw']:.4f}")
    print(f"trim_code = {code}")
    if pad_na is not None:
        print(f"imon_na = {pad_na:.3f}")
    if with_range:
        print(f"under_range_code = {range_words[0]}")
        print(f"over_range_code = {range_words[1] - OVER_FIRST_CODE}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


def range_case_asked(params):
    """Return whether the row's range_case parameter asks for the range cases."""
    value = params.get("range_case", "0")
    try:
        return float(value) != 0
    except ValueError:
        raise SystemExit(f"range_case must be a number, got {value!r}") from None


def range_frame_here(asked, params):
    """Return whether this run also converts the range frame, from --range-with CORNER:STEP_MV."""
    if not asked:
        return False
    corner, separator, level = asked.partition(":")
    try:
        level_mv = float(level)
    except ValueError:
        raise SystemExit(f"--range-with must be CORNER:STEP_MV, got {asked!r}") from None
    if not separator or not corner:
        raise SystemExit(f"--range-with must be CORNER:STEP_MV, got {asked!r}")
    if os.environ.get("SIGNOFF_CORNER") != corner or "trim_code" in params:
        return False
    return float(params.get("step_mv", DEFAULT_STEP_MV)) == level_mv


def range_frame(setup, params):
    """Convert the under-range reset window and the over-range signal window, and return both words."""
    folder = setup[0]
    params = dict(params, range_case=1, top_mv=UNDER_TOP_MV)
    params.pop("step_mv", None)
    plan = schedule.run(IMAGE, folder, "range_schedule", OVER_FIRST_CODE, prior_word=PRIOR_WORD)
    transfer, width = transfer_times(plan)
    times = window_times(plan)
    times.update({"t_transfer": transfer, "transfer_width": width,
                  "t_before": transfer - BEFORE_TRANSFER,
                  "t_after": transfer + width + AFTER_TRANSFER,
                  "t_hold_end": plan.rise("ramp_run", -1) - BEFORE_SIGNAL})
    bench.log(f"range frame: previous word {PRIOR_WORD} in both banks, reset window top {UNDER_TOP_MV} mV "
              f"from V_AZ, signal window from code {OVER_FIRST_CODE}")
    found = simulate("range", plan, times["t_stop"], scaled(params, times), setup)
    require(found, READ, "range")
    return checked_words(found, plan.bus())


def range_cases():
    """Run the under-range reset window and the over-range signal window alone."""
    try:
        folder, header, netlist, code, _ = prepare()
        params = dict(bench.corner_params(), trim_code=code)
        reset_code, signal_code = range_frame((folder, header, netlist), params)
    except (bench.BenchError, TrimError, MeasureError, ScaleError, ScheduleError, OSError) as failure:
        bench.log(f"failed: {failure}")
        return 1
    print(f"under_range_code = {reset_code}")
    print(f"over_range_code = {signal_code - OVER_FIRST_CODE}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
