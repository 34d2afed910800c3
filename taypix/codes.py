import math


def nearest_code(thresholds, target):
    """The code whose threshold lies nearest the target; the lower code wins a tie.

    thresholds holds one threshold in electrons for each code, from code 0 upward.
    """
    values = list(thresholds)
    if not values:
        raise ValueError("no thresholds")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"thresholds must be finite numbers: {values}")
    return min(range(len(values)), key=lambda code: (abs(values[code] - target), code))


def lsb(thresholds):
    """Mean step between neighbouring codes, in the unit of the thresholds."""
    values = list(thresholds)
    if len(values) < 2:
        raise ValueError("an LSB needs two codes or more")
    return (values[-1] - values[0]) / (len(values) - 1)
