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
(`make hit_logic` writes `circuits/hit_logic.spice`). The benches in `benches/` are plain
ngspice decks around the channel, with a stand-in for the column's biases and a detector model
of C_D and leakage with its shot noise.

## Results

Figures from `signoff run signoff/taypix.toml` in CI's run on this tree (the table it writes,
`build/signoff/taypix/spec/table.md`). The CSA is drawn (`layout/csa.py`, `make gds`) and every
channel bench simulates its extracted netlist, with the other blocks as schematics, so every
transistor row below is on the extracted CSA. signoff/csa.toml checks the drawing (DRC clean in
KLayout and Magic, LVS matched) and its charge gain alone. ENC on the schematic, printed by
`make noise-schematic`, is 117.6 / 118.5 / 123.0 e at tt / ss_cold / ff_hot against 121.8 / 121.7 /
127.4 e extracted. VTH and the trim target at each corner come from `make thresholds`. Every open item is listed in `signoff/pending`.

The datasheet is `doc/datasheet.rst`. The production trim procedure is `taypix/trim.py`
(`doc/trim_procedure.rst`). The real-number model of the channel is `model/channel_model.sv`,
checked against the transistors by the `model` bench, and the hit logic's Icarus bench is in
`tb/`. `scripts/flow.sh` runs the kit's stock OpenROAD flow on the hit logic. Design failures
met on the way are in `doc/failures.rst`, and the design review in `doc/design_review.rst`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1500, 8000, 0, 1500, 0 e in consecutive crossings give hit, hit, none, hit, none (extracted core in the channel) | at least 5 | 5 | crossings | tt | 5 | 5 | met on the schematic |
| an 8000 e pulse returns below threshold within 40 ns of arrival | at most 40 | 34.137 | ns | ss_cold | 28.479 | 34.137 | met on the schematic |
| 1200 e hits at the typical corner | at least 1 | 1 | hit | tt | 1 | 1 | met on the schematic |
| 800 e does not hit at the typical corner | at most 0 | 0 | hit | tt | 0 | 0 | met on the schematic |
| from a supply and bias ramp, the first crossings give none for 0 e, hit for 1500 e and none for 0 e | at least 3 | 3 | crossings | tt | 3 | 3 | met on the schematic |
| ENC at 50 fF and 20 nA, from .noise at the discriminator input over the charge gain there (an estimate) | at most 150 | 127.41 | e | ff_hot cdet=50f ileak=20n | 121.69 | 127.41 | met on the schematic |
| ENC at 50 fF and 20 nA at -20 C (stretch) | at most 100 | 121.69 | e | ss_cold cdet=50f ileak=20n temp=-20 | 104.83 | 121.69 | missed on the schematic (stretch) |
| threshold shift as leakage goes from 0 to 20 nA | at most 60 | 11.535 | e | ss_cold | 4.25 | 11.535 | met on the schematic |
| threshold dispersion after trim at 1000 e, fixed-seed mismatch at typical | at most 40 | 33.402 | e | tt, sigma of 40 samples | 33.402 | 33.402 | met on the schematic |
| threshold dispersion at mid-code before trim (printed) | no limit | 224.86 | e | tt, sigma of 40 samples | 224.86 | 224.86 | measured on the schematic (stretch) |
| phase margin of the fast loop from 10 to 100 fF, 0 and 20 nA | at least 50 | 53.137 | deg | tt cdet=10f ileak=0 | 53.137 | 72.009 | met on the schematic |
| phase margin of the regulated-cascode loop | at least 45 | 77.212 | deg | ff_hot cdet=10f ileak=0 | 77.212 | 79.969 | met on the schematic |
| phase margin of the slow leakage loop, 0 and 20 nA | at least 45 | 79.661 | deg | ff_hot cdet=100f ileak=20n | 79.661 | 84.693 | met on the schematic |
| power per channel, clock running, test buffer off | at most 50 | 46.064 | uW | tt | 46.064 | 46.064 | met on the schematic |
| real-number model against the transistors on mid-code threshold | at most 30 | 23.17 | e | ss_cold | -24.41 | 23.17 | met on the schematic |
| self-checking bench of the hit logic around the model, in Icarus | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs that are unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations after detailed routing in the kit's stock flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| antenna violations after routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| setup slack at the slow Liberty corner with a 5% derate | at least 0 | 0.2537 | ns | tt | 0.2537 | 0.2537 | met |
| hold slack at the slow Liberty corner with a 5% derate | at least 0 | 0.8683 | ns | tt | 0.8683 | 0.8683 | met |
| setup slack at the fast Liberty corner with a 5% derate | at least 0 | 1.1204 | ns | tt | 1.1204 | 1.1204 | met |
| hold slack at the fast Liberty corner with a 5% derate | at least 0 | 0.2104 | ns | tt | 0.2104 | 0.2104 | met |
| firing threshold minus operating-point threshold at mid-code | at most 100 | 252.03 | e | ss_cold | 207.7 | 252.03 | missed on the schematic |
| firing-threshold dispersion at each sample's trimmed code, same samples as the trim | at most 40 | 96.579 | e | tt, sigma of 40 samples | 96.579 | 96.579 | missed on the schematic |
| COMP falls within 20 ns of a 1500 e charge, so the next crossing's charge makes a new edge | at most 20 | 22.3 | ns | ss_cold | 15.981 | 22.3 | missed on the schematic |
| trim range from mid-code up to code 15 (7 codes; below mid-code there are 8), mean of the trim samples, at least 3.5 times the pre-trim spread of 225 e rms | at least 790 | 819.12 | e | tt, mean of 40 samples | 819.12 | 819.12 | met on the schematic |
| 1500 e in two consecutive crossings give hit, hit | at least 2 | 2 | crossings | tt | 2 | 2 | met on the schematic |
| power-up with a 100 fF detector, 0 and 20 nA: none, hit, none | at least 3 | 3 | crossings | tt cdet=100f ileak=0 | 3 | 3 | met on the schematic |
| baseline at the first counted crossing, 5 us after RST_N release, within 1 mV of its settled value, 50 fF with 0 and 20 nA, in every mismatch sample | at most 1 | 0.5721 | mV | tt cdet=50f ileak=0 sample 3 | 0.0017 | 0.5721 | met on the schematic |
| threshold shift from 0 to 20 nA of leakage in every mismatch sample | at most 60 | 12.882 | e | tt sample 5 | 6.4 | 12.882 | met on the schematic |
| test buffer on: MON dip over the CSA output dip for 1000 e | at least 0.5 | 0.57239 | V/V | ff_hot | 0.57239 | 0.58125 | met on the schematic |
| test buffer on: MON dip over the CSA output dip for 8000 e, unclipped | at least 0.5 | 0.63484 | V/V | ff_hot | 0.63484 | 0.64382 | met on the schematic |
| largest step of the trim DAC's threshold between adjacent codes, less one end-point LSB, from the discriminator block | at most 0.5 | 0.0417 | LSB | ss_cold | 0.0264 | 0.0417 | met on the schematic |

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
`doc/attempts`: the in-time firing threshold sits 171 to 192 e above the operating-point
threshold, and that gap varies from channel to channel, so an operating-point trim leaves a wide
firing spread (dispersion_fired_trimmed); at ss_cold COMP falls 21.8 ns after 1500 e; and at
ff_hot the comparator draws several times its resting current while COMP is high with a small
overdrive. Every one of the trim bench's 40 samples at tt is trimmed. Earlier states of this
tree had one or two samples in 40 whose comparator was pinned by its rest clamp (design review,
R29). The wider reference device lowers that rate, but it has not been shown on more samples or at
the other corners.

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

The sequence deck takes about 3 minutes of one core at a corner, and `make test` about 27 minutes
on 8 cores (CI's run of this tree, with the model, the flow and the logic bench).

`make scurves` runs S-curves and the production trim on 16 by 16 channel models at tt, with the
pixels' spread from the trim bench's mismatch samples (about 17 minutes on 6 cores). It writes
the code table, the S-curves and `build/scurves/summary.txt`, and `make plots` draws them for the
datasheet.

`make thresholds` tunes VTH at each corner so that the nominal channel fires at 1000 e at
mid-code and writes `benches/thresholds.spice`. `make review` runs the cases that CI leaves
out: the trim DAC's end codes and the mode change at every corner, and the crossings of the
corners' ranges.
