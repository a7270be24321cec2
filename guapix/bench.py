"""Trimmed bench runner."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from guapix.trim import TrimError, trim

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
RUN_SECONDS = 3600
OPTIONS = ".option method=gear reltol=1e-4"


class BenchError(Exception):
    """A simulation that did not give its figures."""


def log(message):
    print(f"[bench] {message}", file=sys.stderr, flush=True)


def environment():
    """Return the run folder, header and netlist that signoff hands over."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return folder, header, netlist


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    cells = kit / "libs.ref/sg13g2_stdcell/spice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{cells}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def split_deck(text):
    """Split a deck into its title, its circuit and its control block."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    title, circuit, control = lines[0], [], []
    inside = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if word.startswith(".endc"):
            inside = False
            continue
        if word == ".end":
            break
        (control if inside else circuit).append(line)
    if not control:
        raise BenchError("deck has no control block")
    return title, circuit, control


def compose(deck, header, netlist, params, control=None):
    """Return a runnable deck with the corner's header and parameter overrides."""
    title, circuit, own_control = split_deck(Path(deck).read_text().replace("$ROOT", str(ROOT)))
    lines = [title, f".include {header}", f".include {netlist}", OPTIONS]
    lines += circuit
    lines.append(".control")
    lines += own_control if control is None else control
    lines.append(".endc")
    # later .param lines win, so overrides go last
    for name, value in params.items():
        lines.append(f".param {name}={value}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    """Run one deck in the run folder and return its output."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {RUN_SECONDS} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {done.returncode}, see {name}.log")
    for line in output.splitlines():
        lowered = line.lower()
        if re.match(r"^\s*(error|fatal)\b", lowered) or "timestep too small" in lowered or "aborted" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return output


def figures(output, names=None):
    """Return the 'name = number' lines of a run's output, only those named if names are given."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if names is not None and match.group(1) not in names:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def echoed(deck):
    """Return the figure names that a deck echoes."""
    return set(re.findall(r'echo\s+"([A-Za-z_][A-Za-z0-9_]*)\s*=', Path(deck).read_text()))


def read_pad(deck, header, netlist, folder, code):
    """Read the IMON pad current in amperes at 27 C and 1.2 V, as text."""
    control = [
        "set num_threads=1",
        "dc temp 27 27 1",
        "let imon_a = -i(vpad)",
        'echo "imon_a = $&imon_a"',
    ]
    params = {"rpad": "1e3", "vsup": "1.2", "trim_code": code}
    output = run(compose(deck, header, netlist, params, control), folder, f"trim_{code:02d}")
    value = figures(output).get("imon_a")
    return None if value is None else repr(value)


def choose_code(deck, header, netlist, folder):
    """Return the forced trim code, or run the production trim on this sample."""
    forced = os.environ.get("SIGNOFF_TRIM_CODE")
    if forced:
        code = int(float(forced))
        log(f"trim code forced to {code}")
        return code, None
    result = trim(lambda code: read_pad(deck, header, netlist, folder, code))
    log(f"trim code {result.code} reads {result.current_na:.2f} nA after {len(result.readings)} readings")
    return result.code, result.current_na


def corner_params():
    """Return the row's own parameters that signoff passes, other than the corner's."""
    fixed = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST", "RES", "CAP", "HBT"}
    params = {}
    for key, value in os.environ.items():
        if key.startswith("SIGNOFF_") and key[8:] not in fixed and value:
            params[key[8:].lower()] = value
    return params


def run_deck(deck):
    """Trim, run one deck at the corner, and return the code, pad reading and figures."""
    folder, header, netlist = environment()
    write_spiceinit(folder)
    code, pad_na = choose_code(deck, header, netlist, folder)
    params = corner_params()
    params["trim_code"] = code
    log(f"running {deck} at {os.environ.get('SIGNOFF_CORNER', '?')} with code {code}")
    output = run(compose(deck, header, netlist, params), folder, "measure")
    found = figures(output, echoed(deck))
    if not found:
        raise BenchError("the deck printed no figure")
    return code, pad_na, found


def report(code, pad_na, found):
    print(f"trim_code = {code}")
    if pad_na is not None:
        print(f"imon_na = {pad_na:.3f}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def cpu_seconds():
    """Return the CPU time of every simulation this bench ran."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck behind the production trim.")
    parser.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        report(*run_deck(args.deck))
    except (BenchError, TrimError) as failure:
        log(f"failed: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
