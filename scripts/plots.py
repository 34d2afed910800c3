import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/plots"
DOC = ROOT / "doc"
SIZE = (6.4, 3.6)


def simulate(bench, *options):
    """Runs a bench through signoff sim at tt and returns its output folder and printed text."""
    out = BUILD / bench
    done = subprocess.run(["signoff", "sim", "signoff/taypix.toml", bench, "--corner", "tt", "-j", "3", "--out", str(out), *options],
                          cwd=ROOT, capture_output=True, text=True)
    # A row missed away from its own conditions (ENC at 100 fF) also exits 1, so only a run
    # that printed no verdict line counts as failed.
    if done.returncode != 0 and "Not a sign-off." not in done.stdout:
        sys.exit(f"plots: signoff sim {bench} failed:\n{done.stdout}{done.stderr}")
    return out, done.stdout


# HIT SEQUENCE
# The sequence run's own deck, saving CLK too, with a control block that writes the waveforms.
def sequence():
    out, _ = simulate("sequence")
    folder = out / "spec/sequence/tt"
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"(?m)^\.save .*$", ".save v(clk) v(hit) v(xch.out) v(xch.comp) v(vth)", deck)
    deck = deck.replace("\n.end", "\n.control\nrun\nwrdata waves.txt v(clk) v(xch.out) v(vth) v(xch.comp) v(hit)\n.endc\n.end", 1)
    (folder / "plot.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"))
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    if done.returncode != 0 or not (folder / "waves.txt").exists():
        sys.exit(f"plots: the waveform run failed; see {folder}")
    data = numpy.loadtxt(folder / "waves.txt")
    time = data[:, 0]
    first = time[numpy.argmax(data[:, 1] > 0.9)]
    start = first + 4 * 25e-9 - 10e-9
    keep = (time > start) & (time < start + 5 * 25e-9 + 15e-9)
    t = (time[keep] - start) * 1e9

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.8), sharex=True, gridspec_kw={"height_ratios": [2, 1, 1]})
    axes[0].plot(t, data[keep, 3], label="CSA output")
    axes[0].plot(t, data[keep, 5], "--", label="VTH")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[1].plot(t, data[keep, 7], color="tab:red")
    axes[1].set_ylabel("COMP (V)")
    axes[2].plot(t, data[keep, 1], color="grey", lw=0.8, label="CLK")
    axes[2].plot(t, data[keep, 9], color="black", label="HIT")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[2].set_xlabel("time (ns), crossings begin at the CLK rising edges")
    for k, charge in enumerate(("1500 e", "8000 e", "0", "1500 e", "0")):
        axes[0].annotate(charge, (10 + 25 * k + 5, axes[0].get_ylim()[1]), fontsize=8, va="top")
    figure.suptitle("Hit sequence at tt, drawn CSA (sequence bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "hit_sequence.png", dpi=100)


# ENC AGAINST DETECTOR CAPACITANCE
def enc():
    _, text = simulate("noise", "--at", "cdet=10f,25f,50f,75f,100f")
    points = []
    for line in text.splitlines():
        found = re.match(r"noise tt cdet=([\d.]+)f ileak=20n: .*\benc_e=([-\d.eE+]+)", line)
        if found:
            points.append((float(found[1]), float(found[2])))
    if len(points) < 5:
        sys.exit(f"plots: expected 5 ENC figures, found {len(points)}")
    points.sort()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*zip(*points), "o-")
    axis.axhline(150, color="grey", ls="--", lw=0.8)
    axis.text(12, 152, "limit at 50 fF", fontsize=8, color="grey")
    axis.set_xlabel("detector capacitance (fF)")
    axis.set_ylabel("ENC (e rms)")
    axis.set_title("ENC at 20 nA, tt, drawn CSA (noise bench, estimate from .noise)", fontsize=10)
    figure.tight_layout()
    figure.savefig(DOC / "enc_cdet.png", dpi=100)


# S-CURVES AND THRESHOLDS OVER 16 BY 16 PIXELS
# From the model run of make scurves, which must come first.
SCURVES = ROOT / "build/scurves"


def occupancy_curves(path, keep):
    """{channel: (charges, occupancies)} of the S-curve rows that keep(code) accepts."""
    curves = {}
    rows = numpy.genfromtxt(path, delimiter=",", names=True)
    for row in rows[[keep(int(code)) for code in rows["code"]]]:
        curves.setdefault(int(row["channel"]), []).append((row["charge_e"], row["hits"] / row["injections"]))
    return {channel: numpy.array(sorted(points)).T for channel, points in curves.items()}


def scurves():
    if not (SCURVES / "summary.txt").is_file():
        sys.exit("plots: no S-curve run in build/scurves; run make scurves first")
    summary = dict(line.split(" = ", 1) for line in (SCURVES / "summary.txt").read_text().splitlines())
    before = occupancy_curves(SCURVES / "scurves.csv", lambda code: code == 8)
    after = occupancy_curves(SCURVES / "trimmed_scurves.csv", lambda code: True)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, curves, title in ((axes[0], before, "mid-code, before trim"), (axes[1], after, "trimmed codes")):
        for charges, occupancy in curves.values():
            axis.plot(charges, occupancy, color="tab:blue", lw=0.4, alpha=0.3)
        axis.axvline(1000, color="grey", ls="--", lw=0.8)
        axis.set_xlim(-500, 3000)
        axis.set_xlabel("injected charge (e)")
        axis.set_title(f"{title}, {len(curves)} pixels", fontsize=9)
    axes[0].set_ylabel("occupancy")
    figure.suptitle(f"S-curves of the channel model at tt, {summary['scan']} (make scurves)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "scurves.png", dpi=100)

    thresholds = numpy.genfromtxt(SCURVES / "thresholds.csv", delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=SIZE)
    bins = numpy.arange(-500, 3001, 25)
    untrimmed = thresholds["mid_code_e"][numpy.isfinite(thresholds["mid_code_e"])]
    axis.hist(untrimmed, bins=bins, alpha=0.6, label=f"mid-code, {numpy.std(untrimmed, ddof=1):.0f} e rms")
    axis.hist(thresholds["trimmed_e"], bins=bins, alpha=0.6, label=f"trimmed, {numpy.std(thresholds['trimmed_e'], ddof=1):.0f} e rms")
    axis.set_xlim(0, 2000)
    axis.set_xlabel("threshold, 50% point of the S-curve (e)")
    axis.set_ylabel("pixels")
    axis.legend(fontsize=8)
    axis.set_title("Thresholds of 16 by 16 channel models at tt, before and after trim (make scurves)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "threshold_histogram.png", dpi=100)


PLOTS = {"sequence": sequence, "enc": enc, "scurves": scurves}

if __name__ == "__main__":
    BUILD.mkdir(parents=True, exist_ok=True)
    for name in sys.argv[1:] or PLOTS:
        if name not in PLOTS:
            sys.exit(f"plots: no plot named {name}; the plots are {', '.join(PLOTS)}")
        PLOTS[name]()
