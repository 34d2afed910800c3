import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taypix.codes import estimated_code, interpolated, nearest_code  # noqa: E402

FIRING_E = 1000
CODES = 16
MID_CODE = 8
COARSE_CODES = (0, MID_CODE, CODES - 1)
FINE_WINDOW_V = 0.006
FIRING_SPAN_E = 160
FIRING_STEPS = 8
WIDE_BRACKET_E = (0, 2500)
WIDE_STEPS = 11

STIMULUS = """
.param qinj=1000 tinj=20n
VCLK clk 0 0
VRST rst_n 0 {vdd}
VEN en 0 {vdd}
VINJ inj 0 {vdd}
VCALH vcal_hi_src 0 pwl(0 0.3 {tinj-0.1n} 0.3 {tinj+0.1n} {0.3+qinj*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo 0 0.2
"""

# CONTROL BLOCKS
# Each run starts from the operating point and prints the baseline, so the three runs of a
# sample can be shown to carry the same mismatch draw.
START = """
.control
set num_threads=1
op
let baseline = v(xch.out)
let baseline_offset = v(xch.out) - v(vref)
print baseline baseline_offset
"""

# The charge that flows through C_inj, against the 1000 e the bench asked for, is this sample's
# injection error; every threshold is printed in true charge and, as "_nominal", in the asked charge.
GAIN = """
save all @c.xch.xinj.xcinj.c1[i]
tran 0.05n 60n
meas tran base find v(xch.out) at=19n
meas tran peak min v(xch.out) from=20n to=60n
meas tran charge_c integ @c.xch.xinj.xcinj.c1[i] from=19n to=60n
let gain = (base - peak)/1000
let charge_ratio = abs(charge_c)/(1000*1.602177e-19)
print gain charge_ratio
save all
"""

# VTH climbs from tramp0 to tramp1 with the CSA at rest; how far it climbed from its own
# level when COMP flips is the threshold in volts.
RAMP = """
alterparam code = {code}
alterparam tramp0 = 1u
alterparam tramp1 = {end}
alterparam vramp0 = {start_v}
alterparam vramp1 = {end_v}
reset
tran {step} {end}
meas tran vnominal_{code} find v(vth) at=0.9u
meas tran vtrip_{code} find v(vth) when v(xch.comp)=0.8 rise=1 from=1.01u
"""

# IN-TIME FIRING
# The charge arrives at 5 ns, 5 ns after a CLK edge, and the crossing ends 20 ns later; a rise of COMP
# counts only within 19 ns of the arrival, which leaves the HIT flop its setup time.
FIRING = """
alterparam code = {code}
alterparam tinj = 5n
set lo = {low}
set hi = {high}
repeat {steps}
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alterparam qinj = $midv
  reset
  tran 0.05n 24.5n
  meas tran cmax max v(xch.comp) from=5n to=24n
  if cmax gt 0.8
    set hi = "$midv"
  else
    set lo = "$midv"
  end
end
let fire_low = $lo
let fire_high = $hi
print fire_low fire_high
"""

END = """
.endc
"""


def deck(environment, control):
    """The sample's deck: the given cells inside the channel, on the benches' own setup."""
    setup = (ROOT / "benches/setup.spice").read_text()
    rig = (ROOT / "benches/rig.spice").read_text()
    body = setup.replace(".include blocks.spice", f'.include "{environment["SIGNOFF_NETLIST"]}"\n.include "{ROOT}/circuits/channel.spice"')
    body = re.sub(r"(?m)^\.include (column|thresholds)\.spice", lambda match: f'.include "{ROOT}/benches/{match[1]}.spice"', body)
    rig = rig.replace(".include setup.spice", "")
    corner = f".param vdd={environment['SIGNOFF_VDD']} pvt={environment.get('SIGNOFF_PVT', '0')}"
    return "\n".join([f"* trim sample {environment.get('SIGNOFF_SEED', '')}", f'.include "{environment["SIGNOFF_HEADER"]}"',
                      body, rig, STIMULUS, control, corner, ".end", ""])


