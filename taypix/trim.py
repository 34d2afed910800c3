"""Threshold trim of every channel from S-curves.

The input is a CSV file with one row for each injected charge of each code of each channel,
under a header line that names ``channel,code,charge_e,injections,hits`` in any order. Other
columns are ignored, and lines that start with ``#`` and blank lines are skipped.

=============  ==========================================================
Column         Content
=============  ==========================================================
``channel``    channel number, an integer from 0
``code``       trim code, an integer from 0 to codes - 1
``charge_e``   injected charge in electrons, a finite number
``injections`` injections made at that charge, an integer of 1 or more
``hits``       hits counted, an integer from 0 to ``injections``
=============  ==========================================================

A code's threshold is the 50% point of its S-curve. Over the recorded points, sorted by
charge, a bisection keeps the lowest point below 50% occupancy and the highest point at or
above it, and the threshold is interpolated on the straight line between the two points left.
The code whose threshold lies nearest the target is chosen, the lower code on a tie, whether
the thresholds rise or fall with the code.

A code whose occupancy is at or above 50% at every recorded charge, or below 50% at every
charge, is outside the scan. It has no threshold and is never chosen. The end of its scan
gives the least distance it could have from the target, and its channel is trimmed only when
the chosen code is nearer the target than that for every such code. Otherwise the channel is
refused.

The code table is a CSV file of one row per channel under ``channel,code,threshold_e``,
after a first line ``# target_e=<target>``. It is written to a temporary file beside the
output and renamed over it, so a failed run leaves any earlier table whole.
"""

import argparse
import csv
import itertools
import math
import os
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

from taypix.codes import nearest_code

COLUMNS = ("channel", "code", "charge_e", "injections", "hits")
CODES = 16
TARGET_E = 1000.0


class TrimError(ValueError):
    """Data that the trim refuses, with every problem found, one a line."""


def _integer(text, name, least):
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"{name} is not an integer: {text!r}") from None
    if value < least:
        raise ValueError(f"{name} is below {least}: {value}")
    return value


def _charge(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"charge_e is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"charge_e is not finite: {text!r}")
    return value


def parse_scurves(text, codes=CODES, source="input"):
    """[(channel, code, charge_e, injections, hits)] from S-curve CSV text; raises TrimError."""
    problems = []
    rows = []
    header = None
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in next(csv.reader([line]))]

        # HEADER
        if header is None:
            missing = [name for name in COLUMNS if name not in fields]
            doubled = sorted({name for name in fields if fields.count(name) > 1})
            if missing or doubled:
                parts = [f"missing columns {', '.join(missing)}"] if missing else []
                parts += [f"repeated columns {', '.join(doubled)}"] if doubled else []
                raise TrimError(f"{source} line {number}: {'; '.join(parts)} (the header must name {','.join(COLUMNS)})")
            header = {name: fields.index(name) for name in COLUMNS}
            width = len(fields)
            continue

        # POINT
        if len(fields) != width:
            problems.append(f"{source} line {number}: {len(fields)} fields where the header has {width}")
            continue
        try:
            channel = _integer(fields[header["channel"]], "channel", 0)
            code = _integer(fields[header["code"]], "code", 0)
            charge = _charge(fields[header["charge_e"]])
            injections = _integer(fields[header["injections"]], "injections", 1)
            hits = _integer(fields[header["hits"]], "hits", 0)
            if code >= codes:
                raise ValueError(f"code {code} is outside 0 to {codes - 1}")
            if hits > injections:
                raise ValueError(f"hits {hits} above injections {injections}")
        except ValueError as error:
            problems.append(f"{source} line {number}: {error}")
            continue
        key = (channel, code, charge)
        if key in seen:
            problems.append(f"{source} line {number}: channel {channel} code {code} at {charge:g} e repeats line {seen[key]}")
            continue
        seen[key] = number
        rows.append((channel, code, charge, injections, hits))

    if header is None:
        problems.append(f"{source}: no header line")
    elif not rows and not problems:
        problems.append(f"{source}: no points")
    if problems:
        raise TrimError("\n".join(problems))
    return rows


def read_scurves(path, codes=CODES):
    return parse_scurves(Path(path).read_text(encoding="utf-8-sig"), codes, str(path))


