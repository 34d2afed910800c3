"""Writes the S-curve cases of tests/test_trim.py: python3 tests/cases/trim_generate.py."""

import math
import random
from pathlib import Path

NOISE_E = 120.0  # about the channel's ENC
CHARGES = [50.0 * step for step in range(51)]
SCAN_FROM_700 = [700.0 + 20 * step for step in range(91)]  # to 2500 e
SCAN_UP_TO_1300 = [20.0 * step for step in range(66)]
INJECTIONS = 100
SILENT = math.inf  # no hit at any charge, as from a comparator that sits high at rest
NOISY = -math.inf  # a hit at every charge

# known thresholds in electrons, one a code
RISING = {
    0: [300 + 50 * code for code in range(16)],  # code 14 sits on 1000 e
    1: [437.7 + 61.3 * code for code in range(16)],  # code 9 at 989.4 e, code 10 at 1050.7 e
    2: [713.1 + 47.2 * code for code in range(16)],  # code 6 at 996.3 e
}
REVERSED = {
    0: [1520.4 - 55.8 * code for code in range(16)],  # code 9 at 1018.2 e, code 10 at 962.4 e
    1: [600 + 50 * code for code in range(8)] + [1050, 1000] + [600 + 50 * code for code in range(10, 16)],  # codes 8 and 9 swapped
}
TWO_CODES = {
    0: [985, 1020],
    1: [1020, 985],
    2: [970, 1020],
    3: [1020, 970],
}

# codes without a 50% point between 0 and 2500 e (and up to 3000 e in channels 0 and 1), far from the target
OUTSIDE = {
    0: [SILENT, SILENT] + [300 + 50 * code for code in range(2, 16)],  # code 14 sits on 1000 e
    1: [NOISY] + [437.7 + 61.3 * code for code in range(1, 14)] + [3200, 3300],  # code 9 at 989.4 e
    2: [100 + 50 * code for code in range(10)] + [SILENT] * 6,  # code 9 at 550 e
    3: [2700] + [1520.4 - 55.8 * code for code in range(1, 16)],  # code 9 at 1018.2 e
    4: [600 + 50 * code for code in range(8)] + [1050, SILENT, 1000] + [600 + 50 * code for code in range(11, 16)],  # code 10 on 1000 e
}

# one code without a 50% point and one 10 e either side of 300 e from the target, in both orders
BOUND_FROM_700 = {  # codes at 300 e fire at every charge of SCAN_FROM_700
    0: [300, 1290],
    1: [1310, 300],
    2: [300, 1310],
    3: [1290, 300],
    4: [300, 2700],
}
BOUND_UP_TO_1300 = {  # codes at 1700 e stay below 50% across SCAN_UP_TO_1300
    0: [1700, 710],
    1: [690, 1700],
    2: [1700, 690],
    3: [710, 1700],
    4: [SILENT, NOISY],
}


def occupancy(charge, threshold, noise=NOISE_E):
    return 0.5 * (1 + math.erf((charge - threshold) / (math.sqrt(2) * noise)))


def scurves(channels, gain=1.0, injections=INJECTIONS, seed=None, charges=CHARGES):
    """S-curve CSV text of channels {channel: [threshold of each code]}.

    The charge column is gain times the charge injected, as a DAQ with a miscalibrated
    injection would record it. Without a seed the hits are rounded, with one they are drawn.
    """
    draw = random.Random(seed) if seed is not None else None
    lines = [f"# written by tests/cases/trim_generate.py, gain {gain:g}, noise {NOISE_E:g} e",
             "channel,code,charge_e,injections,hits"]
    for channel, thresholds in channels.items():
        for code, threshold in enumerate(thresholds):
            for charge in charges:
                chance = occupancy(charge, threshold)
                if draw is None:
                    hits = round(injections * chance)
                else:
                    hits = sum(draw.random() < chance for _ in range(injections))
                lines.append(f"{channel},{code},{gain * charge:g},{injections},{hits}")
    return "\n".join(lines) + "\n"


def cases():
    return {
        "trim_erf.csv": scurves(RISING),
        "trim_gain_double.csv": scurves(RISING, gain=2.0),
        "trim_reversed.csv": scurves(REVERSED),
        "trim_two_codes.csv": scurves(TWO_CODES),
        "trim_drawn.csv": scurves({0: RISING[1]}, injections=1000, seed=1),
        "trim_outside.csv": scurves(OUTSIDE),
        "trim_bound_from_700.csv": scurves(BOUND_FROM_700, charges=SCAN_FROM_700),
        "trim_bound_up_to_1300.csv": scurves(BOUND_UP_TO_1300, charges=SCAN_UP_TO_1300),
    }


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name, text in cases().items():
        (folder / name).write_text(text)
