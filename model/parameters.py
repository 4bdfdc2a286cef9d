# ----------------------------------------------------------------------
# parameters.py   plain parameter file, key = value
# ----------------------------------------------------------------------
"""Each line of a parameter file holds one 'key = value'.  The unit is part
of the key (cin_f, r_chin_ohm, gbw_hz), blank lines and lines starting
with '#' are skipped, and anything else is an error."""

import math
import re


class ParameterError(Exception):
    pass


_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_parameters(text, source="parameters"):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ParameterError(f"{source}:{number}: not a 'key = value' line")
        key, field = match.groups()
        try:
            value = float(field)
        except ValueError as error:
            raise ParameterError(f"{source}:{number}: {field} is not a number") from error
        if not math.isfinite(value):
            raise ParameterError(f"{source}:{number}: {key} is not finite")
        if key in values:
            raise ParameterError(f"{source}:{number}: {key} given twice")
        values[key] = value
    return values


def read_parameters(path, required):
    """Read a parameter file; every required key must be present."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    values = parse_parameters(text, str(path))
    missing = [key for key in required if key not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return values


def write_parameters(path, values, title):
    width = max(len(key) for key in values)
    lines = [f"# {title}"]
    for key, value in values.items():
        if not math.isfinite(value):
            raise ParameterError(f"{key} is not finite")
        lines.append(f"{key:<{width}} = {value:.10g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
