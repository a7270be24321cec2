"""Flow bench runner."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from guapix.logic import LogicError, run_folder, tool

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
PLATFORM = "ihp-sg13g2"
NICKNAME = "guapix"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2
STAGE_SECONDS = 1500
TIMING_SECONDS = 600
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNITS = {"ns": 1.0, "ps": 1e-3, "us": 1e3}

# one corner a session: the routed design, its SDC and its extracted parasitics
# The derate is measured, not copied: the worst register-to-register paths are
# timed with the SDC's derate, then again from the same points without it.
TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
puts "corner = {corner}"
report_units
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

proc worst_register_path {{delay}} {{
  set ends [find_timing_paths -from [all_registers -clock_pins] -path_delay $delay \\
              -group_path_count 1 -endpoint_path_count 1]
  if {{[llength $ends] == 0}} {{
    error "no register path for $delay"
  }}
  set end [lindex $ends 0]
  return [list [get_full_name [get_property $end startpoint]] \\
            [get_full_name [get_property $end endpoint]] [$end data_arrival_time]]
}}

proc arrival_between {{from to delay}} {{
  set ends [find_timing_paths -from $from -to $to -path_delay $delay]
  if {{[llength $ends] == 0}} {{
    error "no path between the derated path's ends"
  }}
  return [[lindex $ends 0] data_arrival_time]
}}

set late [worst_register_path max]
set early [worst_register_path min]
unset_timing_derate
puts "derate_late_arrivals = [lindex $late 2] [arrival_between {{*}}[lrange $late 0 1] max]"
puts "derate_early_arrivals = [lindex $early 2] [arrival_between {{*}}[lrange $early 0 1] min]"
"""


class FlowError(LogicError):
    """A flow run that did not give its figures."""


def log(message):
    print(f"[flow] {message}", file=sys.stderr, flush=True)


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    return Path(home)


# Report parsing

def one_line(text, pattern, what):
    """Return the match of the one line that fits pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what}")
    if len(found) > 1:
        raise FlowError(f"{len(found)} lines of {what}, one expected")
    return found[0]


def time_scale(report):
    """Return the factor that turns the session's time unit into ns."""
    scale, unit = one_line(report, r"^\s*time\s+(\d*\.?\d*)\s*([a-z]+)\s*$", "time unit")
    if unit not in UNITS:
        raise FlowError(f"garbled time unit '{scale}{unit}'")
    return float(scale or 1) * UNITS[unit]


def worst_slack(report, delay):
    """Return the worst max (setup) or min (hold) slack of one corner's report, in ns."""
    value = one_line(report, rf"^\s*worst slack {delay}\s+(\S+)\s*$", f"worst {delay} slack")
    if not re.fullmatch(NUMBER, value):
        raise FlowError(f"garbled worst {delay} slack '{value}'")
    return float(value) * time_scale(report)


def derate_pct(report):
    """Return the smaller of the late and early derates that the session applied, in %.

    The arrivals carry float rounding, so the derate is given to 0.01 %.
    """
    found = []
    for edge, sign in (("late", 1), ("early", -1)):
        text = one_line(report, rf"^derate_{edge}_arrivals = (.*)$", f"{edge} derate arrivals")
        values = text.split()
        if len(values) != 2 or not all(re.fullmatch(NUMBER, value) for value in values):
            raise FlowError(f"garbled {edge} derate arrivals '{text}'")
        derated, plain = map(float, values)
        if plain <= 0:
            raise FlowError(f"{edge} derate measured on a path with no delay")
        found.append(round(sign * (derated / plain - 1) * 100, 2))
    return min(found)


def route_violations(text):
    """Return the detailed router's violation count after its last iteration."""
    if not re.search(r"Complete detail routing", text):
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"garbled violation count '{counts[-1]}'")
    return int(counts[-1])


def worse(first, second):
    return min(first, second)


