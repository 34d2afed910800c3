# taypix

taypix is one front-end channel of a hybrid-pixel readout chip for particle tracking, built as a
SKY130 hard macro. A charge-sensitive amplifier (CSA) integrates the detector's charge, a
preamplifier and a continuous-time comparator compare its output with a global threshold, and
ping-pong hit latches turn the comparator's edge into a hit bit for the 25 ns bunch crossing in
which the charge arrived. A 4-bit current DAC trims each channel's threshold. The main figure
is a threshold dispersion of 40 e rms after trim at a threshold of 1000 e.

```
            C_F, fast pairs, slow loop
           +-----------------------+
           |                       |
 IN --+----+-- CSA (regulated ---- OUT --- preamp --- comparator --- hit logic --- HIT
      |        cascode, follower)   |        |  ^                       ^
  injection                         |     VTH  trim DAC (TRIM[3:0])     CLK, RST_N, EN
  (C_inj, VCAL, EN ground)          +--- test buffer --- MON (BUF_EN)
```

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, with the reason for
each size beside the device. `circuits/channel.spice` connects them with estimated wire loads.
The hit logic is `rtl/hit_logic.sv`, mapped onto sky130_fd_sc_hd cells by Yosys
(`make hit_logic` writes `circuits/hit_logic.spice`); the benches take it on its kit cells
extracted from the kit's layout (`make hit-logic-extracted`). The benches in `benches/` are plain
ngspice decks around the channel, with a stand-in for the column's biases and a detector model
of C_D and leakage with its shot noise.

## Results

