taypix front-end channel
========================

taypix is one front-end channel of a hybrid-pixel readout chip for particle tracking, built as a
SKY130 hard macro. A regulated-cascode charge-sensitive amplifier (CSA) with Krummenacher
feedback integrates the detector's charge, and a weak-inversion pair discharges its feedback
capacitor at a near-constant current. A slow second loop sinks the detector's leakage. A
differential preamplifier and a continuous-time two-stage comparator compare the CSA output with
a global threshold, and two ping-pong latches turn the comparator's rising edge into a hit bit
for the 25 ns crossing in which the charge arrived. A 4-bit binary-weighted current DAC trims
each channel's threshold, and the production trim procedure sets its code from S-curves. A test
buffer brings the CSA output to a monitor line.

The main figure is a threshold dispersion of 40 e rms after trim at 1000 e.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - IN
     - analog
     - detector bump, about 0.4 V DC
   * - CLK
     - digital
     - 40 MHz crossing clock; HIT changes on its rising edge
   * - RST_N
     - digital, active low
     - resets the hit logic and puts the leakage loop in its settling mode
   * - EN
     - digital, static
     - 1 enables the channel; 0 grounds IN, holds the leakage loop's integrator and HIT low
   * - T0 to T3
     - digital, static
     - trim code, 8 is mid-code, a higher code raises the threshold
   * - INJ
     - digital
     - a rising edge injects C_inj (VCAL_HI - VCAL_LO) into IN
   * - VCAL_HI, VCAL_LO
     - analog
     - injection levels, 0.2 to 1.2 V
   * - VTH
     - analog
     - global threshold, below the baseline, tuned per corner
   * - VREF
     - analog
     - CSA output baseline, about 0.6 V
   * - VB_LOAD to VB_BUF
     - analog
     - gate voltages from the column's references, one line per bias current
   * - HIT
     - digital
     - hit bit of the crossing that ended at the last CLK edge
   * - BUF_EN
     - digital, static
     - test buffer on
   * - MON
     - analog
     - test buffer output onto the column's monitor line

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -20 to 70 C
   * - Detector capacitance
     - 10 to 100 fF, 50 fF nominal
   * - Detector leakage
     - 0 to 20 nA
   * - CLK
     - 40 MHz, charge arriving about 5 ns after a rising edge

The column supplies each bias as a reference current into a diode, whose gate voltage is the
line. The diode is not always the size of the channel's mirror device: VB_SF feeds a follower
sink of three such units, and VB_SLOW and VB_COMP each feed two devices of different sizes. The
channel was designed and verified with the diodes of the column stand-in below (W/L in um). n
such diodes at n times the current give the same line.

.. list-table::
   :header-rows: 1

   * - Line
     - Reference
     - Diode
   * - VB_LOAD
     - 7 uA
     - pfet_01v8_lvt 3.2/2
   * - VB_BOOST
     - 1 uA
     - pfet_01v8_lvt 1/2
   * - VB_SF
     - 1.2 uA
     - nfet_01v8 1/2
   * - VB_KN
     - 60 nA
     - nfet_01v8 1/4
   * - VB_KP
     - 60 nA
     - pfet_01v8_lvt 1/4
   * - VB_STAND
     - 30 nA
     - pfet_01v8_lvt 1/16
   * - VB_SLOW
     - 15 nA
     - pfet_01v8_lvt 1/4
   * - VB_PRE
     - 4 uA
     - pfet_01v8 40/1
   * - VB_DAC
     - tuned with VTH (see Threshold and trim)
     - pfet_01v8 0.42/10
   * - VB_COMP
     - 1 uA
     - pfet_01v8 2/1
   * - VB_BUF
     - 4 uA
     - pfet_01v8 8/1

Operation
---------

