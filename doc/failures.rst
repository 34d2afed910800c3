Design failures
===============

Each entry gives what was seen, why, and what changed. Figures are from schematic runs at
tt unless a corner is named.

CSA
---

Slow-loop offset that moved with leakage
  The first slow transconductor had an NMOS input pair, and the CSA output sat 19 mV off
  VREF. Its two drains sat 1 V apart (mirror diode against the sink gate), and drain-induced
  barrier lowering did the rest. The pair is now PMOS with an NMOS mirror whose drains both
  sit near the sink gate's level.

Fast-pair margin read with C_F held at ground
  The first loop-break bench held the feedback capacitor's plate at AC ground while it
  broke the pair's gate, so the pair loop read as unstable. The plate now follows OUT in
  that break.

Fast-pair tail pole
  With C_F near 3 fF and pair devices of 2 um2, the loop through the pair had 16 degrees of
  margin at 100 fF. The pairs' common-source nodes add a pole near 10 MHz, and its effect
  scales with the tail capacitance over C_F. C_F is now 5.4 fF and the pair devices 0.5 um2,
  which holds 52 degrees at ff_hot, where the MIM capacitors are 20% low.

Feedback loop through the follower at 10 fF
  One follower driving C_F, both pairs and the preamp's 25 fF gave 40 degrees at 10 fF.
  A second follower for the preamp fixed the margin but put 8 mV rms of follower mismatch
  on the baseline. One follower stays, and 10 fF of MIM on the high-impedance node slows
  the C_F loop instead, for 59 degrees or more at every listed detector.

Sink cut off in mismatch samples
  Thirty fixed-seed samples needed 0 to 29 nA of sink at zero leakage against a 5 nA
  standing current, because the two fast pairs' offsets put up to 8 nA rms into IN. Where
  the sink cut off, the output moved by up to 30 mV between 0 and 20 nA. The standing
  source is now 30 nA, and the sink never fell below 5 nA at zero leakage in 30 samples.
  ENC rose by 9 e.

Reset boost of the slow transconductor
  Raising its tail 20 times while RST_N was low left a 16 to 66 mV dip at the release that
  took several microseconds to recover, because the large mirror gates had to relax from
  the boosted current. A separate settling amplifier now runs only while RST_N is low, and
  the slow transconductor keeps its own bias throughout.

Charge from the settling amplifier's switch
  Opening the switch onto the integrator at the release put 2.4 mV on the sink gate, and
  the baseline then took a microsecond to return. A half-size dummy driven by RST_N takes
  the charge back.

Power-up slower than the reset
  At power-up the slow transconductor's mirror gates (about 150 fF) charged from 7.5 nA
  for several microseconds, and the baseline drifted after RST_N rose. The mirror devices
  were cut to 8 um2, and RST_N is held low for 4 us after the supplies in the start-up
  bench.

Fast loop at ff_hot with a low MIM corner
  With C_F at 4.5 fF the fast loop kept 47 degrees at ff_hot and 100 fF, because the MIM
  capacitors there are about 20% low and the loop's crossover rises with them. Raising the
  pairs' current for the recovery made it worse. C_F is now 5.4 fF at 60 nA.

Load out of saturation at slow corners
  The PMOS load (W/L 0.5, strong inversion) kept VSD 45 mV below VDSAT at ss_cold and 99 mV
  below at ss/1.71 V/70 C, so the charge gain there fell to 18 uV/e. The load is now W/L 1.6
  (3.2/2) and keeps 121 mV or more at every corner and crossing.

Phase margin lost with a well-saturated load
  A 5/4 load dropped the fast loop at ff_hot and 100 fF from 55.7 to 46.3 degrees, because
  the old load's output conductance (0.8 uS, near the edge of saturation) had been damping Y.
  L is now 2, the follower 4/0.15 at 3.6 uA, which keeps 54.5 degrees or more on the schematic.

Fast N tail short of headroom
  The N pair's tail kept 57 mV at ss_cold. The pair is now 1.4/0.5 (72 mV). At W of 2 the
  tail pole fell into the loop and cost 3.5 degrees.

Hits lost with a coarse time step
  A 2 ns step limit in the start-up bench and 0.5 ns in the mode-change bench lost the 1500 e
  hit. Both keep a 0.1 ns limit.

