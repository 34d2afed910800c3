import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches/trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

CODES = trim.CODES
MID_CODE = trim.MID_CODE
CHARGE_E = 1000
LARGE_E = 8000
ARRIVAL_NS = 20.0
LEAKAGE_NA = 20.0
OVERDRIVES_MV = (1, 2, 4, 8, 16)
COARSE_STEP_V = 5e-4
FINE_STEP_V = 2.5e-5
FINE_WINDOW_V = 1e-3
FIRING_SPAN_E = 80
FIRING_STEPS = 7
SIDE_CODES = (4, 12)
SIDE_BRACKET_E = (-500, 2500)
MODEL_SOURCES = ("model/channel_model.sv", "model/threshold_bench.sv", "rtl/hit_logic.sv")

# CSA WAVEFORMS IN THE CHANNEL
# The baseline is taken without leakage as well, for the model's leakage shift.
PULSES = """
alterparam ileak = 0
reset
op
let baseline_zero = v(xch.out)
print baseline_zero
alterparam ileak = {ileak}
alterparam qinj = {charge}
reset
tran 0.02n 100n
wrdata {folder}/pulse_small.txt v(xch.out)
alterparam qinj = {large}
reset
tran 0.05n 140n
wrdata {folder}/pulse_large.txt v(xch.out)
"""

# DISCRIMINATOR BLOCK
# Preamp, trim DAC and comparator as in the channel, loaded by the hit logic, with the CSA output
# replaced by a source behind the follower's output resistance.
DISCRIMINATOR = """* model discriminator block
.include "{header}"
.include "{netlist}"
.include "{root}/benches/column.spice"
.include "{root}/benches/thresholds.spice"

.param vdd={vdd} pvt={pvt} vstart=1 tramp=100n code={code}
.param baseline={baseline:.6f} cdec=1p

VDD vdd 0 {{vdd}}
VDDC vddc 0 {{vdd}}
XCOL vb_load vb_boost vb_sf vb_kn vb_kp vb_stand vb_slow vb_pre vb_dac vb_comp vb_buf vddc 0 column
VVTH vth_src 0 {{vth}}
RVTH vth_src vth 10k
CVTH vth 0 1p

* about 1/gm of the CSA's follower
VIN vin_src 0 dc {{baseline}} pwl({pwl})
RIN vin_src vin 12k
CWOUT vin 0 3f

XPRE vin vth sig th vb_pre vb_dac vdd 0 preamp
XDAC t0 t1 t2 t3 sig th vb_dac vdd 0 trim_dac
XCMP sig th comp vb_comp vdd 0 comparator
XHIT comp 0 vdd vdd hit vdd 0 hit_logic
XHITLOAD hit 0 0 vddc vddc hit_load sky130_fd_sc_hd__inv_1
CWSIG sig 0 2f
CWTH th 0 2f
CWCMP comp 0 3f

VT0 t0_src 0 {{vdd*(floor(code)-2*floor(code/2))}}
VT1 t1_src 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
VT2 t2_src 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
VT3 t3_src 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
RT0 t0_src t0 1k
RT1 t1_src t1 1k
RT2 t2_src t2 1k
RT3 t3_src t3 1k

.control
set num_threads=1
{control}
.endc
.end
"""

# The input falls from just above the baseline, the way a CSA pulse moves it, and the first rise of
# COMP gives each code's trip level. The code is set with alter, since a reset reloads the kit.
SET_CODE = """alter vt0 dc = {t0}
alter vt1 dc = {t1}
alter vt2 dc = {t2}
alter vt3 dc = {t3}
"""

SWEEP = SET_CODE + """dc vin {start:.6f} {stop:.6f} {step:.6f}
meas dc trip_{code} when v(comp)={half} rise=1
"""

# STEP RESPONSES
# One transient holds every step, each from the baseline and back, 150 ns apart. The first stays
# short of the trip level and gives the preamp's pole from SIG - TH.
STEPS = """tran 0.05n {end}n
let split = v(sig) - v(th)
meas tran split_start find split at={arrival}n
meas tran split_end find split at={settled}n
let split_63 = split_start + 0.632*(split_end - split_start)
meas tran pole_cross when split=split_63 cross=1 from={arrival}n
{measures}
"""

STEP_MEASURE = "meas tran rise_{name} when v(comp)={half} rise=1 from={start}n to={stop}n\n"

SPACING_NS = 150.0
HOLD_NS = 60.0


