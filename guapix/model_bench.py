"""Model bench."""

import math
import os
import re
import sys

from guapix import bench, model, schedule
from guapix.channel import AFTER_TRANSFER, BEFORE_SIGNAL, IMAGE, transfer_times
from guapix.measure import MeasureError, require
from guapix.trim import TrimError

NOISE_DECK = bench.ROOT / "bench/noise.sp"
CORE_DECK = bench.ROOT / "bench/model_core.sp"
DEVICE_DECK = bench.ROOT / "bench/model_device.sp"
BANK_DECK = bench.ROOT / "bench/bank_supply.sp"
RUN_LEVELS = bench.ROOT / "spice/pixel.spice"

# FD levels of the noise bench, the swing, and the step the single figures are given at
LEVELS = {"reset": 0.0, "low": 0.3}
SWING_V = 0.3
STEP_V = 0.27

# RAMP's top above V_AZ, and the noise bench's ramp start above FD
TOP_V = 0.032
RAMP_START_V = 0.04

# window placement, as the channel bench places the signal window
WINDOW_MIDDLE = 64
REFERENCE_FIRST = 300

NOISE_FIGURES = ["noise_uv", "noise_reset_uv", "noise_low_uv", "t_d_reset_us", "t_d_low_us"]
CORE_FIGURES = ["fd_v", "rest_out1_v", "rest_out2_v", "fd_leak_a", "core_a_trip", "c_fd_rest_f",
                "out1_follow", "c_fd_held_f", "trip_v", "vdd_run", "trip_out1_v", "trip_out2_v",
                "trip_mir_v", "trip_tail_v", "ids1_a", "gm1_s", "ids2_a", "ids3_a", "gm3_s",
                "idsp_a", "gmp_s", "idsn_a", "g_out1_s", "c_out1_f", "c_couple_f", "g_out2_s",
                "c_out2_f", "c_mir_f", "c_fd_trip_f"]
DEVICE_FIGURES = ["device_ids_n_a", "device_gm_n_s", "device_ids_p_a", "device_gm_p_s",
                  "id_noise_n_500", "id_noise_n_5k", "id_noise_n_5meg",
                  "id_noise_p_500", "id_noise_p_5k", "id_noise_p_5meg"]
BANK_FIGURES = ["edge_open_fc", "edge_closed_fc", "leak_open_na"]

