"""Datasheet plots."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from guapix import bench, channel  # noqa: E402
from guapix.trim import TrimError, parse_reading  # noqa: E402

ROOT = bench.ROOT
DOC = ROOT / "doc"
RUNS = ROOT / "build/signoff"
LINEARITY = DOC / "linearity"
SIGN_OFF_VALUES = RUNS / "guapix/spec/values.csv"
TRIM_DECK = ROOT / "bench/trim.sp"

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
LEVELS_MV = [30, 150, 270]
NOISE_TEMPS = [0, 27, 50, 70]
TAIL_TEMPS = [0, 10, 20, 27, 40, 50, 60, 70]
TRIM_CODES = list(range(32))
SIZE_IN = (6.4, 4.2)
DPI = 100

# the model's records, as the linearity target writes them
CDS_RECORD = "cds_linearity.csv"
CDS_STEP = "step_mv"
CDS_ERROR = "{corner}_error_lsb"
NOISE_RECORD = "noise_sweeps.csv"
NOISE_PARAMETER = "temperature_c"
NOISE_TEMP = "value"
NOISE_VALUE = "noise_uv"

# the benches each plot needs, as signoff sim arguments
SWEEPS = {
    "plots-channel": (["bench/conversion.toml", "conversion", "--corner", "tt", "--samples", "0",
                       "--at", "step_mv=150"], {channel.WAVEFORM_SWITCH: "1"}),
    "plots-noise": (["signoff/guapix.toml", "noise", "--corner", "tt", "-j", "1",
                     "--at", "temp=" + ",".join(map(str, NOISE_TEMPS))], {}),
    "plots-tail-temp": (["signoff/guapix.toml", "tail", "--corner", "tt", "-j", "1",
                         "--at", "temp=" + ",".join(map(str, TAIL_TEMPS))], {}),
    "plots-tail-code": (["signoff/guapix.toml", "tail", "--corner", "tt", "-j", "1", "--at", "temp=27",
                         "--at", "trim_code=" + ",".join(map(str, TRIM_CODES))], {}),
}


class PlotError(Exception):
    """Data that cannot make a plot."""


def log(message):
    print(f"[plots] {message}", file=sys.stderr, flush=True)


def sweep(name):
    """Run one sweep of signoff sim into build/signoff/NAME."""
    arguments, extra = SWEEPS[name]
    command = ["signoff", "sim"] + arguments + ["--out", str(RUNS / name)]
    log(f"running {' '.join(command)}")
    try:
        done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **extra), capture_output=True,
                              text=True)
    except OSError as failure:
        raise PlotError(f"cannot run signoff: {failure}") from None
    (RUNS / f"{name}.log").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 when a point of the sweep misses its row's limit,
    # so each run folder is checked for its figures instead
    log(f"{name} finished with exit {done.returncode}, log in build/signoff/{name}.log")


def run_figures(folder, names):
    """Return the named figures that a run printed in its command.log."""
    path = Path(folder) / "command.log"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = bench.figures(path.read_text())
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise PlotError(f"{path} gives {', '.join(bad)} as no number")
    return found


def swept(spec, bench_name, key, values, names):
    """Return {value: figures} for a swept key from the run folders under spec/BENCH."""
    folder = Path(spec) / bench_name
    if not folder.is_dir():
        raise PlotError(f"missing {folder}")
    pattern = re.compile(rf"(?:^|_){key}_(-?\d+(?:\.\d+)?)(?:_|$)")
    results = {}
    for run in sorted(folder.iterdir()):
        match = pattern.search(run.name)
        if run.is_dir() and match:
            value = float(match.group(1))
            if value in results:
                raise PlotError(f"two runs at {key} = {value:g} in {folder}")
            results[value] = run_figures(run, names)
    missing = [value for value in values if float(value) not in results]
    if missing:
        raise PlotError(f"{folder} has no run at {key} = {', '.join(map(str, missing))}")
    return {float(value): results[float(value)] for value in values}


def read_waveforms(path):
    """Return the columns of a wrdata file with its vector names, as lists."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    wanted = ["time"] + channel.WAVEFORM_NODES
    missing = [name for name in wanted if name not in names]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numbers") from None
        for name in wanted:
            columns[name].append(values[names.index(name)])
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path} has time going backwards")
    return columns


