"""Writes the S-curve cases of tests/test_trim.py: python3 tests/cases/trim_generate.py."""

import math
import random
from pathlib import Path

NOISE_E = 120.0  # about the channel's ENC
CHARGES = [50.0 * step for step in range(51)]
INJECTIONS = 100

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


def occupancy(charge, threshold, noise=NOISE_E):
    return 0.5 * (1 + math.erf((charge - threshold) / (math.sqrt(2) * noise)))


def scurves(channels, gain=1.0, injections=INJECTIONS, seed=None):
    """S-curve CSV text of channels {channel: [threshold of each code]}.

    The charge column is gain times the charge injected, as a DAQ with a miscalibrated
    injection would record it. Without a seed the hits are rounded, with one they are drawn.
    """
    draw = random.Random(seed) if seed is not None else None
    lines = [f"# written by tests/cases/trim_generate.py, gain {gain:g}, noise {NOISE_E:g} e",
             "channel,code,charge_e,injections,hits"]
    for channel, thresholds in channels.items():
        for code, threshold in enumerate(thresholds):
            for charge in CHARGES:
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
    }


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name, text in cases().items():
        (folder / name).write_text(text)