def values(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    numbers = []
    for word in found:
        try:
            numbers.append(float(word))
        except ValueError:
            raise RuntimeError(f"{name} is not a number: {word}") from None
    return numbers


def single(log, name):
    found = values(log, name)
    if len(found) != 1:
        raise RuntimeError(f"expected one {name}, found {len(found)}")
    return found[0]


def target(pvt, text=None):
    """The operating-point target in electrons of corner index pvt, from the tuned table."""
    text = (ROOT / "benches/thresholds.spice").read_text() if text is None else text
    found = re.findall(rf"\btarget_{int(pvt)}=([-+\d.eE]+)", text)
    if len(found) != 1:
        raise RuntimeError(f"the threshold table has no single target_{pvt}")
    return float(found[0])


def ramp(code, start_v, end_v, rate):
    """A ramp control block from start_v to end_v above VTH at rate V/s, starting at 1 us."""
    end = 1e-6 + (end_v - start_v) / rate
    return RAMP.format(code=code, start_v=f"{start_v:.6f}", end_v=f"{end_v:.6f}", end=f"{end:.4e}", step="20n" if rate < 1e4 else "5n")


def ramp_thresholds(log, codes, gain):
    """{code: threshold in electrons} from the ramps of the given codes."""
    table = {}
    for code in codes:
        table[code] = (single(log, f"vtrip_{code}") - single(log, f"vnominal_{code}")) / gain
    return table


def bracketed(log, low, high):
    """The firing threshold from a bisection between low and high, or None where it stopped at an end."""
    found_low, found_high = single(log, "fire_low"), single(log, "fire_high")
    if not low <= found_low < found_high <= high:
        raise RuntimeError(f"the bisection left its bracket: {found_low} to {found_high} outside {low} to {high}")
    if abs(found_low - low) < 1e-3 or abs(found_high - high) < 1e-3:
        return None
    return (found_low + found_high) / 2


class Sample:
    def __init__(self, environment):
        self.environment = environment
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.baseline = None
        self.runs = 0

    def run(self, control):
        """Runs one deck and returns its log; every run must start from the same baseline."""
        self.runs += 1
        path = self.folder / f"trim{self.runs}.sp"
        path.write_text(deck(self.environment, START + control + END))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=self.folder)
        log = done.stdout + done.stderr
        (self.folder / f"trim{self.runs}.log").write_text(log)
        if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout):
            raise RuntimeError(f"ngspice failed; see {self.folder / f'trim{self.runs}.log'}")
        baseline = single(log, "baseline")
        if self.baseline is None:
            self.baseline = baseline
        elif abs(baseline - self.baseline) > 1e-6:
            raise RuntimeError(f"run {self.runs} starts from another baseline ({baseline} against {self.baseline}), so its mismatch differs")
        return log


def firing(sample, code, guess):
    """In-time firing threshold of a code in asked charge, bisected around guess, then once over
    WIDE_BRACKET_E; (threshold, clipped), where a code that fires at the bracket's bottom or not
    by its top is given that end and clipped is true."""
    for low, high, steps in ((guess - FIRING_SPAN_E, guess + FIRING_SPAN_E, FIRING_STEPS), (*WIDE_BRACKET_E, WIDE_STEPS)):
        low, high = round(low, 1), round(high, 1)
        log = sample.run(FIRING.format(code=code, low=f"{low:.1f}", high=f"{high:.1f}", steps=steps))
        found = bracketed(log, low, high)
        if found is not None:
            return found, False
    return (float(WIDE_BRACKET_E[0]) if single(log, "fire_high") < WIDE_BRACKET_E[1] else float(WIDE_BRACKET_E[1])), True


def production_code(measure, predicted, target):
    """The code whose firing threshold lies nearest target, and every threshold measured on the way.

    measure(code) gives a code's firing threshold and predicted is {code: estimate} for every code.
    Thresholds rise with the code, so once the nearest measured code has its neighbour on the far
    side of the target measured, no other code can be nearer.
    """
    measured = {}
    code = nearest_code(predicted, target)
    while code not in measured:
        measured[code] = measure(code)
        best = nearest_code(measured, target)
        step = 1 if measured[best] < target else -1
        code = best + step if 0 <= best + step < CODES else best
        if code in measured:
            code = best
    return nearest_code(measured, target), measured