def sign_off_values(path, row, corners, levels):
    """Return {(corner, level): value} of one row from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} is not a values table")
        for record in reader:
            if record["row"] != row:
                continue
            match = re.fullmatch(r"(\w+) step_mv=(\d+(?:\.\d+)?)", record["where"] or "")
            if not match:
                raise PlotError(f"{path}: {row} at '{record['where']}' is not a corner and level")
            try:
                value = float(record["value"])
            except ValueError:
                raise PlotError(f"{path}: {row} at {record['where']} is '{record['value']}'") from None
            found[(match.group(1), float(match.group(2)))] = value
    missing = [f"{corner} {level} mV" for corner in corners for level in levels
               if (corner, float(level)) not in found]
    if missing:
        raise PlotError(f"{path} has no {row} at {', '.join(missing)}")
    return {(corner, float(level)): found[(corner, float(level))] for corner in corners for level in levels}


def read_record(path, columns):
    """Return the named columns of a model record, a CSV whose comment lines start with '#'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}, made by make linearity")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if not reader.fieldnames or any(name not in reader.fieldnames for name in columns):
        raise PlotError(f"{path} has no column {', '.join(columns)}")
    result = {name: [] for name in columns}
    for number, record in enumerate(reader, start=2):
        for name in columns:
            try:
                value = float(record[name])
            except (TypeError, ValueError):
                raise PlotError(f"{path} row {number}: {name} is '{record[name]}'") from None
            if not math.isfinite(value):
                raise PlotError(f"{path} row {number}: {name} is {value}")
            result[name].append(value)
    if not result[columns[0]]:
        raise PlotError(f"{path} has no rows")
    return result


def read_sweep(path, parameter, columns):
    """Return the named columns of one parameter's rows in a model sweep record."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}, made by make linearity")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or "parameter" not in lines[0].split(","):
        raise PlotError(f"{path} has no parameter column")
    rows = [line for line in lines[1:] if line.split(",")[0] == parameter]
    if not rows:
        raise PlotError(f"{path} has no rows for {parameter}")
    folder = RUNS / "plots-records"
    folder.mkdir(parents=True, exist_ok=True)
    subset = folder / f"{path.stem}.{parameter}.csv"
    subset.write_text("\n".join([lines[0], *rows]) + "\n")
    return read_record(subset, columns)


def pad_readings(folder, codes):
    """Read the IMON pad at each trim code with the trim deck, on a tail run's own cells."""
    target = RUNS / "plots-pad"
    target.mkdir(parents=True, exist_ok=True)
    bench.write_spiceinit(target)
    header, netlist = Path(folder) / "header.spice", Path(folder) / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise PlotError(f"missing {path}")
    readings = {}
    for code in codes:
        try:
            readings[code] = parse_reading(bench.read_pad(TRIM_DECK, header, netlist, target, code))
        except (bench.BenchError, TrimError) as failure:
            raise PlotError(f"pad at code {code}: {failure}") from None
    return readings


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    log(f"wrote {path.relative_to(ROOT)}")


def plot_conversion(folder):
    """Plot RAMP, FD, OUT1, OUT2 and the logic lines of one conversion."""
    found = run_figures(folder, ["reset_code", "signal_code", "step_rest_mv", "cds_error_lsb"])
    waves = read_waveforms(Path(folder) / channel.WAVEFORM_FILE)
    log(f"conversion: words {found['reset_code']:.0f} and {found['signal_code']:.0f}, "
        f"FD step {found['step_rest_mv']:.3f} mV at rest, CDS error {found['cds_error_lsb']:.3f} LSB")
    time = [value * 1e6 for value in waves["time"]]

    figure, (analog, stage, logic) = plt.subplots(3, 1, sharex=True, figsize=SIZE_IN,
                                                  gridspec_kw={"height_ratios": [2, 1.4, 1.6]})
    analog.plot(time, waves["v(ramp)"], label="RAMP", linewidth=0.8)
    analog.plot(time, waves["v(fd)"], label="FD", linewidth=0.8)
    analog.set_ylabel("V")
    analog.legend(loc="lower left", fontsize=7)
    stage.plot(time, waves["v(xpixel.out1)"], label="OUT1", linewidth=0.8)
    stage.plot(time, waves["v(xpixel.out2)"], label="OUT2", linewidth=0.8)
    stage.set_ylabel("V")
    stage.legend(loc="upper left", fontsize=7)

    # stack the logic lines, each scaled to its own high level
    lines = [("AZ", "v(az)"), ("TG", "v(tg)"), ("WEN_RST", "v(wen_rst)"), ("WEN_SIG", "v(wen_sig)"),
             ("RSEL", "v(rsel)")]
    high = max(max(waves[node]) for _, node in lines)
    if not high > 0:
        raise PlotError("the logic lines never rise")
    for offset, (label, node) in enumerate(reversed(lines)):
        logic.plot(time, [offset * 1.4 + value / high for value in waves[node]], linewidth=0.8)
    logic.set_yticks([offset * 1.4 + 0.5 for offset in range(len(lines))])
    logic.set_yticklabels([label for label, _ in reversed(lines)], fontsize=7)
    logic.set_xlabel("time (us)")

    figure.suptitle(f"One conversion at tt, 150 mV step, extracted core\n"
                    f"channel bench: FD step {found['step_rest_mv']:.1f} mV at rest, words "
                    f"{found['reset_code']:.0f} and {found['signal_code']:.0f}", fontsize=9)
    figure.tight_layout()
    save(figure, "conversion.png")


