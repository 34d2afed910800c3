import math


def _finite(values):
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise ValueError(f"thresholds must be finite numbers: {values}")


def nearest_code(thresholds, target):
    """The code whose threshold lies nearest the target; the lower code wins a tie.

    thresholds is a list with one threshold in electrons for each code from code 0 upward,
    or a mapping {code: threshold} of the codes that were measured.
    """
    table = dict(thresholds) if isinstance(thresholds, dict) else dict(enumerate(thresholds))
    if not table:
        raise ValueError("no thresholds")
    _finite(list(table.values()))
    return min(table, key=lambda code: (abs(table[code] - target), code))


def lsb(thresholds):
    """Mean step between neighbouring codes, in the unit of the thresholds."""
    values = list(thresholds)
    if len(values) < 2:
        raise ValueError("an LSB needs two codes or more")
    _finite(values)
    return (values[-1] - values[0]) / (len(values) - 1)


def interpolated(known, code):
    """Threshold of a code on the straight lines through the measured codes in known.

    Between two measured codes the line joins them, and outside them it extends the nearest pair.
    """
    points = sorted(known.items())
    if len(points) < 2:
        raise ValueError("a line needs two measured codes or more")
    _finite([value for _, value in points])
    pair = next(((left, right) for left, right in zip(points, points[1:]) if code <= right[0]), points[-2:])
    (code_a, value_a), (code_b, value_b) = pair
    return value_a + (value_b - value_a) * (code - code_a) / (code_b - code_a)


def estimated_code(known, target, codes=16):
    """The code that the lines through the measured codes put nearest the target, within 0 to codes - 1."""
    return min(range(codes), key=lambda code: (abs(interpolated(known, code) - target), code))