Figures from `bash .ci/run` on a clean clone of commit d62f0a7 (`signoff run
signoff/taypix.toml`, read from its run folders). The CSA is drawn (`layout/csa.py`, `make gds`)
and every channel bench simulates its extracted netlist, with the hit logic on extracted kit
cells and the other blocks as schematics.
signoff/csa.toml checks the drawing (DRC clean in the kit's KLayout deck and Magic, LVS matched,
SIGNOFF PASS) and its charge gain alone; neither deck checks the implants' enclosure at a tap's
ends (the datasheet's Results section). VTH, the trim target and the DAC reference at each corner
come from `make thresholds`. Every open item is listed in `signoff/pending`. Figures are tt /
ss_cold / ff_hot.

| Row | Limit | Figure | Status |
|---|---|---|---|
| hit sequence 1500, 8000, 0, 1500, 0 e | 5 | 5 / 5 / 5 | met |
| 8000 e back above VTH | at most 40 ns | 30.8 / 34.4 / 28.9 ns | met |
| 1200 e hits, 800 e does not (tt) | hit, none | hit, none | met |
| ENC at 50 fF and 20 nA (estimate from .noise) | at most 150 e | 131.6 / 129.8 / 137.5 e | met |
| ENC at -20 C (stretch) | at most 100 e | 118.6 / 129.8 / 112.5 e | missed (stretch) |
| threshold shift, 0 to 20 nA | at most 60 e | 3.3 / 4.1 / 2.7 e | met |
| dispersion after trim, operating points, 40 samples | at most 40 e | 29.3 e | met |
| dispersion after the production trim, in-time firing thresholds in true charge, 40 samples | at most 40 e | 37.8 e | met |
| pre-trim spread, operating points / firing (printed) | | 186.7 / 225.6 e | printed |
| trim range above mid-code in pre-trim firing spreads | at least 3.5 | 3.69 | met |
| firing dispersion at the operating-point code | at most 40 e | 79.1 e | out of reach |
| firing minus operating-point threshold | at most 100 e | 150.4 / 147.4 / 142.3 e | out of reach |
| fast-loop phase margin, 10 to 100 fF, SL on OUT | at least 50 deg | 57.7 / 60.2 / 55.9 deg | met |
| power, clock running, buffer off (tt): the channel's VDD and the charge drawn at its CLK pin, without the column's references | at most 50 uW | 48.6 uW | met |
| power-up: none, hit, none (50 and 100 fF) | 3 | 3 everywhere | met |
| baseline 5 us after release, 10 samples (tt), 0 and 20 nA | at most 1 mV | 0.24 mV | met |
| COMP low within 20 ns of 1500 e | at most 20 ns | 18.2 / 22.9 / 16.7 ns | out of reach |
| 1500 e in two crossings | 2 | 2 / 2 / 2 | met |
| HIT for a charge 5% above the firing threshold, 5 ns after CLK | 1 | 1 / 1 / 1 | met |
| firing threshold shift for arrivals 4 and 6 ns after CLK (tt) | at most 50 e | 0.18 e | met |
| comparator current with COMP high over rest | at most 1.5 | 1.00 / 1.00 / 6.79 | out of reach |
| comparator edges on a 6 mV/us ramp | 2 | 2 / 2 / 2 | met |
| comparator input range with two resting states, 20 samples | at most 3 mV | 0 / 0 / 0 mV | met |
| model against transistors, mid-code threshold | at most 30 e | -9.4 / 23.2 / -25.7 e | met |
| DAC step error | at most 0.5 LSB | 0.025 / 0.028 / 0.024 LSB | met |
| hit logic bench and reset test (Icarus) | 0 | 0, 0 | met |
| stock flow: route and antenna violations | 0 | 0, 0 | met |
| setup / hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.25 / 0.82, 1.13 / 0.19 ns | met |

The datasheet is `doc/datasheet.rst`. The production trim procedure is `taypix/trim.py`
(`doc/trim_procedure.rst`). The real-number model of the channel is `model/channel_model.sv`,
checked against the transistors by the `model` bench, and the hit logic's Icarus bench is in
`tb/`. `scripts/flow.sh` runs the kit's stock OpenROAD flow on the hit logic. Design failures
met on the way are in `doc/failures.rst`, and the design review, with the offset budget by block,
in `doc/design_review.rst`.

## Operation

RST_N must stay low for at least 4 us once the supplies and the column's biases are stable,
because the slow loop's amplifier has to bias its own mirror before the release. The first valid
crossing starts 5 us after RST_N rises, because the baseline moves when the settling amplifier
hands over to the slow amplifier (within 1 mV by then in every mismatch sample, with or without
leakage). A settling
amplifier drives the leakage loop while RST_N is low. EN and BUF_EN change only while RST_N is
low, and the test buffer takes about 320 ns to turn on.

The main figure is measured as production measures it: the trim bench bisects each mismatch
sample's in-time firing threshold in true injected charge (the charge that flows through C_inj) at
the codes around the predicted one, picks the code nearest 1000 e, and the row
dispersion_production holds the spread of the firing thresholds at those codes. The
operating-point trim of the specification is kept beside it (dispersion_trimmed).

Known weaknesses are listed in `signoff/pending`, each with three recorded attempts in
`doc/attempts`: the in-time firing threshold sits 142 to 150 e above the operating-point
threshold, and that gap varies from channel to channel, so an operating-point trim leaves a wide
firing spread (dispersion_fired_trimmed); at ss_cold COMP falls 22.9 ns after 1500 e; and at
ff_hot the comparator draws several times its resting current while COMP is high with a small
overdrive. Every one of the trim bench's 40 samples at tt is trimmed, but on other mismatch
samples at tt a channel still occurs whose comparator needs a much larger overdrive to fire in
time, so that it fires above 1000 e at every code and cannot be trimmed. The production
dispersion holds for the trim bench's samples, not for every channel.

## Running it

A fresh machine needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys and `signoff`, the
project's sign-off command (see `signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job, the channel's hit sequence at the typical corner (it prints the hit count, the
recovery of the 8000 e pulse and the charge each step delivered):

    make sequence

The tests, as CI runs them (the generated netlist against its RTL, the unit tests, `signoff
run` on every configuration in `signoff/`, and the pending list):

    make test

The sequence deck takes about 3 minutes of one core at a corner, and `make test` 47 to 87 minutes
on 8 cores (CI's runs of this tree, with the model, the flow and the logic bench). That is over
the 30 minutes aimed at: the release-settling samples of the startup bench and the trim bench's
40 samples take about half of it.

`make scurves` runs S-curves and the production trim on 16 by 16 channel models at tt, with the
pixels' spread from the trim bench's mismatch samples (about 17 minutes on 6 cores). It writes
the code table, the S-curves and `build/scurves/summary.txt`, and `make plots` draws them for the
datasheet.

`make thresholds` tunes VTH at each corner so that the nominal channel fires at 1000 e at
mid-code, and the column's DAC reference so that one code step moves the in-time firing
threshold by 134 e, and writes `benches/thresholds.spice`. `make review` runs the cases that CI
leaves out: the trim DAC's end codes and the mode change at every corner, the crossings of the
corners' ranges, and the trim bench's 40 samples at ss_cold and ff_hot (`make mismatch-corners`).
`make shares`, also part of `make review`, runs the share benches of the rows out of reach, whose
budgets are in the design review.