def plot_cds_error(values_path, values_label):
    """Plot the CDS error of the sign-off runs and the model's record against the FD step."""
    points = sign_off_values(values_path, "cds_error", CORNERS, LEVELS_MV)
    records = {}
    for corner in CORNERS:
        error = CDS_ERROR.format(corner=corner)
        record = read_record(LINEARITY / CDS_RECORD, [CDS_STEP, error])
        records[corner] = {CDS_STEP: record[CDS_STEP], "error": record[error]}
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        record = records[corner]
        line, = axes.plot(record[CDS_STEP], [abs(value) for value in record["error"]],
                          linewidth=0.8, label=f"{corner} model")
        axes.plot(LEVELS_MV, [points[(corner, float(level))] for level in LEVELS_MV], "o",
                  color=line.get_color(), label=f"{corner} channel bench")
        log(f"cds error at {corner}: " + ", ".join(f"{points[(corner, float(level))]:.3f}"
                                                   for level in LEVELS_MV) + " LSB")
    axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(4, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("FD step at rest (mV)")
    axes.set_ylabel("|CDS error| (LSB)")
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(f"CDS error, points: channel bench on the extracted core ({values_label})\n"
                   f"lines: model record (make linearity); limits 2 LSB at tt, 4 LSB", fontsize=8)
    figure.tight_layout()
    save(figure, "cds_error.png")


def plot_noise(spec, gain_uv_e):
    """Plot the noise estimate at tt against temperature, with the model's curve."""
    names = ["noise_reset_uv", "noise_low_uv", "noise_uv", "t_d_us"]
    runs = swept(spec, "noise", "temp", NOISE_TEMPS, names)
    record = read_sweep(LINEARITY / NOISE_RECORD, NOISE_PARAMETER, [NOISE_TEMP, NOISE_VALUE])
    temps = list(runs)
    for temp in temps:
        log(f"noise at {temp:g} C: {runs[temp]['noise_uv']:.1f} uV, "
            f"{runs[temp]['noise_uv'] / gain_uv_e:.0f} e-, t_d {runs[temp]['t_d_us']:.2f} us")

    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.plot(temps, [runs[temp]["noise_reset_uv"] for temp in temps], "o-", label="FD at V_AZ")
    axes.plot(temps, [runs[temp]["noise_low_uv"] for temp in temps], "s-", label="FD 300 mV below")
    axes.plot(record[NOISE_TEMP], record[NOISE_VALUE], "-", color="black", linewidth=0.8, label="model")
    axes.plot([70], [500], "v", color="red", label="limit at 70 C")
    axes.plot([27], [350], "v", color="orange", label="stretch limit at 27 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("noise after CDS (uV rms)")
    electrons = axes.secondary_yaxis("right", functions=(lambda uv: uv / gain_uv_e,
                                                          lambda e: e * gain_uv_e))
    electrons.set_ylabel(f"e- rms at {gain_uv_e:.3f} uV/e-")
    axes.legend(fontsize=7)
    axes.set_title("Noise after CDS at tt, .noise estimate on the extracted core\n"
                   "points: noise bench (build/signoff/plots-noise); line: model record", fontsize=8)
    figure.tight_layout()
    save(figure, "noise_temperature.png")


def plot_tail(temp_spec, code_spec):
    """Plot the tail current at tt against temperature and against the trim code."""
    names = ["tail_vaz_na", "tail_low_na", "trim_code"]
    by_temp = swept(temp_spec, "tail", "temp", TAIL_TEMPS, names)
    by_code = swept(code_spec, "tail", "trim_code", TRIM_CODES, names)
    for code, found in by_code.items():
        if found["trim_code"] != code:
            raise PlotError(f"the run at trim code {code:g} ran code {found['trim_code']:g}")
    codes = {found["trim_code"] for found in by_temp.values()}
    if len(codes) != 1:
        raise PlotError(f"the temperature sweep ran codes {sorted(codes)}, not one 27 C code")
    code = codes.pop()
    folder = next(run for run in sorted((Path(code_spec) / "tail").iterdir())
                  if run.name.endswith("trim_code_16.0"))
    log(f"reading the IMON pad at codes {TRIM_CODES[0]} to {TRIM_CODES[-1]} with the trim deck")
    pad = pad_readings(folder, TRIM_CODES)
    log(f"tail at 0, 27 and 70 C with code {code:g}: "
        + ", ".join(f"{by_temp[float(temp)]['tail_low_na']:.2f}" for temp in (0, 27, 70)) + " nA")
    log(f"pad {pad[0]:.1f} nA at code 0 and {pad[31]:.1f} nA at code 31")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    temps = list(by_temp)
    left.plot(temps, [by_temp[temp]["tail_vaz_na"] for temp in temps], "o-", label="FD at V_AZ")
    left.plot(temps, [by_temp[temp]["tail_low_na"] for temp in temps], "s-", label="FD 300 mV below")
    left.fill_between([0, 70], 20, 31, color="grey", alpha=0.1, label="20 to 31 nA (stretch)")
    left.plot([27, 27], [23, 27], color="red", linewidth=3, label="23 to 27 nA at 27 C")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("tail current (nA)")
    left.set_title(f"trim code {code:g} (set at 27 C)", fontsize=8)
    left.legend(fontsize=6)
    steps = list(by_code)
    right.plot(steps, [by_code[step]["tail_vaz_na"] for step in steps], "o-", markersize=3,
               label="tail, FD at V_AZ")
    right.plot(steps, [by_code[step]["tail_low_na"] for step in steps], "s-", markersize=3,
               label="tail, FD 300 mV below")
    right.plot(TRIM_CODES, [pad[step] / 10 for step in TRIM_CODES], "-", color="black", linewidth=0.8,
               label="IMON pad / 10")
    right.set_xlabel("trim code")
    right.set_title("27 C", fontsize=8)
    right.legend(fontsize=6)
    figure.suptitle("Tail current at tt, tail bench on the extracted comparator\n"
                    "(build/signoff/plots-tail-temp, plots-tail-code; pad from the trim deck)",
                    fontsize=8)
    figure.tight_layout()
    save(figure, "tail_current.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the datasheet's sweeps and draw its plots.")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the sweeps already in build/signoff/plots-* without running them")
    parser.add_argument("--values", default=str(SIGN_OFF_VALUES),
                        help="a sign-off run's spec/values.csv with the channel rows at every corner")
    parser.add_argument("--values-label", default="the last sign-off run in this checkout",
                        help="the name of that run, for the plot's title")
    args = parser.parse_args(argv)

    if not args.reuse:
        try:
            for name in SWEEPS:
                sweep(name)
        except PlotError as failure:
            log(f"failed: {failure}")
            return 1

    failures = []
    channel_run = None
    try:
        channel_run = next((RUNS / "plots-channel/spec/conversion").glob("tt_step_mv_150*"), None)
        if channel_run is None:
            raise PlotError("missing the conversion run in build/signoff/plots-channel")
        plot_conversion(channel_run)
    except PlotError as failure:
        failures.append(str(failure))

    steps = [
        lambda: plot_cds_error(args.values, args.values_label),
        lambda: plot_noise(RUNS / "plots-noise/spec", conversion_gain(channel_run)),
        lambda: plot_tail(RUNS / "plots-tail-temp/spec", RUNS / "plots-tail-code/spec"),
    ]
    for step in steps:
        try:
            step()
        except PlotError as failure:
            failures.append(str(failure))

    if not (DOC / "pixel_core.png").is_file():
        failures.append("missing doc/pixel_core.png, made by make picture")
    for failure in failures:
        log(f"failed: {failure}")
    return 1 if failures else 0


def conversion_gain(folder):
    """Return the conversion gain in uV/e- that the conversion run printed."""
    if folder is None:
        raise PlotError("no conversion run for the conversion gain")
    return run_figures(folder, ["conversion_gain_uv_e"])["conversion_gain_uv_e"]


if __name__ == "__main__":
    sys.exit(main())