def code_levels(code, vdd):
    return {f"t{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}


# WAVEFORM FILES

def waveform(path):
    """(times, values) from a two-column wrdata file; garbled or short files fail."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"no waveform {path}: {error}") from None
    times, values = [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise RuntimeError(f"garbled line in {path}: {line!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            if times:
                raise RuntimeError(f"garbled line in {path}: {line!r}") from None
            continue
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RuntimeError(f"non-finite sample in {path}: {line!r}")
        if times and time < times[-1]:
            raise RuntimeError(f"time runs backwards in {path} at {time}")
        times.append(time)
        values.append(value)
    if len(times) < 20:
        raise RuntimeError(f"{path} holds {len(times)} samples")
    return times, values


def crossing_after(times, values, level, start):
    """First time after index start where values fall through level, interpolated."""
    for index in range(max(start, 1), len(times)):
        if values[index - 1] >= level > values[index]:
            share = (values[index - 1] - level) / (values[index - 1] - values[index])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise RuntimeError(f"the pulse never falls through {level:.4g} V")


# PULSE PARAMETERS

def shape(time, rise, decay):
    """The double exponential of unit charge, in units of its input step."""
    return decay / (decay - rise) * (math.exp(-time / decay) - math.exp(-time / rise))


def peak_time(rise, decay):
    return rise * decay / (decay - rise) * math.log(decay / rise)


def deviation_of(times, values, arrival_s):
    before = [value for time, value in zip(times, values) if arrival_s - 5e-9 <= time < arrival_s - 0.2e-9]
    if len(before) < 3:
        raise RuntimeError("no baseline before the charge arrives")
    baseline = sum(before) / len(before)
    deviation = [baseline - value for value in values]
    after = [value for time, value in zip(times, deviation) if time >= arrival_s]
    if not after or max(after) <= -min(after):
        raise RuntimeError("the CSA output does not fall after the charge arrives")
    return baseline, deviation


def pulse_parameters(times, values, arrival_s, charge_e):
    """Baseline, charge gain and peak time of a CSA output pulse that falls from its baseline."""
    baseline, deviation = deviation_of(times, values, arrival_s)
    after = [index for index, time in enumerate(times) if time >= arrival_s]
    peak_index = max(after, key=lambda index: deviation[index])
    return {
        "baseline_v": baseline,
        "gain_v_per_e": deviation[peak_index] / charge_e,
        "peak_ns": (times[peak_index] - arrival_s) * 1e9,
    }


def fit_shape(times, values, arrival_s, charge_e):
    """Rise and decay time constants, dead time and gain of the double exponential that best fits
    the part of the pulse above 40% of its peak, which is what a charge near threshold fires on."""
    baseline, deviation = deviation_of(times, values, arrival_s)
    start = next((index for index, time in enumerate(times) if time >= arrival_s), None)
    if start is None:
        raise RuntimeError("the waveform ends before the charge arrives")
    peak = max(deviation[start:])
    if peak <= 0:
        raise RuntimeError(f"the pulse does not leave the baseline ({peak} V)")
    points = [((times[index] - arrival_s) * 1e9, deviation[index]) for index in range(start, len(times))
              if deviation[index] >= 0.4 * peak]
    points = points[::max(1, len(points) // 120)]
    if len(points) < 10:
        raise RuntimeError("too few samples on the pulse")

    def error(rise, decay, dead):
        model = [shape(time - dead, rise, decay) if time > dead else 0.0 for time, _ in points]
        norm = sum(value * value for value in model)
        if norm == 0:
            return math.inf, 0.0
        amplitude = sum(value * sample for value, (_, sample) in zip(model, points)) / norm
        return sum((amplitude * value - sample) ** 2 for value, (_, sample) in zip(model, points)), amplitude

    centre = (1.0, 5.0, 1.5)
    spans = (1.5, 1.5, 1.5)
    best = None
    for _ in range(8):
        for rise_step in range(-5, 6):
            for decay_step in range(-5, 6):
                for dead_step in range(-5, 6):
                    rise = centre[0] * math.exp(spans[0] * rise_step / 5)
                    decay = centre[1] * math.exp(spans[1] * decay_step / 5)
                    dead = max(0.0, centre[2] + spans[2] * dead_step / 5)
                    if abs(decay - rise) < 1e-3 * decay:
                        continue
                    found, amplitude = error(rise, decay, dead)
                    if best is None or found < best[0]:
                        best = (found, rise, decay, dead, amplitude)
        centre = best[1:4]
        spans = tuple(span * 0.4 for span in spans)
    _, rise, decay, dead, amplitude = best
    if rise > decay:
        rise, decay = decay, rise
    top = amplitude * shape(peak_time(rise, decay), rise, decay)
    residual = math.sqrt(best[0] / len(points)) / peak
    return {"tau_rise_ns": rise, "tau_decay_ns": decay, "dead_ns": dead, "gain_v_per_e": top / charge_e,
            "fit_residual": residual}


def return_slew(times, values, arrival_s):
    """The large pulse's mean return rate in V/ns, from its peak down to 10% of it."""
    baseline, deviation = deviation_of(times, values, arrival_s)
    start = next(index for index, time in enumerate(times) if time >= arrival_s)
    peak_index = max(range(start, len(times)), key=lambda index: deviation[index])
    peak = deviation[peak_index]
    if peak <= 0:
        raise RuntimeError(f"the large pulse does not leave the baseline ({peak} V)")
    end = crossing_after(times, deviation, 0.1 * peak, peak_index)
    return 0.9 * peak / ((end - times[peak_index]) * 1e9)


# DAC TRANSFER

def dac_transfer(trips, baseline):
    """Threshold in V per code (baseline minus trip level), the end-point LSB and the largest DNL."""
    if sorted(trips) != list(range(CODES)):
        raise RuntimeError(f"trip levels for codes {sorted(trips)}, not 0 to {CODES - 1}")
    levels = [baseline - trips[code] for code in range(CODES)]
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise RuntimeError(f"the threshold does not rise with the code (LSB {lsb} V)")
    dnl = max(abs((levels[code + 1] - levels[code]) / lsb - 1) for code in range(CODES - 1))
    return levels, lsb, dnl


# DISCRIMINATOR TIMING

def area_crossing_ns(overdrive, rest, pole_ns, area):
    """Time after a step from -rest to overdrive at which the preamp-filtered overdrive has
    integrated to area (V ns), counted from the step; the integral starts where it turns positive."""
    start = pole_ns * math.log((overdrive + rest) / overdrive)

    def integral(time):
        filtered = overdrive - (overdrive + rest) * math.exp(-time / pole_ns)
        return overdrive * (time - start) - pole_ns * filtered

    low, high = start, start + 10 * area / overdrive + 10 * pole_ns
    for _ in range(100):
        middle = (low + high) / 2
        if integral(middle) < area:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_discriminator(delays_ns, rest, pole_ns):
    """Area (V ns) and fixed delay (ns) that best give the measured step delays {overdrive V: ns}."""
    if len(delays_ns) < 3:
        raise RuntimeError("too few step delays to fit")

    def residual(area):
        fitted = {overdrive: area_crossing_ns(overdrive, rest, pole_ns, area) for overdrive in delays_ns}
        offset = sum(delays_ns[overdrive] - fitted[overdrive] for overdrive in delays_ns) / len(delays_ns)
        return sum((delays_ns[overdrive] - fitted[overdrive] - offset) ** 2 for overdrive in delays_ns), offset

    best = None
    for exponent in range(-600, 201):
        area = 10 ** (exponent / 100) * 1e-3
        error, offset = residual(area)
        if best is None or error < best[0]:
            best = (error, area, offset)
    _, area, offset = best
    return area, offset


# RUNS

def block_environment(folder):
    """The start-up settings for the block decks, without the HSPICE compatibility mode.

    In that mode each point of the DC sweep takes about 20 times longer (60 s against 3 s for one
    code at tt), which would put the bench over its time. The devices and the channel runs are unchanged."""
    environment = dict(os.environ)
    source = environment.get("SPICE_USERINIT_DIR")
    if source and (Path(source) / ".spiceinit").is_file():
        target = folder / "block_init"
        target.mkdir(exist_ok=True)
        lines = (Path(source) / ".spiceinit").read_text().splitlines()
        (target / ".spiceinit").write_text("\n".join(line for line in lines if "ngbehavior" not in line) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(target)
    return environment


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, stdin=subprocess.DEVNULL,
                          env=block_environment(folder))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout):
        raise RuntimeError(f"ngspice failed; see {folder / name}.log")
    return log