Power-up and reset
   RST_N must stay low for at least 4 us once the supplies and the column's biases are stable,
   because the leakage loop's amplifier has to bias its own mirror first. While RST_N is low a
   settling amplifier drives the leakage loop's integrator. At the release the slow amplifier
   takes over with its own offset, and the baseline settles within 1 mV by 5 us in every
   mismatch sample, with or without leakage. The first valid crossing starts 5 us after RST_N
   rises.

Hits
   Charge arriving in a crossing is reported as HIT = 1 from the CLK edge that ends that
   crossing to the next edge. A comparator that stays high across an edge sets nothing new, so
   a charge that keeps the comparator high into the next crossing is not counted twice. On the
   mapped cells a comparator edge close to a CLK edge is lost, counted in neither crossing.

Mode changes
   EN and BUF_EN change only while RST_N is low. The test buffer takes about 320 ns to turn on.

Threshold and trim
   VTH is set so that a nominal channel at mid-code fires at 1000 e, counting only a comparator
   edge within 19 ns of the charge, so that HIT takes it at the edge that ends the crossing. The
   column's DAC reference (VB_DAC) is set with VTH, as a chip's trim range is set with its
   threshold, so that one code step moves the in-time firing threshold by 134 e at every corner
   (81.5 / 93.1 / 103.1 nA at ss_cold / tt / ff_hot). The range above mid-code then covers
   3.69 times the pre-trim firing spread at tt (trim bench). The trim code of each channel comes
   from the production procedure (see Trim procedure), which finds each code's 50% point from
   S-curves of injected charge and picks the code nearest the target.

Operating notes
   - Four 8000 e charges in consecutive crossings raise the threshold by about 160 e for about
     a microsecond, while the leakage loop recovers.
   - An 8000 e charge pulls the column's VTH line down by 2.9 mV at ss_cold (through the bench's
     10 kOhm and 1 pF), about 150 e on every pixel of the column for some 10 ns.
   - At ss_cold the comparator falls 22.9 ns after a 1500 e charge, so a second 1500 e charge
     in the next crossing still gives a hit, but with little time to spare.
   - At ff_hot the comparator draws several times its resting current while its output is high
     with a small overdrive.
   - For a nominal channel the lowest codes put the threshold below the baseline, so the channel
     fires at rest there. Only channels whose own offset needs them are trimmed to those codes.
   - The in-time firing threshold lies about 150 e above the operating-point threshold, and this
     gap varies from channel to channel by about 80 e rms. A trim made on operating points keeps
     that spread, so the production trim works on firing thresholds.
   - Every one of the trim bench's 40 samples at tt is trimmed, but on other mismatch samples at
     tt a channel still occurs whose comparator needs a much larger overdrive to fire in time, so
     that it fires above 1000 e at every code and cannot be trimmed. The production dispersion
     holds for the trim bench's samples, not for every channel.

Results
-------