Drawn CSA below the schematic's gain
  The first drawing had 11.8 fF of wiring on IN and 8.5 fF on Y, and its charge gain was 49%
  below the schematic at tt (14.8 against 29.0 uV/e). Packed channel tracks, C_F and C_Y beside
  their pins, and IN's crossing on met3 bring IN to 6.2 fF and Y to 5.1 fF. XCY is cut to 5.4 fF
  so the drawn Y node keeps about 10 fF in all.

Slow release of the drawn slow loop
  Tracks of 18 to 29 fF on the slow loop's inner nodes and 1 to 2 fF of RST_N coupling into SG
  and SR left the drawn baseline 15 mV off 1 us after release. Jogs near their pins and reset
  lines between supply tracks bring it to about 1 mV at 1 us and 0.2 mV at 3.5 us.

Reset lines beside the integrator
  After the settling amplifier was drawn with its own tracks, the drawn baseline sat 3 mV off
  1 us after release at tt with no mismatch (0.5 mV on the schematic), and one of 10 samples
  was 2.1 mV off at 3.5 us. RST ran beside SO over 18 um (1.6 fF) and the dummy's RST_N pad
  stood between two SG contacts (0.8 fF), which put about 1.4 fC on C_I at the release.
  RST_N and RST now take the top tracks above VDD, and the switch's and the dummy's pads each
  stand beside one SG contact, so their couplings into SG and SO cancel to 0.02 fF.

Handover offset of the settling amplifier
  With the kick gone, a 4 um2 settling pair still handed the slow amplifier up to 27 mV of
  offset, and the baseline was 2.2 mV off 3.5 us after release in one of 10 samples. The
  settling pair and mirror are now 16 um2 each, and the standing source is 30 nA, which
  keeps the sink's transconductance up at zero leakage. Worst of 10 samples 3.5 us after
  release: 0.29 mV at 20 nA and 1.13 mV without leakage, so the first counted crossing now
  starts 5 us after release.

Isolation resistor too small
  With 56 kOhm between OUT and the slow pair's larger gate, the charge gain fell 9% and ENC rose
  5 e, because the resistor and gate form a lossy branch at pulse frequencies. It is now 330 kOhm
  of res_high_po (six segments), a 4 MHz pole with the 125 fF gate.

OUT load lost with the old pair
  With the pair behind its resistor, ENC was still 4 e up, because the old pair's gate had been
  part of OUT's load. The settling amplifier's gate was then put on SL to give that load back,
  which the next entry undoes.

Settling pair's gate on OUT
  With SL tied to OUT, as the channel ties it, the fast loop had 27 to 35 degrees at 10 fF at
  every corner (drawn), and after 8000 e the CSA output crossed its trip level twice. The
  stability bench had held SL at AC ground and apart from OUT, so OUT lost the 50/1.2 gate of
  the settling pair, which put a pole at the crossover. The ENC that this gate had saved was
  the overshoot of a ringing loop. The gate now sits behind the first 55 kOhm segment of the
  SL string, and the bench measures the fast loop with SL on OUT: 55.9 degrees or more at every
  corner and crossing, drawn. The charge gain at the CSA output fell by 17% (schematic, tt), ENC
  rose by 8 to 14 e (drawn), and the settling loop, now printed by the same bench, keeps 49.6
  degrees or more. A tap further along the string cost the settling loop about 5 degrees a
  segment and won back none of the gain (schematic).

Regular-Vt slow pair short of headroom
  An 8/8 regular-Vt pair left the slow tail 37 mV above VDSAT at ss_cold. The pair is 25/2.4
  (W/L 10), for 98 mV.

Mirror gates that could not charge by the release
  A 2/16 mirror put 270 fF on DS, and at power-up the baseline ended 0.5 V off because DS had not
  charged from the slow tail by the release. A larger tail and C_I made the slow and settling
  amplifiers fight during reset (36 mV at the handover). The mirror is 1/16, and while RST_N is
  low two switches tie both mirror devices as diodes and keep the slow amplifier off C_I, so the
  whole tail charges DS.

Handover step that had not settled
  One of 10 samples at tt was 2.30 mV off 5 us after the release without leakage. Its settling
  loop was still moving 4 us after the supplies came up (the held baseline 16.5 mV below VREF,
  the sink gate 26 mV low), and its sink carried only 17.4 nA. The settling pair is now a 50/1.2
  regular-Vt pair with a 2/16 mirror, matched as the slow amplifier, and the worst of 10 drawn
  samples is 0.19 mV.