def main():
    sample = Sample(os.environ)
    aim = target(os.environ.get("SIGNOFF_PVT", "0"))

    # COARSE THRESHOLDS
    # 40 mV/us over the whole range at three codes, to place the fine ramps.
    log = sample.run(GAIN + "".join(ramp(code, -0.04, 0.088, 4e4) for code in COARSE_CODES))
    gain = single(log, "gain")
    ratio = single(log, "charge_ratio")
    if gain <= 0:
        raise RuntimeError(f"the charge gain is not positive: {gain}")
    if not 0.8 < ratio < 1.2:
        raise RuntimeError(f"the charge through C_inj is {ratio:.4f} times the charge asked for")
    coarse = ramp_thresholds(log, COARSE_CODES, gain)

    # FINE THRESHOLDS
    # 4 mV/us over 12 mV around each coarse estimate, which lands within 0.1 mV of the DC trip point.
    # Thresholds rise with the code, so the nearest code is final once both neighbours are measured.
    guess = estimated_code(coarse, aim, CODES)
    fine = {}
    wanted = {code for code in (guess - 1, guess, guess + 1, MID_CODE) if 0 <= code < CODES}
    while wanted:
        blocks = [ramp(code, interpolated(coarse, code) * gain - FINE_WINDOW_V, interpolated(coarse, code) * gain + FINE_WINDOW_V, 4e3)
                  for code in sorted(wanted)]
        fine.update(ramp_thresholds(sample.run("".join(blocks)), sorted(wanted), gain))
        code = nearest_code(fine, aim)
        wanted = {number for number in (code - 1, code + 1) if 0 <= number < CODES and number not in fine}

    # FIRING AT MID-CODE
    # The nominal channel fires at FIRING_E where its operating-point threshold is the target, so
    # each search starts around the same gap above this sample's threshold.
    gap = FIRING_E - aim
    fired, clipped = {}, set()

    def measure(number, guess):
        if number not in fired:
            fired[number], at_end = firing(sample, number, guess)
            if at_end:
                clipped.add(number)
        return fired[number]

    measure(MID_CODE, fine[MID_CODE] + gap)

    # PRODUCTION TRIM
    # Codes are chosen as a probe station chooses them, on the in-time firing threshold in asked
    # charge, nearest FIRING_E. This sample's own firing excess at mid-code places the searches.
    excess = fired[MID_CODE] - fine[MID_CODE]
    predicted = {number: fine.get(number, interpolated(coarse, number)) + excess for number in range(CODES)}
    production, _ = production_code(lambda number: measure(number, predicted[number]), predicted, FIRING_E)

    # FIRING AT THE OPERATING-POINT CODE
    measure(code, predicted[code])

    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"baseline_mv = {single(log, 'baseline_offset') * 1e3:.4f}")
    print(f"charge_ratio = {ratio:.5f}")
    for number in COARSE_CODES:
        print(f"coarse_code{number}_e = {coarse[number] * ratio:.2f}")
    print(f"lsb_e = {(coarse[CODES - 1] - coarse[0]) * ratio / (CODES - 1):.3f}")
    print(f"range_below_mid_e = {(coarse[MID_CODE] - coarse[0]) * ratio:.2f}")
    print(f"range_above_mid_e = {(coarse[CODES - 1] - coarse[MID_CODE]) * ratio:.2f}")
    print(f"target_e = {aim:.2f}")
    print(f"code = {code}")
    print(f"code_at_end = {int(code in (0, CODES - 1))}")
    print(f"untrimmed_e = {fine[MID_CODE] * ratio:.3f}")
    print(f"untrimmed_nominal_e = {fine[MID_CODE]:.3f}")
    print(f"trimmed_e = {fine[code] * ratio:.3f}")
    print(f"trimmed_nominal_e = {fine[code]:.3f}")
    print(f"fired_untrimmed_e = {fired[MID_CODE] * ratio:.2f}")
    print(f"fired_untrimmed_nominal_e = {fired[MID_CODE]:.2f}")
    print(f"fired_untrimmed_over_range = {fired[MID_CODE] / (coarse[CODES - 1] - coarse[MID_CODE]):.4f}")
    print(f"fired_trimmed_e = {fired[code] * ratio:.2f}")
    print(f"fired_trimmed_nominal_e = {fired[code]:.2f}")
    print(f"fired_minus_target_e = {fired[code] - FIRING_E:.2f}")
    print(f"production_code = {production}")
    print(f"production_code_at_end = {int(production in (0, CODES - 1))}")
    print(f"production_e = {fired[production] * ratio:.2f}")
    print(f"production_nominal_e = {fired[production]:.2f}")
    print(f"production_codes_searched = {len(fired)}")
    print(f"codes_clipped = {len(clipped)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError) as error:
        sys.exit(f"trim: {error}")
