"""Column-equivalent netlist."""

import re

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "rhigh", "rsil"}
MULTIPLIER = re.compile(r"(?<=\s)m\s*=\s*(\S+)", re.IGNORECASE)
WIRE_CAP = re.compile(r"(?<=\s)c\s*=\s*(\S+)", re.IGNORECASE)


class ScaleError(Exception):
    """A netlist line that cannot be scaled."""


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scale(text, factor, suffix):
    """Return the netlist with every subcircuit renamed and every device multiplied.

    Each kit device's m and each wire capacitance is multiplied by factor, so one
    instance of the renamed top subcircuit stands for factor copies sharing one
    mismatch draw.
    """
    lines = logical_lines(text)
    names = set()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1])
    if not names:
        raise ScaleError("no subcircuit to scale")

    scaled = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            scaled.append(line)
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends") and len(words) >= 2 and words[1] in names:
            words[1] += suffix
            scaled.append(" ".join(words))
            continue
        if head.startswith("x"):
            model_index = next((i for i, word in enumerate(words[1:], 1) if "=" in word), len(words)) - 1
            model = words[model_index]
            if model in names:
                words[model_index] = model + suffix
                scaled.append(" ".join(words))
            elif model in DEVICES:
                scaled.append(multiply(" ".join(words), MULTIPLIER, factor, number, default="m"))
            elif model == "cparasitic":
                scaled.append(multiply(" ".join(words), WIRE_CAP, factor, number))
            else:
                raise ScaleError(f"line {number}: unknown subcircuit {model}")
            continue
        if head[0] == "c" and len(words) == 4:
            scaled.append(" ".join(words[:3] + [times(words[3], factor, number)]))
            continue

        # extraction ties each floating net down through a plain resistor
        if head[0] == "r" and len(words) == 4:
            scaled.append(" ".join(words[:3] + [over(words[3], factor, number)]))
            continue
        if head[0] in "mcrdq":
            raise ScaleError(f"line {number}: bare device {words[0]} is not scaled")
        scaled.append(line)
    return "\n".join(scaled) + "\n"


def multiply(line, pattern, factor, number, default=None):
    match = pattern.search(line)
    if match is None:
        if default is None:
            raise ScaleError(f"line {number}: no value to multiply")
        return f"{line} {default}={factor}"
    return line[:match.start(1)] + times(match.group(1), factor, number) + line[match.end(1):]


def checked(text, number):
    """Return a plain value with any SPICE scale letter, or fail."""
    value = text.strip("{}'\"")
    try:
        float(value.rstrip("fpnumkgtFPNUMKGT"))
    except ValueError:
        raise ScaleError(f"line {number}: cannot scale {text}") from None
    return value


def times(text, factor, number):
    """Return a value written as the product with factor."""
    return f"{{{checked(text, number)}*{factor}}}"


def over(text, factor, number):
    """Return a resistance written as the quotient by factor, as factor copies in parallel."""
    return f"{{{checked(text, number)}/{factor}}}"