def constraint_problems(report):
    """Fail on anything check_setup reported, such as an unclocked or unconstrained pin."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", report, re.MULTILINE | re.DOTALL)
    if not found:
        raise FlowError("no check_setup section")
    problems = [line.strip() for line in found.group(1).splitlines() if line.strip()]
    if problems:
        raise FlowError(f"check_setup: {problems[0]} ({len(problems)} lines)")


def corner_figures(report, corner):
    """Return one corner's setup and hold slack and derate, named in its report."""
    named = one_line(report, r"^corner = (\S+)\s*$", "corner name")
    if named != corner:
        raise FlowError(f"report of corner {named}, expected {corner}")
    constraint_problems(report)
    return {
        "setup": worst_slack(report, "max"),
        "hold": worst_slack(report, "min"),
        "derate": derate_pct(report),
    }


def combine(corners, violations):
    """Return the bench's figures from both corners, the worse of each."""
    missing = [corner for corner in LIBERTY if corner not in corners]
    if missing:
        raise FlowError("no timing at " + ", ".join(missing))
    slow, fast = corners["slow"], corners["fast"]
    return {
        "setup_slack_ns": worse(slow["setup"], fast["setup"]),
        "hold_slack_ns": worse(slow["hold"], fast["hold"]),
        "derate_pct": worse(slow["derate"], fast["derate"]),
        "route_violations": violations,
    }


# Flow and timing runs

def execute(command, folder, name, seconds, environment=None):
    """Run one tool in the run folder and keep its log."""
    logfile = folder / f"{name}.log"
    start = time.monotonic()
    with open(logfile, "w") as output:
        try:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{name}: ran past {seconds} s") from None
    if done.returncode != 0:
        raise FlowError(f"{name}: exited {done.returncode}, see {name}.log")
    return logfile.read_text(), time.monotonic() - start


def run_flow(folder, home):
    """Take the logic through every stage of the stock flow."""
    make = tool("make")
    work = folder / "orfs"
    environment = dict(os.environ, FLOW_HOME=str(home))
    for stage in STAGES:
        log(f"running {stage}")
        command = [make, "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={work}", f"NUM_CORES={CORES}", stage]
        _, seconds = execute(command, folder, f"flow_{stage}", STAGE_SECONDS, environment)
        log(f"{stage} done in {seconds:.0f} s")
    return work


def results(work):
    """Return the routed design's files and the detailed router's log."""
    base = Path(PLATFORM) / NICKNAME / "base"
    found = {
        "odb": work / "results" / base / "6_final.odb",
        "sdc": work / "results" / base / "6_final.sdc",
        "spef": work / "results" / base / "6_final.spef",
        "route_log": work / "logs" / base / "5_2_route.log",
    }
    for path in found.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"missing {path}")
    return found


def time_corner(folder, files, corner, home):
    """Time the routed design at one Liberty corner and return its figures."""
    liberty = home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"missing {liberty}")
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(odb=files["odb"], sdc=files["sdc"],
                                           spef=files["spef"], liberty=liberty, corner=corner))
    log(f"timing at the {corner} corner")
    report, _ = execute([tool("openroad"), "-no_init", "-exit", "-threads", "1", str(script)],
                        folder, f"timing_{corner}", TIMING_SECONDS)
    try:
        figures = corner_figures(report, corner)
    except FlowError as failure:
        raise FlowError(f"{corner}: {failure}, see timing_{corner}.log") from None
    log(f"{corner}: setup slack {figures['setup']:.3f} ns, hold slack {figures['hold']:.3f} ns, "
        f"derate {figures['derate']:.2f} %")
    return figures


def main():
    try:
        folder = run_folder()
        home = flow_home()
        start = time.monotonic()
        cpu_start = os.times()
        files = results(run_flow(folder, home))
        violations = route_violations(files["route_log"].read_text())
        log(f"detailed route: {violations} violations")
        corners = {corner: time_corner(folder, files, corner, home) for corner in LIBERTY}
        found = combine(corners, violations)
    except LogicError as failure:
        log(f"failed: {failure}")
        return 1
    cpu = os.times()
    cpu_seconds = (cpu.children_user + cpu.children_system
                   - cpu_start.children_user - cpu_start.children_system)
    log(f"flow and timing took {time.monotonic() - start:.0f} s, {cpu_seconds:.0f} CPU s")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