CAP = re.compile(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.IGNORECASE)
WIRE = re.compile(r"^\s*C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")
PARASITIC = re.compile(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+cparasitic\s+c=([0-9.eE+-]+)([fp]?)", re.IGNORECASE)


def subcircuit(text, name):
    """Return the lines of one subcircuit of a netlist."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1].lower() == name
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not lines:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return lines


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def size(text, key):
    """Return an instance's width or length in metres, with its SPICE scale letter."""
    match = re.search(rf"\b{key}\s*=\s*([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise MeasureError(f"no readable {key}= in '{text.strip()}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def load_parts(netlist_text, runs_text):
    """Return C_BL's drawn width and length and OUT2's wiring in farads.

    The wiring is the extracted core's on OUT2 and the estimated run to the
    latch bank in the pixel level.
    """
    lines = subcircuit(netlist_text, "pixel_core")
    load = [CAP.match(line) for line in lines]
    load = [match for match in load if match and {"out2", "vss"} == {match.group(1).lower(), match.group(2).lower()}]
    if len(load) != 1:
        raise MeasureError(f"found {len(load)} cap_cmim from OUT2 to VSS in pixel_core, not one")
    width, length = size(load[0].group(3), "w"), size(load[0].group(3), "l")

    # wiring from OUT2 to fixed nodes; OUT1's coupling is measured apart
    wire = 0.0
    for line in lines:
        match = WIRE.match(line)
        if match and "out2" in (match.group(1).lower(), match.group(2).lower()):
            if "out1" not in (match.group(1).lower(), match.group(2).lower()):
                wire += float(match.group(3))
    for line in subcircuit(runs_text, "core_bank_runs"):
        match = PARASITIC.match(line)
        if match and "out2" in (match.group(1).lower(), match.group(2).lower()):
            wire += float(match.group(3)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[match.group(4).lower()]
    return width, length, wire


def device(lines, model_name, gate, other=None):
    """Return the drawn width and length of the one device with this gate (and other terminal)."""
    found = []
    for line in lines:
        words = line.split()
        names = [word.lower() for word in words]
        if model_name not in names:
            continue
        nodes = names[1:names.index(model_name)]
        if len(nodes) != 4 or nodes[1] != gate:
            continue
        if other is not None and other not in (nodes[0], nodes[2]):
            continue
        found.append(" ".join(words))
    if len(found) != 1:
        raise MeasureError(f"found {len(found)} {model_name} with gate {gate}, not one")
    for key in ("m", "ng"):
        match = re.search(rf"\b{key}\s*=\s*([0-9.]+)", found[0])
        if match and float(match.group(1)) != 1:
            raise MeasureError(f"the {model_name} with gate {gate} has {key}={match.group(1)}")
    return size(found[0], "w"), size(found[0], "l")


def device_sizes(netlist_text):
    """Return the drawn sizes of the pair, the mirror's diode, the second stage's PMOS and its sink.

    They are read from the extracted core, whose nets inside the comparator
    are named xcomparator_NET.
    """
    core = subcircuit(netlist_text, "pixel_core")
    sizes = {
        "pair": device(core, "sg13_lv_nmos", "fd"),
        "mirror": device(core, "sg13_lv_pmos", "xcomparator_mir", "xcomparator_mir"),
        "second": device(core, "sg13_lv_pmos", "out1"),
        "sink": device(core, "sg13_lv_nmos", "vbn_ss"),
    }
    params = {}
    for name, (width, length) in sizes.items():
        params[f"{name}_w"] = f"{width:.6g}"
        params[f"{name}_l"] = f"{length:.6g}"
    return params


def device_noise(found, kind, temperature_c):
    """Return gamma, the gate-referred flicker density at 1 Hz and its exponent of one device."""
    kt = model.BOLTZMANN * (temperature_c + model.KELVIN)
    white = found[f"id_noise_{kind}_5meg"] ** 2
    low = found[f"id_noise_{kind}_500"] ** 2 - white
    middle = found[f"id_noise_{kind}_5k"] ** 2 - white
    if not low > middle > 0:
        raise MeasureError(f"the {kind} device's flicker noise does not fall from 500 Hz to 5 kHz")
    exponent = math.log10(low / middle)
    gm = found[f"device_gm_{kind}_s"]
    return white / (4 * kt * gm), low * 500 ** exponent / gm ** 2, exponent


def level_inputs(core, device, level, temperature_c, ramp, c_bl, hold):
    """Return the model's inputs at one FD level."""
    def read(name):
        return core[f"{name}_{level}"]

    ut = model.BOLTZMANN * (temperature_c + model.KELVIN) / model.CHARGE
    gamma_n, flicker_n, exponent_n = device_noise(device, "n", temperature_c)
    gamma_p, flicker_p, exponent_p = device_noise(device, "p", temperature_c)
    couple = read("c_couple_f")
    values = {
        "temperature_c": temperature_c,
        "vdd_v": read("vdd_run"),
        "ramp_v_s": ramp,
        "tail_a": read("ids1_a") + read("ids2_a"),
        "kappa_n": read("gm1_s") * ut / read("ids1_a"),
        "kappa_p": read("gm3_s") * ut / read("ids3_a"),
        "gamma_n": gamma_n,
        "gamma_p": gamma_p,
        "flicker_n_v2": flicker_n,
        "flicker_p_v2": flicker_p,
        "flicker_n_exponent": exponent_n,
        "flicker_p_exponent": exponent_p,
        "mirror_c_f": read("c_mir_f"),
        "out1_g_s": read("g_out1_s"),
        "out1_c_f": read("c_out1_f") - couple,
        "couple_c_f": couple,
        "second_a": read("idsp_a"),
        "kappa_second": read("gmp_s") * ut / read("idsp_a"),
        "sink_a": read("idsn_a"),
        "out2_g_s": read("g_out2_s"),
        "c_bl_f": c_bl,
        "c_other_f": read("c_out2_f") - couple - c_bl,
        "out1_rest_v": read("rest_out1_v"),
        "out1_trip_v": read("trip_out1_v"),
        "out2_rest_v": read("rest_out2_v"),
        "ramp_start_v": RAMP_START_V - (read("trip_v") - read("fd_v")),
        "fd_c_f": read("c_fd_held_f"),
        "fd_leak_a": read("fd_leak_a"),
        "hold_s": hold,
    }
    return values


def trip_code(reset_offset_v, t_d, ramp, period):
    """Return the reset trip as a continuous code from the window's top."""
    return ((TOP_V - reset_offset_v) / ramp + t_d) / period


def simulate():
    """Run every simulation the model needs and return their figures."""
    folder, header, netlist = bench.environment()
    bench.write_spiceinit(folder)
    runs = {"folder": folder, "temperature": float(os.environ.get("SIGNOFF_TEMP", "27"))}
    runs["code"], runs["pad_na"] = bench.choose_code(NOISE_DECK, header, netlist, folder)
    params = bench.corner_params()
    params["trim_code"] = runs["code"]

    # read C_BL's size and OUT2's wiring from the netlist
    width, length, runs["wire"] = load_parts(netlist.read_text(), RUN_LEVELS.read_text())
    bench.log(f"C_BL drawn {width * 1e6:.3g} x {length * 1e6:.3g} um, OUT2 wiring "
              f"{runs['wire'] * 1e15:.2f} fF (netlist)")
    sizes = device_sizes(netlist.read_text())
    bench.log("device sizes " + ", ".join(f"{name} {float(value) * 1e6:.3g} um" for name, value in sizes.items())
              + " (netlist)")

    # run the noise bench itself for the transistor estimate
    bench.log("running the noise bench's .noise estimate (extracted core)")
    text = bench.compose(NOISE_DECK, header, netlist, params)
    runs["noise"] = bench.figures(bench.run(text, folder, "noise"))
    require(runs["noise"], NOISE_FIGURES, "noise")

    # read the operating points and the small-signal drives
    bench.log("reading operating points and small-signal drives (extracted core)")
    core_params = dict(params, c_bl_w=f"{width:.6g}", c_bl_l=f"{length:.6g}", **sizes)
    text = bench.compose(CORE_DECK, header, netlist, core_params)
    runs["core"] = bench.figures(bench.run(text, folder, "model_core"))
    require(runs["core"], [f"{name}_{level}" for name in CORE_FIGURES for level in LEVELS] + ["c_bl_f"],
            "model_core")

    # read each device's own noise at its trip bias
    runs["devices"] = {}
    for level in LEVELS:
        core = runs["core"]
        bias = {"vgn": core[f"fd_v_{level}"], "vdn": core[f"trip_out1_v_{level}"],
                "vsn": core[f"trip_tail_v_{level}"], "vgp": core[f"trip_mir_v_{level}"],
                "vsup": core[f"vdd_run_{level}"]}
        device_params = {name: f"{value:.9g}" for name, value in bias.items()}
        device_params.update({name: value for name, value in sizes.items() if name.startswith(("pair", "mirror"))})
        text = bench.compose(DEVICE_DECK, header, netlist, device_params)
        runs["devices"][level] = bench.figures(bench.run(text, folder, f"model_device_{level}"))
        require(runs["devices"][level], DEVICE_FIGURES, f"model_device {level}")

    # read the bank's charge per count edge
    bench.log("characterising the bank's supply per count edge")
    text = bench.compose(BANK_DECK, header, netlist, {})
    runs["bank"] = bench.figures(bench.run(text, folder, "bank_supply"))
    require(runs["bank"], BANK_FIGURES, "bank_supply")
    return runs


def timing(folder):
    """Return the hold and the conversion's length for the reference window, and the period."""
    plan = schedule.run(IMAGE, folder, "model_schedule", REFERENCE_FIRST)
    transfer, width = transfer_times(plan)
    hold = plan.rise("ramp_run", -1) - BEFORE_SIGNAL - (transfer + width + AFTER_TRANSFER)
    length = plan.fall("busy", -1) - plan.rise("busy", 0)
    return hold, length, plan.period


def gain_inputs(core):
    """Return FD's capacitances and OUT1's shift for the channel gain."""
    rest = (core["c_fd_held_f_reset"] + core["c_fd_held_f_low"]) / 2
    trip = (core["c_fd_trip_f_reset"] + core["c_fd_trip_f_low"]) / 2
    follow = core["out1_follow_reset"]
    if abs(follow) < 1e-3:
        raise MeasureError("OUT1 does not follow FD at the reset level's rest, so its coupling is unknown")
    out1 = (core["c_fd_held_f_reset"] - core["c_fd_rest_f_reset"]) / follow
    shift = (core["rest_out1_v_low"] - core["rest_out1_v_reset"]) / (core["fd_v_low"] - core["fd_v_reset"])
    return {"fd_rest_c_f": rest, "fd_trip_c_f": trip, "fd_out1_c_f": out1, "out1_shift": shift}


def report_figures(runs):
    """Return the printed figures: the model against the transistor estimate, and every input."""
    temperature, noise, core = runs["temperature"], runs["noise"], runs["core"]
    ramp = schedule.SLOPE_V_S
    hold_ref, length_ref, period = timing(runs["folder"])
    lsb = ramp * period
    measured_t_d = {level: noise[f"t_d_{level}_us"] * 1e-6 for level in LEVELS}

    # place the 270 mV window as the sequencer does and take its hold
    offset = core["trip_v_reset"] - core["fd_v_reset"]
    reset_code = math.floor(trip_code(offset, measured_t_d["reset"], ramp, period))
    first = reset_code + round(STEP_V / lsb) - WINDOW_MIDDLE
    hold = hold_ref + (first - REFERENCE_FIRST) * period

    inputs, values = {}, {}
    for level in LEVELS:
        values[level] = level_inputs(core, runs["devices"][level], level, temperature, ramp, core["c_bl_f"], hold)
        inputs[level] = model.build(values[level])

    # compare the noise level by level, the bench reporting the larger
    figures = {}
    for level in LEVELS:
        figures[f"noise_model_{level}_uv"] = model.noise_after_cds(inputs[level], measured_t_d[level]) * 1e6
        figures[f"noise_transistor_{level}_uv"] = noise[f"noise_{level}_uv"]
    misses = [abs(figures[f"noise_model_{level}_uv"] / figures[f"noise_transistor_{level}_uv"] - 1) * 100
              for level in LEVELS]
    figures["agreement_pct"] = max(misses)
    figures["noise_model_uv"] = max(figures[f"noise_model_{level}_uv"] for level in LEVELS)
    figures["noise_transistor_uv"] = noise["noise_uv"]
    theory = model.build(dict(values["reset"], gamma_n=1 / (2 * values["reset"]["kappa_n"]),
                              gamma_p=1 / (2 * values["reset"]["kappa_p"])))
    figures["noise_subthreshold_gamma_uv"] = model.noise_after_cds(theory, measured_t_d["reset"]) * 1e6

    # t_d, the model's own beside the measured
    for level in LEVELS:
        figures[f"t_d_model_{level}_us"] = model.t_d(inputs[level]) * 1e6
        figures[f"t_d_{level}_us"] = measured_t_d[level] * 1e6
    figures["t_d_single_stage_us"] = model.single_stage_t_d(inputs["reset"]) * 1e6
    figures["noise_model_own_t_d_uv"] = max(
        model.noise_after_cds(inputs[level], model.t_d(inputs[level])) for level in LEVELS) * 1e6

    # CDS error of t_d's change over the swing, droop, gain, conversion gain
    change = model.cds_error_v(inputs["reset"], measured_t_d["reset"], measured_t_d["low"])
    figures["cds_t_d_error_lsb"] = change / lsb
    figures["cds_t_d_error_270_lsb"] = change * STEP_V / SWING_V / lsb
    leak = values["reset"]["fd_leak_a"] + (values["low"]["fd_leak_a"] - values["reset"]["fd_leak_a"]) * STEP_V / SWING_V
    fall = leak * hold / inputs["low"].fd_c_f
    figures["droop_270_lsb"] = abs(fall) / lsb
    figures["droop_270_uv"] = fall * 1e6
    figures["hold_270_us"] = hold * 1e6
    parts = gain_inputs(core)
    gain = model.channel_gain(parts["fd_rest_c_f"], parts["fd_trip_c_f"], parts["fd_out1_c_f"], parts["out1_shift"])
    figures["channel_gain"] = gain
    figures["conversion_gain_uv_e"] = model.conversion_gain_uv(parts["fd_rest_c_f"])

    # frame power at 270 mV with every count of both ramps
    bank = runs["bank"]
    fixed = round(length_ref / period) - REFERENCE_FIRST
    counting = model.Counting(edge_open_c=bank["edge_open_fc"] * 1e-15, edge_closed_c=bank["edge_closed_fc"] * 1e-15,
                              bank_idle_a=bank["leak_open_na"] * 1e-9, period_s=period, fixed_cycles=fixed)
    continuous = trip_code(offset, measured_t_d["reset"], ramp, period) + (
        gain * STEP_V + change * STEP_V / SWING_V + fall) / lsb
    signal_code = math.floor(continuous) - first
    power = model.frame_power(inputs["low"], counting, reset_code, first, signal_code)
    figures["frame_power_nw"] = power * 1e9
    figures["skipped_power_nw"] = inputs["low"].vdd_v * first * counting.edge_open_c / (
        (fixed + first) * period) * 1e9
    figures["reset_code"] = reset_code
    figures["signal_first_270"] = first
    figures["signal_code_270"] = signal_code

    # inputs, each under its level
    for level in LEVELS:
        for name, value in values[level].items():
            figures[f"in_{level}_{name}"] = value
    for name, value in parts.items():
        figures[f"in_{name}"] = value
    figures["out2_wiring_netlist_ff"] = runs["wire"] * 1e15
    figures["in_trip_offset_v"] = offset
    figures["in_low_trip_offset_v"] = core["trip_v_low"] - core["fd_v_low"]
    figures["in_edge_open_c"] = counting.edge_open_c
    figures["in_edge_closed_c"] = counting.edge_closed_c
    figures["in_bank_idle_a"] = counting.bank_idle_a
    figures["in_period_s"] = period
    figures["in_fixed_cycles"] = fixed
    figures["in_hold_ref_s"] = hold_ref
    figures["in_reference_first"] = REFERENCE_FIRST

    bench.log(f"noise {figures['noise_model_uv']:.1f} uV (model) against {figures['noise_transistor_uv']:.1f} uV "
              f"(noise bench .noise, extracted core), {figures['agreement_pct']:.1f} % apart")
    bench.log(f"t_d {figures['t_d_model_reset_us']:.3f} us (model) against {figures['t_d_reset_us']:.3f} us "
              f"(noise bench, extracted core)")
    bench.log(f"channel gain {gain:.5f}, conversion gain {figures['conversion_gain_uv_e']:.3f} uV/e-, droop "
              f"{figures['droop_270_lsb']:.3f} LSB, frame power {figures['frame_power_nw']:.1f} nW (model, "
              f"from extracted-core and bank inputs)")
    return figures


def main():
    try:
        runs = simulate()
        results = report_figures(runs)
    except (bench.BenchError, TrimError, MeasureError, model.ModelError, schedule.ScheduleError) as failure:
        bench.log(f"failed: {failure}")
        return 1
    print(f"trim_code = {runs['code']}")
    if runs["pad_na"] is not None:
        print(f"imon_na = {runs['pad_na']:.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