def half_point(points):
    """Charge at 50% occupancy from [(charge_e, injections, hits)], by bisection over the sorted points.

    Raises ValueError when the lowest charge is not below 50% or the highest is not at or above it.
    """
    ordered = sorted(points)
    occupancy = [hits / injections for _, injections, hits in ordered]
    if len(ordered) < 2:
        raise ValueError("a 50% point needs two charges or more")
    if occupancy[0] >= 0.5 and occupancy[-1] < 0.5:
        raise ValueError(f"occupancy falls from {occupancy[0]:.2f} to {occupancy[-1]:.2f} as the charge rises")
    if occupancy[0] >= 0.5:
        raise ValueError(f"no point below 50% at the lowest charge (occupancy {occupancy[0]:.2f} at {ordered[0][0]:g} e)")
    if occupancy[-1] < 0.5:
        raise ValueError(f"no point at or above 50% at the highest charge (occupancy {occupancy[-1]:.2f} at {ordered[-1][0]:g} e)")

    low, high = 0, len(ordered) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if occupancy[middle] < 0.5:
            low = middle
        else:
            high = middle

    charge_low, charge_high = ordered[low][0], ordered[high][0]
    return charge_low + (0.5 - occupancy[low]) * (charge_high - charge_low) / (occupancy[high] - occupancy[low])


class Outside(NamedTuple):
    """A code without a 50% point in its scan."""

    fired: bool  # at or above 50% at every charge, else below at every charge
    charge: float  # lowest charge if fired, else highest

    def least_distance(self, target):
        """The least distance from the target that the code's threshold could have."""
        return max(target - self.charge, 0.0) if self.fired else max(self.charge - target, 0.0)

    def __str__(self):
        if self.fired:
            return f"occupancy at or above 50% at every charge from {self.charge:g} e"
        return f"occupancy below 50% at every charge up to {self.charge:g} e"


def outside_scan(points):
    """Outside of [(charge_e, injections, hits)] on one side of 50% at every charge; None for any other curve or a single charge."""
    ordered = sorted(points)
    fired = {hits / injections >= 0.5 for _, injections, hits in ordered}
    if len(ordered) < 2 or len(fired) > 1:
        return None
    if fired.pop():
        return Outside(True, ordered[0][0])
    return Outside(False, ordered[-1][0])


def crossings(points):
    """Charges halfway between neighbouring points, sorted by charge, on either side of 50% occupancy."""
    ordered = sorted(points)
    fired = [hits / injections >= 0.5 for _, injections, hits in ordered]
    return [(ordered[index][0] + ordered[index + 1][0]) / 2 for index in range(len(ordered) - 1) if fired[index] != fired[index + 1]]


class Trim:
    """Thresholds of every code, the chosen codes and the warnings of one trim; raises TrimError on a channel that cannot be trimmed."""

    def __init__(self, thresholds, target, warnings=(), outside=None):
        self.target = target
        self.thresholds = thresholds  # {channel: {code: threshold_e}}, codes with a 50% point only
        self.outside = outside or {}  # {channel: {code: Outside}}
        self.table = {}  # {channel: (code, threshold_e)}
        self.warnings = list(warnings)
        problems = []
        for channel in sorted(set(thresholds) | set(self.outside)):
            found = thresholds.get(channel, {})
            beyond = self.outside.get(channel, {})
            try:
                code = _chosen(found, beyond, target)
            except ValueError as error:
                problems.append(f"channel {channel}: {error}")
                continue
            self.table[channel] = (code, found[code])
            if beyond:
                self.warnings.append(f"channel {channel}: no 50% point in the scan for {_described(beyond)}, not chosen")
            self.warnings += _order_warnings(channel, found)
            if not min(found.values()) <= target <= max(found.values()):
                self.warnings.append(f"channel {channel}: target {target:g} e is outside its thresholds "
                                     f"({min(found.values()):.1f} to {max(found.values()):.1f} e), code {code} is at the end of the range")
        if problems:
            raise TrimError("\n".join(problems))


def _chosen(found, outside, target):
    """The code of found nearest the target; raises ValueError unless every code of outside must lie farther away."""
    if not found:
        raise ValueError(f"no 50% point in the scan for {_described(outside)}, so no code can be chosen")
    code = nearest_code(found, target)
    if any(bound.least_distance(target) <= abs(found[code] - target) for bound in outside.values()):
        raise ValueError(f"no 50% point in the scan for {_described(outside)}, so code {code} at {found[code]:.1f} e may not be the nearest")
    return code


