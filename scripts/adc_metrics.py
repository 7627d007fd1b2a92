"""rimsar converter measurements"""
import json
import math
import os
import re
import statistics
import sys
from pathlib import Path

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / CODES


class MeasurementError(ValueError):
    """Input that a measurement cannot use."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: not finite: {value!r}")
    return number


def code_centre_lsb(code):
    """Input, in LSB, at the centre of code k: (k - 511.5)."""
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} outside 0..{CODES - 1}")
    return code - (CODES / 2 - 0.5)


def ideal_code(vin_diff, lsb=LSB_V):
    """Ideal code for a differential input in volts; zero input is the 511/512 transition."""
    vin_diff = _finite("input", vin_diff)
    code = math.floor(vin_diff / lsb + 1e-9) + CODES // 2
    return min(max(code, 0), CODES - 1)


def code_errors_lsb(levels_v, codes, lsb=LSB_V):
    """Each code's error from the ideal, in LSB, taking the input at the centre of its code."""
    if len(levels_v) != len(codes):
        raise MeasurementError(f"{len(levels_v)} levels but {len(codes)} codes")
    if not levels_v:
        raise MeasurementError("no levels")
    errors = []
    for level, code in zip(levels_v, codes):
        level = _finite("level", level)
        code = _finite("code", code)
        if code != int(code) or not 0 <= code < CODES:
            raise MeasurementError(f"code {code} is not a {BITS}-bit code")
        errors.append(code - (level / lsb + CODES / 2 - 0.5))
    return errors


def max_error_offset_removed(levels_v, codes, lsb=LSB_V):
    """Worst code error in LSB after the run's median error is removed; also the median."""
    errors = code_errors_lsb(levels_v, codes, lsb)
    offset = statistics.median(errors)
    return max(abs(error - offset) for error in errors), offset


def fine_sweeps(levels_v, codes, lsb=LSB_V):
    """Codes of each run of levels stepped by at most half an LSB, in level order."""
    if len(levels_v) != len(codes):
        raise MeasurementError(f"{len(levels_v)} levels but {len(codes)} codes")
    pairs = sorted((_finite("level", level), code) for level, code in zip(levels_v, codes))
    sweeps, current = [], []
    for index, (level, code) in enumerate(pairs):
        if current and level - pairs[index - 1][0] > 0.5 * lsb * 1.01:
            if len(current) > 1:
                sweeps.append(current)
            current = []
        current.append(code)
    if len(current) > 1:
        sweeps.append(current)
    return sweeps


def missing_codes(codes):
    """Codes between the lowest and the highest seen in a fine sweep that never appear."""
    if not codes:
        raise MeasurementError("no codes")
    seen = set()
    for code in codes:
        code = _finite("code", code)
        if code != int(code) or not 0 <= code < CODES:
            raise MeasurementError(f"code {code} is not a {BITS}-bit code")
        seen.add(int(code))
    return sorted(set(range(min(seen), max(seen) + 1)) - seen)


def energy_shares_fj(charges_c, vdd, comparisons):
    """Energy per comparison in fJ of each supply share, from the charge each drew over the run."""
    vdd = _finite("vdd", vdd)
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive: {vdd}")
    if int(comparisons) != comparisons or comparisons < 1:
        raise MeasurementError(f"comparisons must be a positive count: {comparisons}")
    if not charges_c:
        raise MeasurementError("no charges")
    shares = {}
    for name, charge in charges_c.items():
        charge = _finite(name, charge)
        if charge < 0:
            raise MeasurementError(f"{name}: negative charge {charge} C, a supply that takes charge back")
        shares[name] = charge * vdd / comparisons * 1e15
    shares["total"] = sum(shares.values())
    return shares


def power_shares_uw(charges_c, volts, duration_s, references=()):
    """Mean power in uW of each rail or reference, from the charge drawn at its voltage over the run.

    Charge returned to a reference is counted as drawn, because its buffer must sink it.
    A rail that returns charge is an error.
    """
    duration_s = _finite("duration", duration_s)
    if duration_s <= 0:
        raise MeasurementError(f"duration must be positive: {duration_s}")
    if set(charges_c) != set(volts):
        raise MeasurementError(f"charges for {sorted(charges_c)} but voltages for {sorted(volts)}")
    if not charges_c:
        raise MeasurementError("no charges")
    shares = {}
    for name, charge in charges_c.items():
        voltage = _finite(name, volts[name])
        if voltage <= 0:
            raise MeasurementError(f"{name}: voltage must be positive: {voltage}")
        charge = _finite(name, charge)
        if charge < 0 and name not in references:
            raise MeasurementError(f"{name}: negative charge {charge} C on a rail")
        shares[name] = abs(charge) * voltage / duration_s * 1e6
    shares["total"] = sum(shares.values())
    return shares


def value_at(times, values, instant):
    """Linear interpolation of a waveform at an instant inside the run."""
    if not times[0] <= instant <= times[-1] + 1e-15:
        raise MeasurementError(f"instant {instant:.4g} s outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    for index in range(1, len(times)):
        if times[index] >= instant:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            weight = (instant - times[index - 1]) / span
            return values[index - 1] + weight * (values[index] - values[index - 1])
    return values[-1]


def read_waves(path, names=None):
    """Columns of an ngspice wrdata file with vector names, checked against names where given."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or (names is not None and lines[0] != names):
        raise MeasurementError(f"{path}: header is not {' '.join(names or ['vector names'])}")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def run_folder(script):
    """Run folder of a post script, from SIGNOFF_DIR or the first argument; exits without one."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        sys.exit(f"{script}: no run folder (SIGNOFF_DIR or an argument)")
    return folder


def read_json(path):
    """A JSON record; a missing or garbled file fails."""
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON: {error.msg}") from None


def _data_lines(path):
    """Numbered lines of a table that a deck wrote, without blanks and comments."""
    try:
        text = open(path, encoding="ascii").read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    return [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]


def read_named(path):
    """Rows of a name and its numbers from a table that a deck wrote."""
    rows = {}
    for number, line in _data_lines(path):
        name, *fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}:{number}: {name} has no value")
        if name in rows:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        rows[name] = [_finite(f"{path}:{number}", field) for field in fields]
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


def read_table(path, columns):
    """Rows of numbers from a whitespace table that a deck wrote; fails on any short or garbled row."""
    rows = []
    for number, line in _data_lines(path):
        fields = line.split()
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        rows.append([_finite(f"{path}:{number}", field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


# SPICE netlists

def spice_statements(text):
    """Lowercase words of each line with its number, continuations joined, comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"line {number}: continuation of nothing")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


def spice_subcircuits(text):
    """Ports and element lines (as words) of every subcircuit in a netlist."""
    subcircuits, current = {}, None
    for number, words in spice_statements(text):
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasurementError(f"line {number}: .subckt inside {current} or without a name")
            current = words[1]
            subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None and not words[0].startswith("."):
            subcircuits[current][1].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return subcircuits