Transistor figures come from ``bash .ci/run`` on a clean clone of commit d62f0a7 (``signoff run
signoff/taypix.toml``), at tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high R and C) and ff_hot
(1.89 V, 70 C, low R and C). Every channel bench simulates the drawn CSA extracted (capacitance
only) inside the channel, and the hit logic on its kit cells extracted from the kit's layout; the
other blocks are schematics with estimated wire loads. ENC is an
estimate from .noise, because ngspice has no periodic noise analysis. The production dispersion is
the spread of the in-time firing thresholds, in the charge that flows through C_inj, at the code
that a firing-threshold trim picks for each of the 40 mismatch samples; the 30 e aimed at needs a
smaller step than 134 e (39 e of quantization), which the range row allows only with a smaller
pre-trim spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Hit sequence 1500, 8000, 0, 1500, 0 e
     - 5 of 5
     - 5
     - all
   * - 8000 e back below threshold after
     - 40 ns
     - 34.4 ns
     - ss_cold
   * - 1200 e hits, 800 e does not
     - both
     - both
     - tt
   * - ENC, 50 fF, 20 nA (estimate)
     - 150 e
     - 137.5 e
     - ff_hot
   * - ENC at -20 C (stretch)
     - 100 e
     - 129.8 e
     - ss_cold
   * - Threshold shift, 0 to 20 nA
     - 60 e
     - 4.1 e
     - ss_cold
   * - Dispersion after trim, operating points
     - 40 e
     - 29.3 e
     - tt, 40 samples
   * - Dispersion after the production trim, in-time firing, true charge
     - 40 e
     - 37.8 e
     - tt, 40 samples
   * - Pre-trim spread, operating points / firing
     - printed
     - 186.7 / 225.6 e
     - tt, 40 samples
   * - Trim range above mid-code, in pre-trim firing spreads
     - 3.5
     - 3.69
     - tt, 40 samples
   * - Firing dispersion at the operating-point code
     - 40 e
     - 79.1 e (out of reach)
     - tt, 40 samples
   * - Fast-loop phase margin, 10 to 100 fF, SL on OUT
     - 50 deg
     - 55.9 deg
     - ff_hot, 100 fF
   * - Power, clock running, buffer off: the channel's VDD and the charge drawn at its CLK pin, without the column's references
     - 50 uW
     - 48.6 uW
     - tt
   * - Baseline 5 us after release, 0 and 20 nA
     - 1 mV
     - 0.24 mV
     - tt, 10 samples
   * - 1500 e in two crossings
     - hit, hit
     - hit, hit
     - all
   * - COMP low after 1500 e
     - 20 ns
     - 22.9 ns (out of reach)
     - ss_cold
   * - Firing minus operating-point threshold
     - 100 e
     - 150.4 e (out of reach)
     - tt
   * - HIT for 5% above the firing threshold, 5 ns after CLK
     - hit
     - hit
     - all
   * - Firing threshold shift, arrival 4 or 6 ns after CLK
     - 50 e
     - 0.18 e
     - tt
   * - Comparator current with COMP high, over rest
     - 1.5
     - 6.79 (out of reach)
     - ff_hot
   * - VTH line kick from 8000 e, through 10 kOhm and 1 pF
     - printed
     - 3.4 mV
     - ff_hot

Model and logic
~~~~~~~~~~~~~~~

``model/channel_model.sv`` is a real-number model of the channel for Icarus: the CSA pulse with
its dead time and its exponential or constant-current return, the preamp pole, a comparator that
fires once its overdrive has integrated to a fixed area, the trim DAC's LSB, and per pixel a
level offset, a comparator offset, a DAC step scale and noise from the ENC, with the leakage
shift. A code that puts the threshold below the baseline holds COMP high, so the channel gives
no hits there. It drives ``rtl/hit_logic.sv``. The equations are stepped by Heun's method at
50 ps, and injections read their edges from a table built once per threshold level, with points
half an octave apart (within 5.2 ps of the equations on the rising edge and 18.6 ps on the falling
edge at the three corners).

The ``model`` bench takes every parameter from block simulations at the corner and compares the
model's firing threshold with the transistor channel's at mid-code, the row, and at codes 4 and
12:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Model minus transistors, mid-code threshold
     - 30 e
     - -9.4 e
     - 23.2 e
     - -25.7 e
   * - Model minus transistors, code 4
     - printed
     - -29.4 e
     - -8.1 e
     - -29.4 e
   * - Model minus transistors, code 12
     - printed
     - 24.3 e
     - 71.8 e
     - -6.8 e
   * - Trim DAC, largest step error
     - 0.5 LSB
     - 0.02
     - 0.03
     - 0.02

These come from the model bench in the CI run of commit d62f0a7, with the drawn CSA, and count a COMP rise only within 19 ns of the charge on both sides. The model's time
over threshold is about 51 ns at 8000 e against about 31 ns on the transistors (older figures),
so it is not used for timing beyond the threshold.