def _described(outside):
    """'codes 0-1 (occupancy ...) and code 15 (occupancy ...)' for {code: Outside}."""
    groups = {}
    for code, bound in sorted(outside.items()):
        groups.setdefault(str(bound), []).append(code)
    return " and ".join(f"{'code' if len(codes) == 1 else 'codes'} {_ranges(codes)} ({seen})" for seen, codes in groups.items())


def _order_warnings(channel, found):
    ordered = sorted(found)
    steps = [(low, high) for low, high in zip(ordered, ordered[1:]) if found[high] <= found[low]]
    if not steps:
        return []
    if len(steps) == len(found) - 1:
        return [f"channel {channel}: thresholds fall as the code rises, at every step (DAC wired in reverse?)"]
    listed = ", ".join(f"{low} to {high} ({found[low]:.1f} to {found[high]:.1f} e)" for low, high in steps)
    return [f"channel {channel}: thresholds do not rise from code {listed}"]


def trim(rows, target=TARGET_E, codes=CODES, channels=None):
    """Trim of the points of parse_scurves; raises TrimError on a missing code, a falling S-curve or a channel Trim refuses.

    With channels given, the points must cover exactly channels 0 to channels - 1.
    """
    if not math.isfinite(target):
        raise TrimError(f"the target is not finite: {target}")
    curves = {}
    for channel, code, charge, injections, hits in rows:
        curves.setdefault(channel, {}).setdefault(code, []).append((charge, injections, hits))

    problems = []
    if channels is not None:
        absent = [channel for channel in range(channels) if channel not in curves]
        beyond = sorted(channel for channel in curves if channel >= channels)
        if absent:
            problems.append(f"no points for channels {_ranges(absent)}")
        if beyond:
            problems.append(f"channels {_ranges(beyond)} are outside 0 to {channels - 1}")
    warnings = []
    thresholds = {}
    outside = {}
    for channel, found in sorted(curves.items()):
        missing = [code for code in range(codes) if code not in found]
        if missing:
            problems.append(f"channel {channel}: no points for codes {_ranges(missing)}")
            continue
        thresholds[channel] = {}
        for code in range(codes):
            bound = outside_scan(found[code])
            if bound is not None:
                outside.setdefault(channel, {})[code] = bound
                continue
            try:
                thresholds[channel][code] = half_point(found[code])
            except ValueError as error:
                problems.append(f"channel {channel} code {code}: {error}")
                continue
            crossed = crossings(found[code])
            if len(crossed) > 1:
                warnings.append(f"channel {channel} code {code}: occupancy crosses 50% {len(crossed)} times between {crossed[0]:g} and {crossed[-1]:g} e, "
                                f"threshold taken at {thresholds[channel][code]:.1f} e")
    if problems:
        raise TrimError("\n".join(problems))
    return Trim(thresholds, target, warnings, outside)


def _ranges(numbers):
    """'0-3, 7' for [0, 1, 2, 3, 7]."""
    spans = []
    for number in numbers:
        if spans and number == spans[-1][1] + 1:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return ", ".join(f"{low}" if low == high else f"{low}-{high}" for low, high in spans)


def measured_threshold(measure, channel, code, low_e, high_e, steps):
    """Threshold of one code by bisecting the injected charge on a live measurement.

    measure(channel, code, charge_e) returns (injections, hits). Both ends are measured, then
    steps midpoints, so exactly steps + 2 charges. Returns the threshold and the points measured
    as rows of the S-curve format, so the run can be logged and trimmed again from the file.
    A code whose ends are both at or above 50% occupancy, or both below, is outside the scan.
    It is measured at its ends only, and its Outside is returned in place of the threshold.
    """
    rows = []

    def point(charge):
        injections, hits = measure(channel, code, charge)
        try:
            injections = _integer(str(injections), "injections", 1)
            hits = _integer(str(hits), "hits", 0)
            if hits > injections:
                raise ValueError(f"hits {hits} above injections {injections}")
        except ValueError as error:
            raise TrimError(f"channel {channel} code {code} at {charge:g} e: {error}") from None
        rows.append((channel, code, charge, injections, hits))
        return hits / injections

    ends = point(low_e), point(high_e)
    bound = outside_scan([row[2:] for row in rows])
    if bound is not None:
        return bound, rows
    if ends[0] >= 0.5:
        raise TrimError(f"channel {channel} code {code}: occupancy falls from {ends[0]:.2f} at {low_e:g} e to {ends[1]:.2f} at {high_e:g} e as the charge rises")

    low, high = low_e, high_e
    for _ in range(steps):
        middle = (low + high) / 2
        if point(middle) < 0.5:
            low = middle
        else:
            high = middle
    return half_point([row[2:] for row in rows]), rows


