import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from taypix.codes import lsb, nearest_code  # noqa: E402

TARGET_E = 1000
CODES = range(16)

CONTROL = """
.control
tran 0.05n 60n
meas tran base find v(xch.out) at=19n
meas tran peak min v(xch.out) from=20n to=60n
let gain = (base - peak)/1000
print gain
alterparam tramp0 = 2u
alterparam tramp1 = 34u
alterparam vramp0 = -0.04
alterparam vramp1 = 0.088
foreach code {codes}
  alterparam code = $code
  reset
  tran 20n 34u
  meas tran vnominal find v(vth) at=1.9u
  meas tran vtrip find v(vth) when v(xch.comp)=0.8 rise=1 from=2.01u
end
.endc
"""

STIMULUS = """
VCLK clk 0 0
VRST rst_n 0 {vdd}
VEN en 0 {vdd}
VINJ inj 0 {vdd}
VCALH vcal_hi_src 0 pwl(0 0.3 19.9n 0.3 20.1n {0.3+1000*qe/cinj})
RCALH vcal_hi_src vcal_hi 50
VCALL vcal_lo 0 0.2
"""


def deck(environment):
    """The sample's deck: the given cells inside the channel, on the benches' own setup."""
    setup = (ROOT / "benches/setup.spice").read_text()
    rig = (ROOT / "benches/rig.spice").read_text()
    body = setup.replace(".include blocks.spice", f'.include "{environment["SIGNOFF_NETLIST"]}"\n.include "{ROOT}/circuits/channel.spice"')
    body = re.sub(r"(?m)^\.include (column|thresholds)\.spice", lambda match: f'.include "{ROOT}/benches/{match[1]}.spice"', body)
    rig = rig.replace(".include setup.spice", "")
    corner = f".param vdd={environment['SIGNOFF_VDD']} pvt={environment.get('SIGNOFF_PVT', '0')}"
    return "\n".join([f"* trim sample {environment.get('SIGNOFF_SEED', '')}", f'.include "{environment["SIGNOFF_HEADER"]}"',
                      body, rig, STIMULUS, CONTROL.format(codes=" ".join(map(str, CODES))), corner, ".end", ""])


def values(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    numbers = []
    for word in found:
        try:
            numbers.append(float(word))
        except ValueError:
            raise RuntimeError(f"{name} is not a number: {word}") from None
    return numbers


def thresholds(log):
    """Thresholds in electrons, code 0 first: how far VTH climbs from its own level before COMP flips, over the charge gain."""
    gain = values(log, "gain")
    trips = values(log, "vtrip")
    nominal = values(log, "vnominal")
    if len(gain) != 1 or len(trips) != len(CODES) or len(nominal) != len(CODES):
        raise RuntimeError(f"expected one gain and {len(CODES)} trip points, found {len(gain)} and {len(trips)}")
    if gain[0] <= 0:
        raise RuntimeError(f"the charge gain is not positive: {gain[0]}")
    return [(trip - level) / gain[0] for trip, level in zip(trips, nominal)], gain[0]


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    path = folder / "trim.sp"
    path.write_text(deck(environment))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout):
        sys.exit(f"ngspice failed; see {folder / 'trim.log'}")
    table, gain = thresholds(done.stdout)
    code = nearest_code(table, TARGET_E)
    print(f"gain_uv_per_e = {gain * 1e6:.4f}")
    for number, threshold in zip(CODES, table):
        print(f"threshold_code{number}_e = {threshold:.2f}")
    print(f"lsb_e = {lsb(table):.3f}")
    print(f"code = {code}")
    print(f"untrimmed_e = {table[8]:.3f}")
    print(f"trimmed_e = {table[code]:.3f}")


if __name__ == "__main__":
    main()
