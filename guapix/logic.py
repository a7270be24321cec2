"""Logic bench runner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/sequencer.sv", "rtl/gray_counter.sv"]
TOP = ["rtl/conversion_logic.sv", *RTL, "rtl/readout.sv"]
BENCHES = {
    "sequencer_tb": ["tb/sequencer_tb.sv", *RTL],
    "readout_tb": ["tb/readout_tb.sv", "rtl/readout.sv"],
    "conversion_logic_tb": ["tb/conversion_logic_tb.sv", *TOP],
    "sequencer_reset_tb": ["tb/sequencer_reset_tb.sv", *TOP],
}
CHECKED = ("sequencer_tb", "readout_tb", "conversion_logic_tb")
RUN_SECONDS = 600
TALLY = re.compile(r"^\s*(\d+) passed, (\d+) failed\s*$")


class LogicError(Exception):
    """A logic bench that did not give its figures."""


def log(message):
    print(f"[logic] {message}", file=sys.stderr, flush=True)


def run_folder():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise LogicError("SIGNOFF_DIR is not set; run through signoff") from None
    if not folder.is_dir():
        raise LogicError(f"missing run folder {folder}")
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def execute(command, folder, name):
    """Run one tool in the run folder, keep its log and return its output."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: ran past {RUN_SECONDS} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise LogicError(f"{name}: exited {done.returncode}, see {name}.log")
    return output


def build_and_run(name, sources, folder, root=ROOT):
    """Compile one bench with iverilog, run it with vvp and return its output."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    paths = [root / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing {path}")
    image = folder / f"{name}.vvp"
    log(f"compiling {name}")
    compiled = execute([iverilog, "-g2012", "-o", str(image), *map(str, paths)], folder,
                       f"{name}.compile")
    # Icarus can skip a construct it does not support and still exit 0.
    if re.search(r"\bsorry\b", compiled, re.IGNORECASE):
        raise LogicError(f"{name}: iverilog left a construct out, see {name}.compile.log")
    log(f"running {name}")
    output = execute([vvp, "-n", str(image)], folder, name)
    for line in output.splitlines():
        if line.startswith("FATAL") or re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE):
            raise LogicError(f"{name}: {line.strip()}")
    return output


def count(output, name):
    """Return the one 'name = N' count that a bench printed."""
    values = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", output, re.MULTILINE)
    if not values:
        raise LogicError(f"no '{name} =' line")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name} =' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"garbled '{name} = {values[0]}'")
    return int(values[0])


def parse_sequencer(output):
    """Return the checks and failures of a self-checking bench, checked against its tally."""
    checks = count(output, "checks")
    failures = count(output, "failures")
    tallies = [TALLY.match(line) for line in output.splitlines()]
    tallies = [match for match in tallies if match]
    if len(tallies) != 1:
        raise LogicError(f"{len(tallies)} 'N passed, N failed' lines, one expected")
    passed, failed = int(tallies[0].group(1)), int(tallies[0].group(2))
    if failed != failures or passed + failed != checks:
        raise LogicError(f"tally {passed} passed, {failed} failed disagrees with "
                         f"checks = {checks}, failures = {failures}")
    if checks == 0:
        raise LogicError("the bench made no check")
    return {"checks": checks, "failures": failures}


def parse_reset(output):
    """Return the unknown output bits counted by the reset test."""
    if count(output, "reset_samples") == 0:
        raise LogicError("the reset test sampled no edge")
    return {"reset_unknowns": count(output, "reset_unknowns")}


def combine(results):
    """Add up the checks and failures of the self-checking benches and keep the reset count."""
    missing = [name for name in (*CHECKED, "sequencer_reset_tb") if name not in results]
    if missing:
        raise LogicError("no figures from " + ", ".join(missing))
    return {
        "checks": sum(results[name]["checks"] for name in CHECKED),
        "failures": sum(results[name]["failures"] for name in CHECKED),
        "reset_unknowns": results["sequencer_reset_tb"]["reset_unknowns"],
    }


def run_benches(folder, root=ROOT):
    """Run every bench and return their figures together."""
    results = {}
    for name in BENCHES:
        parse = parse_reset if name == "sequencer_reset_tb" else parse_sequencer
        output = build_and_run(name, BENCHES[name], folder, root)
        try:
            figures = parse(output)
        except LogicError as failure:
            raise LogicError(f"{name}: {failure}, see {name}.log") from None
        log(f"{name}: " + ", ".join(f"{key} = {value}" for key, value in figures.items()))
        results[name] = figures
    return combine(results)


def main():
    try:
        found = run_benches(run_folder())
    except LogicError as failure:
        log(f"failed: {failure}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