Neighbour coupling onto IN
  After the tracks were packed, VREF sat beside IN with 2.4 fF. VREF is kept off the tracks next
  to IN (1.1 fF), and the C_F plate is kept off the IN track, since plate-to-track coupling adds
  straight to C_F.

Benches and stand-ins
---------------------

Firing search that stopped at its top
  The trim bench compared the bisection's result with its unrounded bracket, while the deck
  had the bracket rounded to 0.1 e, so four samples that never fired inside the bracket were
  taken as firing at its top. The bracket is now rounded before use and a result at either
  end widens the search.

Recovery read at the comparator
  The first recovery figure timed the comparator's fall, which at ss_cold adds 10 to 15 ns
  after the CSA output is already back. The figure is now the time for the CSA output to
  return above VTH, as the plan defines it, and the comparator's fall is printed beside it.

Bias lines that took 23 us to come up
  The column stand-in's 1 pF of line decoupling charged from references of 15 to 60 nA.
  Each reference is now eight units at eight times the current, and the start-up bench
  leaves the line decoupling out, because bringing the column up is the column's task.

Operating points that needed gmin stepping at every point
  DC sweeps of VREF or VTH took half a second a point, because the closed slow loop made
  each Newton solve fall back to gmin stepping. Thresholds are now read from a transient in
  which VTH climbs at 4 mV/us, which lands within 0.1 mV of the DC trip point.

Firing searches that took late edges
  The trim search counted a COMP rise up to 30 ns after the charge and the threshold and tune
  benches up to 40 ns, while the crossing ends 20 ns after the charge. Every firing search now
  counts a rise only within 19 ns of the charge, which leaves the HIT flop its setup time.

A pixel that fires 940 e above its operating-point threshold
  With the in-time window the trim bench's sample 18 at tt fired at 2400 e at mid-code, against
  1460 e in operating points, and its search stopped at the top of a 500 to 1500 e bracket.
  Every firing search now falls back to 0 to 2500 e, and a code that fires at either end there
  is counted in codes_clipped.

Arrival shift read just after a release
  The first arrival deck released RST_N 80 ns before the charge and read its thresholds about
  140 e low, because the baseline is still about 4 mV off its settled value then. The deck now
  starts settled with RST_N high; the edges before the charge clear both latches.

Search results lost between transients
  Vectors made with let belong to the plot that is current, and each transient makes a new
  one, so results kept across a loop of transients were gone by the end. The decks keep them
  in the const plot or as control variables.

Preamp and trim DAC
-------------------

Pair headroom
  Pair devices of W=11 L=1 needed a source-gate drop of 1.04 V, which left the tail no room
  at ss_cold. They are now W=30 L=0.37.

Diode loads
  Diode loads small enough for a sub-nanosecond pole gave 17.9 mV rms of offset. Poly
  resistors to a shared NMOS diode give 2.3 mV and cannot starve, so they also remove the
  slow recovery of a starved diode.

DAC switches and steps
  Low-threshold switches in triode put the unit drains on the outputs (1.36 ns pole).
  Regular PMOS switches at L=0.5 now run as cascodes. Units of W=1 L=4 gave steps of 0.6 to
  2.2 mV across seeds. Units of W=0.42 L=10 in strong inversion give about 2.7% a unit.

Preamp tail headroom with a narrow pair
  Narrowing the pair to 15/0.37 for a faster pole (1.56 to 1.13 ns) left the tail 20 mV above
  VDSAT at ss_cold. The pair is 22/0.37 and the tail W/L 40, for 59 mV.

Cascodes on VSS
  PMOS cascodes with their gates on VSS ran in strong inversion (VDSAT about 170 mV, gm about
  16 uS), so the pair's drain node made a second pole and the pole stayed at 1.2 to 1.4 ns. The
  cascodes are lvt with their gates on the common-mode node, for 0.67 to 0.98 ns.

A pair large enough for 2 mV
  A 48/0.35 pair (16.8 um2) put 38 to 49 fF on the CSA output and the fast loop fell from 53.1 to
  43.0 degrees at tt. The pair stays near the old area (8.4 um2, 2.8 mV rms).

Gain against pole
  Gain of 2 and a pole of 1 ns could not both be had at 4 uA: the pfet's gm/Id of about 17 /V
  and about 16 fF on each output allow gain over pole of about 2 /ns at tt and 1.65 /ns at
  ss_hot. The loads were chosen for the pole, so the gain is 1.3 to 1.9.