def discriminator(environment, control, baseline, levels=()):
    """The discriminator deck; VIN steps down by each of levels in turn, SPACING_NS apart."""
    points = [(0.0, baseline)]
    for index, level in enumerate(levels):
        start = ARRIVAL_NS + index * SPACING_NS
        points += [(start, baseline), (start + 0.2, baseline - level), (start + HOLD_NS, baseline - level), (start + HOLD_NS + 0.2, baseline)]
    pwl = " ".join(f"{time:.2f}n {level:.6f}" for time, level in points)
    return DISCRIMINATOR.format(header=environment["SIGNOFF_HEADER"], netlist=environment["SIGNOFF_NETLIST"], root=ROOT,
                                vdd=environment["SIGNOFF_VDD"], pvt=environment.get("SIGNOFF_PVT", "0"), code=MID_CODE,
                                baseline=baseline, pwl=pwl, control=control)


def transistor_firing(sample, code, guess, wide):
    """Firing threshold of the transistor channel at a code, first near the model's guess, then over
    wide in 2 e or less; None when it lies outside wide."""
    for low, high, steps in ((guess - FIRING_SPAN_E, guess + FIRING_SPAN_E, FIRING_STEPS), (*wide, math.ceil(math.log2((wide[1] - wide[0]) / 2.0)))):
        low, high = round(low, 1), round(high, 1)
        fired = trim.bracketed(sample.run(trim.FIRING.format(code=code, low=f"{low:.1f}", high=f"{high:.1f}", steps=steps)), low, high)
        if fired is not None:
            return fired
    return None