def trim_live(measure, channels, target=TARGET_E, codes=CODES, low_e=0.0, high_e=3000.0, steps=12):
    """Trim of the given channels on a live measurement; returns the Trim and every point measured."""
    if not low_e < high_e or steps < 0:
        raise TrimError(f"a bisection needs low_e below high_e and steps of 0 or more: {low_e}, {high_e}, {steps}")
    rows = []
    thresholds = {}
    outside = {}
    for channel in channels:
        thresholds[channel] = {}
        for code in range(codes):
            threshold, points = measured_threshold(measure, channel, code, low_e, high_e, steps)
            rows += points
            if isinstance(threshold, Outside):
                outside.setdefault(channel, {})[code] = threshold
            else:
                thresholds[channel][code] = threshold
    return Trim(thresholds, target, outside=outside), rows


def _write_atomic(path, lines):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        # mkstemp makes the file private to its owner, so give it the mode of an ordinary new file
        umask = os.umask(0)
        os.umask(umask)
        os.fchmod(handle, 0o666 & ~umask)
        with os.fdopen(handle, "w", encoding="utf-8", newline="") as stream:
            for line in lines:
                stream.write(line + "\n")
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def write_table(path, result):
    """Writes the code table of a Trim, whole or not at all."""
    rows = (f"{channel},{code},{threshold:.1f}" for channel, (code, threshold) in sorted(result.table.items()))
    _write_atomic(path, itertools.chain([f"# target_e={result.target:.10g}", "channel,code,threshold_e"], rows))


def write_scurves(path, rows):
    """Writes points in the S-curve format, whole or not at all."""
    lines = (f"{channel},{code},{charge!r},{injections},{hits}" for channel, code, charge, injections, hits in rows)
    _write_atomic(path, itertools.chain([",".join(COLUMNS)], lines))


def read_table(path):
    """(target_e, {channel: (code, threshold_e)}) from a code table."""
    lines = Path(path).read_text(encoding="utf-8").splitlines()
    if len(lines) < 2 or not lines[0].startswith("# target_e=") or lines[1] != "channel,code,threshold_e":
        raise TrimError(f"{path}: not a code table")
    table = {}
    try:
        for line in lines[2:]:
            channel, code, threshold = line.split(",")
            table[int(channel)] = (int(code), float(threshold))
        return float(lines[0].partition("=")[2]), table
    except ValueError as error:
        raise TrimError(f"{path}: not a code table ({error})") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m taypix.trim", description="Trim code of every channel from S-curves.")
    parser.add_argument("scurves", help="S-curve CSV: channel,code,charge_e,injections,hits")
    parser.add_argument("--target", type=float, default=TARGET_E, help="threshold to aim at, in electrons (default %(default)g)")
    parser.add_argument("--codes", type=int, default=CODES, help="number of trim codes (default %(default)d)")
    parser.add_argument("--channels", type=int, help="number of channels the file must cover, from channel 0")
    parser.add_argument("--out", required=True, help="code table to write")
    options = parser.parse_args(arguments)
    if options.codes < 1:
        parser.error("--codes must be 1 or more")
    if options.channels is not None and options.channels < 1:
        parser.error("--channels must be 1 or more")

    try:
        result = trim(read_scurves(options.scurves, options.codes), options.target, options.codes, options.channels)
        write_table(options.out, result)
    except (TrimError, OSError, UnicodeDecodeError) as error:
        print(f"trim: refused, the code table was not written:\n{error}", file=sys.stderr)
        return 1

    for warning in result.warnings:
        print(f"trim: warning: {warning}", file=sys.stderr)
    chosen = [threshold for _, threshold in result.table.values()]
    spread = math.sqrt(sum((value - options.target) ** 2 for value in chosen) / len(chosen))
    print(f"{len(chosen)} channels trimmed to {options.target:g} e, {spread:.1f} e rms about the target, table in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