Stale stand-in in the preamp bench
  The block bench fed the 40/1 tail from a 16/1 diode, so it ran at 10 uA (gain 4.4, output
  common mode 1.07 V). The stand-in is now the column's 40/1 at 4 uA.

Comparator tail after the output common mode fell
  A 10/1 common-mode diode put the preamp's output at 0.81 V at ss_cold, which left the
  comparator's tail 44 mV above VDSAT. A 6/1 diode raises it to 0.84 V and the margin to 65 mV.

Comparator
----------

Slow first stage
  A plain two-stage comparator took 18 to 24 ns at 10 mV of overdrive, because the first
  stage's output rested at ground. A clamp driven from the second stage now holds it near
  the second stage's trip point and turns off as the stage trips.

Offset of the low-threshold pair
  The low-threshold PMOS pair of 4 um2 gave about 9 mV rms of offset, because that device's
  mismatch constant is 10.9 mV um. Referred to the CSA output it was the largest term of the
  threshold spread (245 e rms before trim). An nfet_01v8 pair of 3.6 um2, which suits the
  preamp's 0.73 to 0.82 V output common mode, gives 3.2 mV rms over 80 seeds.

Comparator stuck high, then slow
  The rest clamp conducted both ways and pinned the first stage's output to the mirror
  node; the second stage now trips about 40 mV below the mirror. A single PMOS second stage
  had too little gain per current for a fast rise; it is now differential against the
  mirror node.

Comparator chatter on a slow ramp
  With a faster second stage, the rest clamp's start-up current came back through the 5 ns
  mirror pole and gave 4 to 10 edges on a slow ramp when the overdrive was under 0.3 mV. The
  second stage stays at 1.25 uA with a 1:1 output mirror, for 2 edges in every sample tried.

Input step when COMP switched
  At ss_cold MIRROR sat at 0.295 V with the tail at 0.188 V, so the input device on the FIRST
  side ran in triode and its channel coupled FIRST's 0.3 to 0.4 V swing into TH (10 to 15 mV at
  the inputs, and a 12 ns release). A wider mirror (3/3), a smaller pair (1.8/1, about 10 fF)
  and gate-overlap dummies that load both inputs alike bring the step to 0.1 mV at tt and
  3.3 mV at ss_cold.

Cascoded comparator
  An lvt mirror with NMOS cascodes put FIRST at 0.85 to 1.4 V across corners, where the rest
  clamp would need SECOND above VDD, and returning the clamp current to the cascode cut it off
  (29 ns fall). Abandoned.

Chatter with a small mirror
  A 1/1 or 2/2 mirror lowered the firing excess from 8.5 to 5.1 mV and the ss_cold release to
  18.6 ns, but gave 4 to 8 edges on a 6 mV/us ramp (a 30 ns oscillation near the trip point), and
  26 to 126 with a longer high clamp. The 3/3 mirror stays.

Firing threshold moved by the second stage's offset
  After trim on operating points, some samples fired 430 e above their operating-point
  threshold and others 185 e above it (69 e rms over 40 samples). The second stage's pair and
  mirror were 0.15 to 0.4 um2, and their offset set how high SECOND rested, so the rest clamp
  held FIRST for longer in some samples. A larger rest clamp made it worse (up to 880 e). A second
  stage of four times the area at the same W/L brought the same four samples to 215 to 300 e
  and the dispersion to 46.8 e, but gave 4 and 6 edges on a 6 mV/us ramp at ss_cold and ff_hot
  (its mirror pole is four times slower), so it was reverted. Open.

Output high at ff_hot
  While COMP is high with a small overdrive, the high clamp holds SECOND near 0.71 V, close to
  the driver's switching point, so COMP sits at 1.80 V and the comparator draws about 14 uA
  instead of 3.8 uA for the length of a hit. A longer clamp (L 0.7) cures it but slows the
  ss_cold release. Open.

Diode loads for speed
  An lvt pair on lvt diode loads with a weaker cross-coupled pair, and copies of both diode
  currents into the output, cleared 1500 e in 17.1 ns at ss_cold and drew at most 1.3 times its
  resting current with COMP high, but its small loads left 28 mV rms of offset. On large inputs
  the cross pair first drove the idle load to VDD (12 to 13 ns), and a copy stage with a gain of
  about 100 let SECOND settle between the rails. Not kept (doc/attempts).

Hit logic
---------

Output without a driver after mapping
  Yosys treated the kit cells as unknown and could not see their pin directions. The
  Liberty file is now read first, with read_liberty -lib.

