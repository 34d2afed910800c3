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

RESULTS_TABLE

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

`make thresholds` tunes VTH at each corner so that the nominal channel fires at 1000 e at
mid-code and writes `benches/thresholds.spice`. `make review` runs the cases that CI leaves
out: the trim DAC's end codes and the mode change at every corner, and the crossings of the
corners' ranges.