def parameter_file(parameters):
    lines = [f"localparam real {name.upper()} = {value:.9g};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    half = f"{vdd / 2:.4f}"
    sample = trim.Sample(environment)

    # CSA PULSES
    log = sample.run(PULSES.format(ileak=f"{LEAKAGE_NA:g}n", charge=CHARGE_E, large=LARGE_E, folder=folder))
    baseline = trim.single(log, "baseline")
    baseline_zero = trim.single(log, "baseline_zero")
    small = pulse_parameters(*waveform(folder / "pulse_small.txt"), ARRIVAL_NS * 1e-9, CHARGE_E)
    fitted = fit_shape(*waveform(folder / "pulse_small.txt"), ARRIVAL_NS * 1e-9, CHARGE_E)
    gain = small["gain_v_per_e"]
    slew = return_slew(*waveform(folder / "pulse_large.txt"), ARRIVAL_NS * 1e-9)

    # DAC TRANSFER AND TRIP LEVELS
    # A coarse sweep over every code places a fine one around each trip level.
    control = "".join(SWEEP.format(code=code, start=baseline + 0.02, stop=baseline - 0.1, step=-COARSE_STEP_V, half=half, **code_levels(code, vdd))
                      for code in range(CODES))
    log = ngspice(folder, "dac_coarse", discriminator(environment, control, baseline))
    coarse = {code: trim.single(log, f"trip_{code}") for code in range(CODES)}
    control = "".join(SWEEP.format(code=code, start=coarse[code] + FINE_WINDOW_V, stop=coarse[code] - FINE_WINDOW_V, step=-FINE_STEP_V,
                                   half=half, **code_levels(code, vdd)) for code in range(CODES))
    log = ngspice(folder, "dac", discriminator(environment, control, baseline))
    trips = {code: trim.single(log, f"trip_{code}") for code in range(CODES)}
    levels, lsb, dnl = dac_transfer(trips, baseline)
    threshold_mid = levels[MID_CODE]

    # DISCRIMINATOR STEPS
    steps = [threshold_mid - 0.01] + [threshold_mid + millivolts * 1e-3 for millivolts in OVERDRIVES_MV]
    measures = "".join(STEP_MEASURE.format(name=millivolts, half=half, start=ARRIVAL_NS + index * SPACING_NS,
                                           stop=ARRIVAL_NS + index * SPACING_NS + HOLD_NS)
                       for index, millivolts in enumerate(OVERDRIVES_MV, start=1))
    control = STEPS.format(end=ARRIVAL_NS + len(steps) * SPACING_NS, arrival=ARRIVAL_NS, settled=ARRIVAL_NS + HOLD_NS - 1, measures=measures)
    control = SET_CODE.format(**code_levels(MID_CODE, vdd)) + control
    log = ngspice(folder, "steps", discriminator(environment, control, baseline, steps))
    pole_ns = trim.single(log, "pole_cross") * 1e9 - ARRIVAL_NS - 0.1
    if pole_ns <= 0:
        raise RuntimeError(f"the preamp pole is not positive: {pole_ns} ns")
    delays = {}
    for index, millivolts in enumerate(OVERDRIVES_MV, start=1):
        delays[millivolts * 1e-3] = trim.single(log, f"rise_{millivolts}") * 1e9 - ARRIVAL_NS - index * SPACING_NS - 0.1
    area, fixed_delay = fit_discriminator(delays, threshold_mid, pole_ns)

    parameters = {
        "gain_v_per_e": fitted["gain_v_per_e"],
        "tau_rise_ns": fitted["tau_rise_ns"],
        "tau_decay_ns": fitted["tau_decay_ns"],
        "dead_ns": fitted["dead_ns"],
        "slew_v_per_ns": slew,
        "threshold_mid_v": threshold_mid,
        "lsb_v": lsb,
        "mid_code": MID_CODE,
        "leak_ref_na": LEAKAGE_NA,
        "leak_shift_v_per_na": (baseline - baseline_zero) / LEAKAGE_NA,
        "tau_preamp_ns": pole_ns,
        "area_v_ns": area,
        "delay_ns": fixed_delay,
    }
    (folder / "params.svh").write_text(parameter_file(parameters))

    # MODEL
    binary = folder / "threshold_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *[str(ROOT / name) for name in MODEL_SOURCES]],
                           capture_output=True, text=True, cwd=folder)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FAIL" in done.stdout:
        raise RuntimeError(f"the model bench failed; see {folder / 'model.log'}")
    model_threshold = trim.single(done.stdout, "model_threshold_e")

    # TRANSISTOR FIRING THRESHOLDS
    fired = transistor_firing(sample, MID_CODE, model_threshold, trim.WIDE_BRACKET_E)
    if fired is None:
        raise RuntimeError(f"the firing threshold at mid-code lies outside {trim.WIDE_BRACKET_E[0]} to {trim.WIDE_BRACKET_E[1]} e")

    # The side codes are compared only where both fire. A code that puts the threshold below the
    # baseline holds COMP high and has no firing threshold, and the mid-code row must still be
    # judged then (a DAC with a short bit does that at ss_cold).
    side = {code: trim.single(done.stdout, f"model_firing_code{code}_e") for code in SIDE_CODES}
    side_fired = {code: transistor_firing(sample, code, max(side[code], 0.0), SIDE_BRACKET_E) for code in SIDE_CODES}

    print(f"threshold_error_e = {model_threshold - fired:.2f}")
    for code in SIDE_CODES:
        compared = side[code] >= 0 and side_fired[code] is not None
        print(f"side_code{code}_compared = {int(compared)}")
        if compared:
            print(f"threshold_error_code{code}_e = {side[code] - side_fired[code]:.2f}")
            print(f"transistor_threshold_code{code}_e = {side_fired[code]:.2f}")
    print(f"model_threshold_e = {model_threshold:.2f}")
    print(f"transistor_threshold_e = {fired:.2f}")
    print(f"model_op_threshold_e = {threshold_mid / gain:.2f}")
    print(f"dac_dnl_lsb = {dnl:.4f}")
    print(f"dac_lsb_e = {lsb / gain:.3f}")
    for code in range(CODES):
        print(f"dac_code{code}_e = {levels[code] / gain:.2f}")
    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    print(f"model_gain_uv_per_e = {fitted['gain_v_per_e'] * 1e6:.4f}")
    print(f"tau_rise_ns = {fitted['tau_rise_ns']:.4f}")
    print(f"tau_decay_ns = {fitted['tau_decay_ns']:.4f}")
    print(f"dead_ns = {fitted['dead_ns']:.4f}")
    print(f"shape_residual = {fitted['fit_residual']:.4f}")
    print(f"peak_ns = {small['peak_ns']:.4f}")
    print(f"slew_mv_per_ns = {slew * 1e3:.4f}")
    print(f"leak_shift_e_per_na = {parameters['leak_shift_v_per_na'] / gain:.4f}")
    print(f"tau_preamp_ns = {pole_ns:.4f}")
    print(f"area_uv_ns = {area * 1e6:.4f}")
    print(f"fixed_delay_ns = {fixed_delay:.4f}")
    for overdrive, delay in delays.items():
        print(f"step_delay_{overdrive * 1e3:g}mv_ns = {delay:.4f}")
    for line in done.stdout.splitlines():
        if re.match(r"^model_\w+\s*=", line) and not line.startswith("model_threshold_e"):
            print(line.strip())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, StopIteration, ValueError) as error:
        sys.exit(f"model: {error}")