Clock power near zero
  An ideal source gets the pin's charge back on the falling edge. The bench counts the
  rising-edge charge only, as a real driver draws it.

Setup miss on the latch-to-HIT path in the flow
  At the slow Liberty corner the path from a latch through the output mux to HIT missed its
  1.5 ns bound by 0.04 ns, because abc chose a mux2_4 that the resizer could not change. With
  ABC_AREA the mux is built from NAND gates and the slack is +0.25 ns.

Power over the limit on extracted kit cells
  With the hit logic's kit cells extracted from the kit's layout, the power bench read 50.2 uW
  at tt (`signoff sim`), against 45.5 uW on the kit's plain netlist, which has no junction
  areas or wiring. Each latch's D followed the phase, so at every CLK edge it ran through the
  open master of a flip-flop that COMP was not clocking, and it loaded the phase net. D is now
  tied high by a tie cell, and the phase steers only the clears, which already hold the idle
  latch at 0: 48.6 uW in the same run. An OR in place of the output mux read 48.2 uW but missed
  the flow's 1.5 ns bound from the latches by 0.03 ns, and was not kept.

Reset and enable timed against COMP
  The first constraints put the CLK-to-COMP bound on EN and RST_N as well (-3.67 ns). Both
  change only under reset, so they are false paths to COMP, with the reason in the SDC.

Injections lost in the RTL bench
  COMP rose about 90 ns early, because a fork inside an automatic task read a freed frame in
  Icarus. The calls now run in time order, and the model forks on a static copy of the charge.

Model and trim procedure
------------------------

Model bench too slow under the kit's start-up settings
  A DC sweep of the discriminator took 60 s instead of 3 s with ngbehavior=hsa, and each reset
  reloaded the kit, so the bench timed out. The block decks run without that setting and set
  the trim code with alter; the channel runs keep signoff's settings.

Pulse shape fitted to the peak
  A double exponential fitted to the peak time collapsed to equal rise and decay, because the
  pulse has a dead time and a flat top. A least-squares fit above 40% of the peak, with a dead
  time, leaves 3 to 5% of the peak.

Matrix model too slow for S-curves
  Each injection integrated the channel's equations for up to 400 ns in 5 ps steps, so 256
  pixels at 100 injections a charge would have taken days in Icarus. Heun's method now takes
  50 ps steps (0.03 e from the 5 ps result), a falling pulse stops the integration once no
  edge can follow, and injections read their edges from a table built once per threshold
  level. A code scan of 256 pixels now takes about 1.5 CPU-minutes.

Pixel spread applied at the wrong place
  The first 16 by 16 run drew each pixel's level offset with the transistors' firing spread
  (271 e) and got 330 e of firing spread, because the firing threshold moves about 1.2 times as
  fast as the level. The level offset now takes the operating-point spread (225 e), and the
  comparator's own firing excess (89 e, correlation 0.37) is a separate charge offset.

Model bench stopped by a planted DAC fault
  With the DAC's 4-unit bit drawn with 2 units, code 4 at ss_cold put the transistor threshold
  below the baseline, the firing search at that code found nothing and the bench exited, so
  model_dac_dnl gave no value and the fault counted as not caught. The comparisons at codes 4
  and 12 are now printed only where both the model and the transistors fire, with
  side_code4_compared and side_code12_compared saying which.

Trim refused on a curve at the bottom of the scan
  One code of one pixel fired near 0 e and read 57% at 0 e, then dipped below 50% further up,
  and the trim refused the whole matrix. The scan now starts at -500 e.

Code table readable only by its owner
  The table was written through a private temporary file, and the rename kept mode 600. The
  mode now follows the umask before the rename.

Edge table too coarse after the redesign
  With the new preamp and comparator the model's falling edge at ff_hot strayed 215 ps from its
  equations between table points an octave apart, over the bench's 200 ps bound, so the model
  bench failed there. The table's points are now half an octave apart.

Test buffer
-----------

Headroom of a single PMOS follower
  A PMOS follower from a 0.6 V input left 0.1 V or less for its current source at ss_cold,
  1.71 V. Three open-loop followers now shift up, down and up again, and every stage keeps
  137 mV or more at each corner and crossing.

Charge into IN at turn-on
  The first stage's gate accumulated while its source was held at VSS, and 11 fC went into
  IN when BUF_EN rose. Its source is now held at VDD while off, with a drain switch for the
  leakage that this caused, leaving about 2 fC.