S-curves and trim of 16 by 16 pixels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make scurves`` runs the production trim on a matrix of 256 channel models at tt. The trim
bench's 40 mismatch samples give the spread that the pixels are drawn from (fixed seed): a level
offset of 224.9 e rms (operating-point threshold at mid-code), a comparator offset of 89.1 e rms
(the firing excess at the trimmed code) with a correlation of 0.37 to the level offset, and a DAC
step spread of 2.5%. The model bench gives the parameters and the noise bench the ENC (121.8 e).
Every pixel is injected at once, from -500 to 3000 e in 25 e steps with 100 injections a step,
and a hit is HIT at the CLK edge that ends the crossing. ``taypix/trim.py`` picks each pixel's
code from these S-curves, and a second scan at the chosen codes measures the result.

.. list-table::
   :header-rows: 1

   * - Figure, 256 pixels
     - Before trim (mid-code)
     - After trim
   * - Threshold, mean
     - 1014.4 e
     - 999.2 e
   * - Threshold dispersion, S-curves
     - 314.6 e
     - 46.4 e
   * - Firing charge dispersion without noise
     - 315.0 e (255 pixels)
     - 45.8 e
   * - Codes chosen
     -
     - 2 to 15

These come from the model (``make scurves`` on the tree of commit ec078f3, 17 minutes on 6
cores). One pixel holds COMP high at mid-code and has no mid-code threshold. Codes 0 and 1 of
most pixels do the same, and the trim reports them as outside the scan. The residual after trim
is the code step in firing threshold (about 147 e in the model near 1000 e, 137 to 144 e on the
transistors at tt) over the square root of 12, about 42 e, and the rest comes from the
S-curves' own noise and the spread of the step. These model figures belong to the design before
this tree's slow loop, preamp, comparator and DAC step, and have not been rerun on it; the
transistor figure of the same procedure is the production dispersion in the results above.

The hit logic's Icarus bench around the model (``tb/``) gives 0 failures, including comparator
edges 50 ps before and 200 ps after CLK (in RTL; on the mapped cells both edges are lost), and no unknown output after reset. The kit's stock
OpenROAD flow (``scripts/flow.sh``, sky130hd, slow and fast Liberty corners with a 5% derate)
routes it with no violation and no antenna violation, with setup slack 0.25 / 1.13 ns and hold
slack 0.82 / 0.19 ns at the slow / fast corner (CI run).

The CSA is drawn by ``layout/csa.py`` (274 by 28 um, 7788 um2, against 3067 um2 before the slow
and settling pairs grew to 60 um2 each and C_I to 600 fF), DRC clean in the kit's KLayout deck and
in Magic's full rules and LVS matched in netgen (``signoff run signoff/csa.toml``, SIGNOFF PASS).
Its length is more than a pixel pitch would allow, and folding it belongs to the next drawing
work. The implants' enclosure of diffusion and tap (nsd.5a, psd.5a, 0.125 um) is not in the kit's
KLayout deck, and Magic does not check it at the ends of a tap; a one-off KLayout region check of
the GDS of ``make gds``, not part of CI, finds no enclosure under 0.125 um.

Plots
-----

The plots are drawn by ``scripts/plots.py`` (``make plots``) and the layout view by
``layout/csa_png.py``.

.. figure:: hit_sequence.png

   Hit sequence at tt on the drawn CSA (sequence bench).

.. figure:: enc_cdet.png

   ENC against detector capacitance at tt and 20 nA, drawn CSA (noise bench, an estimate): 101,
   112, 132, 151 and 169 e at 10, 25, 50, 75 and 100 fF. The 150 e limit applies at 50 fF.

.. figure:: scurves.png

   S-curves of the 16 by 16 channel models at tt, at mid-code and at the trimmed codes (model,
   make scurves).

.. figure:: threshold_histogram.png

   Thresholds of the same pixels before and after trim (model, make scurves).

.. figure:: csa_layout.png

   The drawn CSA: n row below, p row above, the met2 channel between them, C_I at the left and
   the slow pair's input resistors above the p row.
