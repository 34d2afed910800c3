Design review
=============

The channel plan was reviewed before any design work, and a second review of the plan
added four cases. The table gives each finding, how serious it is, what was done, and the
run that shows it. Figures are from the schematic, by ``signoff run signoff/taypix.toml`` unless the last
column names a run outside CI (``make review``); corner figures are listed as
tt / ss_cold / ff_hot.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - R1
     - A fast path whose discharge reaches IN only in part returns 8000 e in 39 to 58 ns, and
       at 25 nA crossing 4 reads none.
     - Blocks the recovery row, can break the sequence.
     - Two complementary weak-inversion pairs share the gates. At rest the N pair sinks what
       the P pair sources, and a falling output sends the whole N tail (60 nA) into IN.
     - ``sequence``: recovery_ns, and past1500_ns for the 1500 e pulse. recovery_ns 30.9 / 36.0 / 28.4 ns, past1500_ns 10.5 / 18.9 / 7.9 ns. At ss_cold COMP is still high when the next charge arrives (row comparator_clear_1500e, open).
   * - R2
     - Static VCAL levels inject equal charge on every INJ edge, and the falling edge lands in
       the sequence.
     - Blocks the sequence row or makes recovery measure the INJ edge.
     - INJ stays high and VCAL_HI climbs as a staircase through 50 Ohm, each step sized from
       the corner's C_inj. Other benches keep 300 ns between injections.
     - ``sequence``: q1_e to q4_e, integrated from the C_inj current. 1501, 7988, 9 and 1500 e at tt, and within 0.4% at the other corners.
   * - R3
     - A preamp of gain 10 is too slow, so the firing threshold sits 230 to 490 e above the
       operating-point threshold.
     - Blocks hit_1200e or the trim.
     - The preamp has a gain near 2 with poly loads (pole about 1.5 ns), and the comparator
       supplies the rest.
     - ``threshold``: fire_minus_op_e at every corner (the row fire_minus_op). 232 / 304 / 206 e, so this finding is still open. The preamp's pole (about 1.9 ns with the comparator's 18 fF) and the comparator's firing excess (about 8 mV at its input) both add to it.
   * - R4
     - A CSA slow enough to peak at 10 ns leaves 38 degrees at 100 fF.
     - Blocks fast_loop_pm.
     - No fixed peaking time. C_F is 5.4 fF and the pair devices small, so the pairs' tail
       pole stays above the loop, and 10 fF on the CSA's high-impedance node keeps the C_F
       loop below the follower's pole at 10 fF.
     - ``stability``: fast_pm_deg, the lower of the breaks at the pair's gate and at the
       follower output with SL on OUT, at 10, 25, 50 and 100 fF, 0 and 20 nA. Drawn: lowest
       55.9 degrees (ff_hot, 100 fF, pair break); cascode 76.8, slow loop 71.2, and the
       settling loop, printed, 50.5.
   * - R5
     - The ENC budget left out most of the parallel noise.
     - Risks the ENC row extracted at ff_hot.
     - Input branch 7 uA, C_F 5.4 fF, leakage shot noise modelled as exactly 2qI.
     - ``noise``: enc_e, with each device's share from its post step. 117.1 / 116.4 / 124.4 e. Largest shares at tt: input device 75 e, sink 57 e, N pair 28 e, leakage 28 e, N tail 24 e, standing source 24 e.
   * - R6
     - The trim LSB came out near twice the plan's.
     - Degrades the trimmed dispersion.
     - The unit current is set by the VB_DAC reference from the measured preamp and charge
       gain.
     - ``trim``: lsb_e of each sample. 76.6 e on average over 40 samples at a 65 nA unit; 178 e rms before trim and 39.4 e after.
   * - R7
     - A slow loop quiet after 8000 e needs 6 us or more at power-up.
     - Blocks power_up, or the sequence with a fast loop.
     - While RST_N is low a settling amplifier at 30 times the slow amplifier's current drives
       the integrator, and it is switched off at the release. The slow amplifier keeps its
       own bias, so nothing relaxes at the release.
     - ``sequence``: baseline4_mv before crossing 4; ``startup``: matched. baseline4_mv 2.2 / -0.6 / 3.3 mV; power_up met at every corner.
   * - R8
     - Comparator edges near CLK are lost, and a set gated by P gives a false hit when the
       comparator stays high across an edge.
     - The gated set blocks the sequence.
     - P steers only the latches' clears, never a clock; their D is tied high. The remaining
       window is stated.
     - The sequence row (the comparator stays high across an edge). The gate-level cases 50 ps
       before and 200 ps after CLK are in the logic bench; the transistor-level block bench, on
       the extracted kit cells, shows both edges lost at every corner.
   * - R9
     - Logic power is 7.5 to 8.5 uW, not 5 to 6.
     - Minor.
     - Budget updated.
     - ``power``: total_uw, 48.6 uW at tt with the hit logic on extracted kit cells (CI run of
       commit d62f0a7).
   * - R10
     - NMOS trim sinks starve a load after large pulses and bend the top codes.
     - Blocks the sequence with R1, breaks the top codes.
     - PMOS unit sources add current into poly loads, which cannot starve.
     - ``trim_ends`` at codes 0 and 15, once at every corner outside CI. Steps at the ends stay even: 75 / 75 e at tt, 93 / 90 e at ss_cold, 62 / 61 e at ff_hot (codes 0 to 1 and 14 to 15). Thresholds at codes 0 and 15: 175 and 1289 e at tt, -34 and 1326 e at ss_cold, 305 and 1225 e at ff_hot. COMP falls 47 / 35 ns after 8000 e at codes 0 / 15 at tt, 84 / 44 ns at ss_cold and 37 / 32 ns at ff_hot; the slow fall of the comparator and the low threshold at code 0 set these, not a starved load.
   * - R11
     - Power-up and EN release start the slow loop with its sink off, so a 0 e crossing hits
       and the output parks below VREF for 8 to 40 us.
     - Blocks power_up, false hit after EN rises.
     - The settling amplifier runs while RST_N is low, the integrator holds while EN is low,
       and EN changes only under RST_N.
     - ``startup``: matched; ``mode_change`` once at every corner outside CI. ``mode_change`` at 100 fF, 0 and 20 nA: both crossings right at every corner, baseline within 1.2 mV of VREF.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - 1
     - The fast path's offset current exceeds the slow loop's standing current, so the sink cuts
       off in some channels and their threshold moves with leakage.
     - Threshold shift out of limit in a few percent of channels.
     - The complementary pairs have no mirror in the signal path, and the standing source is
       30 nA, above 3 sigma of the pairs' offset current. The sink never fell below 5 nA at zero
       leakage in 30 samples.
     - Own row leakage_shift_samples: the shift in every one of 10 mismatch samples. Largest shift 14.1 e over 10 samples; the nominal channel shifts 8.8 to 13.2 e.
   * - 2
     - A 1 us reset is too short to bias the input of a 100 fF detector.
     - False or lost hits after power-up.
     - RST_N stays low for 4 us after the supplies and biases in the start-up bench, which the
       datasheet will state as the minimum.
     - Own row power_up_100f (0 and 20 nA); ``mode_change`` at 100 fF, 0 and 20 nA at every
       corner. Met at every corner with 0 and 20 nA.
   * - 3
     - The margin rows leave out the loop through C_F, which is worst at 10 fF.
     - A ringing amplifier passes the row.
     - The stability bench also breaks the loop at the follower output, ahead of C_F and the
       pair's gate, and reports the lower of the two margins.
     - ``stability``: pair_pm_deg, follower_pm_deg, fast_pm_deg.
   * - 4
     - The test buffer is never simulated on, and a PMOS follower has no headroom at 1.71 V.
     - A dead buffer meets every row.
     - Three open-loop followers (PMOS up, NMOS down, PMOS up), 137 mV or more of headroom at
       every corner and crossing in its block bench.
     - Own rows monitor_gain_1000e and monitor_gain_8000e (buffer on, 5 pF on MON). Gain 0.59 to 0.62 at 1000 e and 0.66 to 0.67 at 8000 e over the corners.

Findings of the review of the first cut
---------------------------------------

The first cut departed from the plan (complementary fast pairs, a standing current, a settling
amplifier, one follower, poly preamp loads, a clamped NMOS-input comparator, a three-follower
test buffer), so it had the same kind of review, by case, on its netlists and waveforms. Its
findings are R12 to R18. "Drawn" figures come from ``signoff run signoff/taypix.toml`` with the
extracted CSA in the channel, "schematic" figures from ``signoff sim ... --schematic`` runs of the
same tree or of the CSA's own design runs, as named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * -
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - R12
     - The CSA's PMOS load kept VSD 45 mV below VDSAT at ss_cold and 99 mV below at
       ss/1.71 V/70 C, and the charge gain there fell to 18 uV/e.
     - Degrades every figure in electrons at slow corners.
     - Load W/L 1.6 (3.2/2), follower 4/0.15 at 3.6 uA, N pair 1.4/0.5. The preamp pair is
       22/0.37 with a tail of W/L 40.
     - ``headroom`` (schematic, with ``--schematic``): least VDS - VDSAT 59 mV at ss_cold (preamp
       tail), 119 mV at ss/1.71 V/70 C; the CSA's load keeps 121 mV or more at every corner and
       crossing. Charge gain at the comparator input 35 to 51 uV/e over corners and crossings
       (schematic), about 18% each way, which is wider than the 15% aimed at: the CSA's gain
       follows the MIM corner of C_F.
   * - R13
     - ENC was read at the CSA output, not at the discriminator input.
     - The ENC row was read at the wrong node.
     - The noise bench reads .noise at SIG - TH over the transient gain there at 500 e (below
       threshold, so the comparator does not switch), and prints the CSA-output figure beside
       it, with each device's share.
     - ``noise``, drawn: 131.6 / 129.8 / 137.5 e at tt / ss_cold / ff_hot (CI run of commit
       5e1ead5). CI also prints the schematic figure (``make noise-schematic``).
   * - R14
     - COMP fell 28 ns after 1500 e at ss_cold, and a 13 to 15 mV step reached SIG - TH when
       COMP switched.
     - Dead time at slow corners once extraction adds delay.
     - Wider comparator mirror (3/3), smaller pair (1.8/1, about 10 fF), and gate-overlap
       dummies that load both inputs alike. Three further attempts (a 1/1 mirror with an lvt
       rest clamp, a longer high clamp, a 3 uA tail) reached 18.6 ns at ss_cold but chattered on
       a slow ramp or wasted current at ff_hot, and were reverted. Out of reach after these
       three recorded attempts (doc/attempts).
     - ``sequence`` (row comparator_clear_1500e), drawn: 17.4 / 22.3 / 16.0 ns at tt / ss_cold /
       ff_hot, 22.0 ns at ss/1.71 V/70 C (before the last changes), so the row is pending. ``double`` (row double_1500e):
       hit, hit at every corner. Kickback at the comparator's inputs in its block bench 0.14 /
       3.25 / 0.07 mV (schematic).
   * - R15
     - The trim aimed at 1000 e in operating points, so trimmed channels fired near 1230 e.
     - The main figure was not taken at 1000 e.
     - ``make thresholds`` writes beside each VTH the operating-point threshold at which the
       nominal channel fires at 1000 e, and the trim picks the code nearest it, then bisects the
       firing threshold there. The gap itself is out of reach after three recorded attempts
       (smaller comparator mirror, narrower preamp pair, both: 133 to 144 e at best, with a
       chatter). The firing dispersion at the chosen code follows the comparator's second-stage
       offset; a second stage of four times the area halved its spread but chattered on a slow
       ramp (doc/attempts). The DAC's unit is now 76 nA (LSB about 118 e), so the pre-trim spread
       fits 3.5 sigma above mid-code (row trim_range_above).
     - ``trim``, drawn, 40 samples (``signoff sim signoff/taypix.toml trim --corner tt --samples
       40``): 33.4 e rms after trim in operating points, codes 2 to 12; 96.6 e rms in firing
       thresholds (out of reach); 224.9 e before trim; mean range above mid-code 819 e (least
       774 e) against 3.5 sigma of 787 e. ``threshold`` (row fire_minus_op), drawn: 236 / 252 /
       208 e at tt / ss_cold / ff_hot, out of reach.
   * - R16
     - At RST_N release the baseline moved by up to 21.7 mV over 10 samples.
     - Wrong hits in the first microseconds after reset.
     - The reset lines are shielded from the integrator's tracks and their couplings into SG
       cancel; the settling pair and mirror are 16 um2; the standing source is 30 nA. The
       release-to-first-valid-crossing time is 5 us. Every bench that counts crossings after a
       release (sequence, double, threshold, startup, mode_change) keeps CLK low for that time
       and starts it four crossings before the first counted one.
     - Row release_settling (startup, 10 samples at tt, 50 fF, 0 and 20 nA), drawn: 0.24 mV
       worst without leakage, 0.02 mV at 20 nA (CI run of commit 5e1ead5).
   * - R17
     - ``make crossings`` stopped before running, and the crossings were not run.
     - The corners could not count as closed.
     - The crossings have their own corners in review/crossings.toml (outside CI) and their own
       tuned VTH.
     - See the crossings table below.
   * - R18
     - Four 8000 e charges in a row raise the threshold by about 160 e for a microsecond.
     - Minor, no row.
     - None. To be stated in the datasheet's operating notes.
     - ``sequence``: baseline4_mv -2.8 mV at ss/1.71 V/70 C (drawn).

Findings of the review of the drawn channel
-------------------------------------------

The drawn channel was reviewed by case as well (R19 to R33). R25 to R28 belong to later work on
the model, the trim procedure and the drawing, and are not covered here. Figures are from the
runs named in each row, on this tree unless a commit is given; "drawn" means the extracted CSA in
the channel with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * -
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - R19
     - The main figure held only on operating points (33.4 e), while a trim on firing
       thresholds, as production does it, had never been measured on transistors.
     - The headline figure, as a chip team measures it.
     - The trim bench now trims each sample as production does: in-time firing thresholds in
       true injected charge, bisected to about 1.2 e at the codes around the predicted one, and
       the code nearest 1000 e. The pre-trim spread was cut at its sources (R20, R21) and the
       DAC's step is tuned with VTH (R30).
     - Row dispersion_production (trim, 40 samples at tt, drawn, CI run of commit 5e1ead5):
       37.6 e, against 45.6 e for the design before (39 samples). One 134 e step over the
       square root of 12 is 39 e, so the 30 e target needs a smaller step, which the range row
       allows only with a smaller pre-trim spread (see the offset budget below).
   * - R20
     - The CSA baseline (4.13 mV rms, 147 e) and the discriminator (about 150 e) shared the
       pre-trim spread, and no document assigned it to a device.
     - High, the trim step follows from this spread.
     - The slow amplifier is a 25/2.4 regular-Vt pair behind 330 kOhm of res_high_po (a 4 MHz
       pole with its gate), with a 1/16 mirror whose gm matches the pair's. The baseline falls to
       about 2 mV rms. The preamp's pair kept its area, because a larger gate on the CSA output
       cost the fast loop 10 degrees. The offset budget by block is below.
     - ``baseline`` (40 samples at tt, drawn): 2.05 mV against 4.18 mV before; 2.06 mV in the
       trim bench's baseline_mv. Pre-trim spread 153 e in operating points and 197 e in firing
       thresholds (CI run of commit 4b32ffb), against 197 e and 252 e before. Since the fast loop
       stopped ringing (R33) the charge gain is 17% lower, and the spreads are 187 e and 226 e
       (CI run of commit 5e1ead5).
   * - R21
     - The preamp's 2.2 ns pole was blamed for most of the firing excess.
     - High.
     - Cascodes with their gates on the common-mode node hide the pair's drains from the
       outputs. The pole is 0.67 to 0.98 ns at every corner and crossing at the same 4 uA, with
       every device 75 mV or more above VDSAT. The gain falls to 1.3 to 1.9, because gm over the
       output capacitance bounds gain over pole. The excess fell only from 236 to 205 e at tt, so
       most of what is left is the comparator's (about 8.5 mV of firing excess at its input).
     - ``preamp_block``: tau_ns at every corner and crossing. ``threshold``: fire_minus_op_e
       (row fire_minus_op, still out of reach).
   * - R22
     - No mismatch bench saw the injection capacitor's error, taken as 2.24% for C_inj.
     - High for the main figure, as stated.
     - The kit's model gives cap_mim_m3_1 a mismatch of 0.47% over the square root of its
       area in um2 (sw_mm_cmim), so C_inj (1.4 um square with the kit's edge) has 0.35%, about
       3.5 e at 1000 e, within the 1.2% asked; a 30-instance AC run in ngspice agreed. C_inj
       keeps its size, so ENC pays nothing. The trim bench integrates the current through C_inj
       in each sample and prints every threshold in true and asked charge.
     - ``trim``: charge_ratio (0.4% rms over 40 samples, with the switches' feedthrough).
   * - R23
     - Firing searches accepted a COMP rise up to 30 or 40 ns after the charge.
     - Medium.
     - Every firing search (trim, threshold, tune, the model bench's transistor runs and its
       own threshold bench) counts a rise only within 19 ns of the charge.
     - Rows hit_in_time (threshold, every corner) and arrival_shift (arrival, tt: the
       threshold read from HIT for charges 4, 5 and 6 ns after the edge).
   * - R24
     - With COMP high and 1 to 20 mV of overdrive the comparator draws several times its
       resting current at ff_hot.
     - Medium.
     - None yet. The high clamp holds SECOND at 0.66 to 0.81 V at ff_hot, next to the driver's
       trip point. Three attempts at the cause (doc/attempts) either cured it with a 28 mV
       offset, lost the ramp's edges, or doubled the delays.
     - Row comparator_high_current (comparator_block, every corner): 1.0 at tt and ss_cold,
       6.8 at ff_hot. Out of reach after three recorded attempts.
   * - R25 to R28
     - The model's large signals and pulse pairs (R25), the drawn CSA's wiring and guard (R26),
       the trim procedure's calibration and masking (R27), and the planted layout fault (R28).
     - As stated in the review.
     - None in this tree. They belong to the model and trim-procedure work and to the next
       drawing work.
     - Not yet shown.
   * - R29
     - A sample rested with COMP high or low for the same input, well beyond any hysteresis.
     - High, a pixel lost.
     - The second stage compares FIRST with MIRROR through a 4:1 skew of about 50 mV, and its
       small devices (XM5 0.42/0.35, XM7 and XM8 0.42/0.5, whose drain-induced barrier
       lowering alone moved XM8's current by 70% in one sample) give it 10 to 15 mV of offset.
       Where that offset ate the skew, the rest clamp conducted backwards and pinned FIRST to
       MIRROR below the trip point: on this tree's first trim run one sample at tt rested high at
       code 0 with 13.8 mV against it and fired only at 2500 e at mid-code, and another never
       fired at any code. XM6 is now eight times XM5, for about 75 mV of skew.
     - ``comparator_states`` (row comparator_one_state, 20 samples at each corner, no sample
       with two states); the trim bench trims every one of its 40 samples at tt. The first trim
       run of this tree had two such samples in 40, the one before this change one. Not shown at
       ss_cold and ff_hot (``make mismatch-corners`` was not run).
   * - R30
     - The trim step in electrons changed by 1.3 times over the corners.
     - Medium.
     - The column's DAC reference is tuned with VTH by ``make thresholds``, as a chip's trim
       range is set with its threshold: the tune bench scales it so that the in-time firing step
       between codes 4 and 12 is the chosen step at every corner.
     - ``tune``: step_e 134.3 / 134.3 / 134.2 e at tt / ss_cold / ff_hot, with the reference at
       93.1 / 81.5 / 103.1 nA (``make thresholds``). ``make mismatch-corners`` (trim at ss_cold and ff_hot, 40 samples
       each) was not run on this tree.
   * - R31
     - Crossings with almost no margin.
     - Medium.
     - Not rerun on this tree (see the crossings table below). The preamp's block bench was run
       at every corner and crossing: pole 0.67 to 0.98 ns, every device 75 mV or more above VDSAT.
     - ``make crossings``, after ``make thresholds`` at the crossings.
   * - R32
     - An 8000 e charge pulled the channel's VTH pin down by 3.4 mV at ss_cold.
     - Minor for one channel.
     - The preamp's cascodes leave the VTH-side gate's coupling smaller.
     - ``sequence``: vth_kick_mv, printed at every corner.
   * - R33
     - With SL on OUT, as wired, the fast loop had 27 to 35 degrees at 10 fF.
     - High, a binding row.
     - The settling pair's gate sits behind the first 55 kOhm of the SL string.
     - ``stability``, row fast_loop_pm.
   * - R34
     - On extracted kit cells the hit logic put power at 50.2 uW at tt.
     - High, a binding row.
     - The latches' D is tied high, so the phase no longer runs through the idle flip-flop.
     - ``power``: total_uw.
   * - R35
     - The datasheet's VB_DAC reference read 71.6 to 90.6 nA, not the tuned values.
     - Minor, documents only.
     - The cell points to Threshold and trim.
     - Tuned table of ``make thresholds``.
   * - R36
     - The rows out of reach had no budget of shares.
     - Medium.
     - Share benches and budgets below. The largest share of comparator_clear_1500e, the CSA's,
       had no attempt, and attempt 4 aimed at it.
     - ``make shares``; the trim bench's samples.

Offset budget at tt
-------------------

Each source's sigma at its own node, from fixed-seed mismatch runs at tt, and referred to the CSA
output through the charge gain there (24.2 uV/e). Block figures are schematic runs of each
block's own bench (40 samples), taken before the fast loop's change (R33), which does not touch
those blocks; channel figures are the trim bench's 40 samples on the drawn CSA (``bash .ci/run``
on a clean clone of commit 5e1ead5).

.. list-table::
   :header-rows: 1

   * - Source
     - Before (4dcd618)
     - Now, at its node
     - Now, at the CSA output
     - Run
   * - Slow amplifier, through the baseline
     - 4.05 mV, 144 e
     - 2.09 mV at OUT
     - 86 e
     - ``baseline`` (drawn) and the trim bench's baseline_mv
   * - Settling amplifier, at the release
     - held baseline 6.2 mV rms, 2.30 mV left at 5 us
     - handover 2.43 mV rms, 0.24 mV left at 5 us
     - none once settled
     - ``startup``, 10 samples, drawn
   * - Preamp pair and loads, DAC at mid-code
     - 2.82 mV
     - 2.82 mV at its input
     - 117 e
     - ``preamp_block``
   * - Comparator pair and first stage
     - 4.79 mV at its input
     - about 5.0 mV at its input, over a gain of 1.58
     - 131 e
     - ``comparator_block``, ``comparator_states`` (20 samples)
   * - Comparator second stage, through the firing excess
     - 79 e
     - 3.0 mV of firing excess at its input
     - 79 e
     - the trim bench's firing minus operating-point threshold at mid-code
   * - DAC units at mid-code
     -
     - 8 units against 8 fixed, about 2.7% a unit
     - about 10 e (estimate)
     -
   * - C_inj
     - 0.35% (kit model)
     - 0.4% of charge through C_inj
     - 4 e at 1000 e
     - the trim bench's charge_ratio
   * - C_F and the charge gain
     -
     - 0.8% of gain
     - 8 e at 1000 e
     - the trim bench's gain_uv_per_e

The quadrature sum of the operating-point sources is about 196 e, against 187 e measured by the
trim bench (153 e at the higher gain of the ringing loop, 197 e before that). The block figures
were taken with stand-ins for their neighbours (the comparator's input from 34 kOhm sources at a
fixed common mode), and a sigma from 40 samples carries about 11% of its own uncertainty, which
covers the difference. With the firing excess the sum is about 212 e, against a measured pre-trim
firing spread of 226 e (197 e and 252 e before). The slow amplifier's share is now the smallest of
the three large ones; what is left is the preamp's pair, whose area the CSA's fast loop cannot
afford to grow, and the comparator, whose second stage also sets the firing excess.

Budgets of the rows out of reach
--------------------------------

Each row recorded out of reach is split into shares by the stage or device that makes it. The
share benches run with ``make shares`` (design benches, no row uses them), on the channel with the
drawn CSA where the row is a channel row and on the comparator block bench's stand-ins where it
is a block row. Figures below are from those benches on the design of commit 1ed0c66 unless named otherwise.

comparator_clear_1500e
   Time from the 1500 e charge to each stage's return through its own switching level
   (``clear_shares``). The CSA's share is OUT back through VTH, the preamp's is SIG - TH back
   through zero, the comparator's is SECOND back through the driver's trip point, and the
   driver's is COMP through half the supply.

   .. list-table::
      :header-rows: 1

      * - Share
        - ss_cold
        - tt
        - ff_hot
      * - CSA, time over threshold
        - 11.19 ns
        - 10.49 ns
        - 11.17 ns
      * - Preamp
        - 1.52 ns
        - 1.47 ns
        - 1.40 ns
      * - Comparator stages
        - 9.33 ns
        - 5.77 ns
        - 3.93 ns
      * - Driver
        - 0.83 ns
        - 0.46 ns
        - 0.17 ns
      * - COMP falls (the row)
        - 22.88 ns
        - 18.19 ns
        - 16.66 ns

   The largest share at the binding corner is the CSA's. Attempts 1 to 3 worked on the
   comparator, the second share. Attempt 4 doubled the feedback's references, which cut the
   CSA's share to 7.4 ns and the row to 18.6 ns at ss_cold, but took ENC to 150.6 e and the fast
   loop to 35.7 deg at ff_hot.

fire_minus_op
   The gap between the in-time firing threshold and the operating-point threshold, split at the
   firing charge (``fire_shares``). The preamp's share is what its pulse response gives up
   against its DC gain (1.58 at tt). The comparator's share is how far its input must be carried
   past the static trip for COMP to rise within 19 ns. Both are referred to charge through the
   preamp's DC gain and the CSA's charge gain.

   .. list-table::
      :header-rows: 1

      * - Share
        - tt
        - ss_cold
        - ff_hot
      * - Preamp pulse loss
        - 52.9 e (2.02 mV)
        - 74.9 e (2.71 mV)
        - 37.6 e (1.43 mV)
      * - Comparator dynamic excess
        - 96.8 e (3.70 mV)
        - 71.7 e (2.60 mV)
        - 103.8 e (3.95 mV)
      * - Left over
        - 0.8 e
        - 0.8 e
        - 0.8 e
      * - fire_minus_op (the row)
        - 150.4 e
        - 147.4 e
        - 142.3 e

   The largest share at tt, where the row binds, is the comparator's. Attempts 1 and 3 cut the
   comparator's mirror for a larger swing at FIRST, and attempt 2 narrowed the preamp pair.

dispersion_fired_trimmed
   At each sample's trimmed code the firing threshold is the operating-point threshold plus the
   firing excess. Over the trim bench's 40 samples (CI run of 1ed0c66, per-sample trimmed_e and
   fired_trimmed_e) the trimmed operating points spread by 29.3 e and the excess by 73.3 e, with a
   correlation of 0.006. The excess is 86% of the variance of the 79.1 e.

   The excess by device, from ``excess_shares`` at tt: each device's threshold is moved by one
   sigma of the kit's mismatch (its matching constant over the root of the gate area) in either
   direction, and the excess is bisected to 0.04 mV on the block bench's CSA-shaped pulse.

   .. list-table::
      :header-rows: 1

      * - Device
        - W/L (um)
        - Sigma of threshold
        - Excess per sigma
        - Share of variance
      * - XM7, XM8 (output mirror)
        - 0.42/0.5
        - 16.1 mV
        - 0.80, 0.82 mV
        - 71%
      * - XMCL (rest clamp)
        - 0.42/0.15
        - 55.5 mV
        - 0.47 mV
        - 12%
      * - XMB (bias)
        - 2/1
        - 2.8 mV
        - 0.35 mV
        - 7%
      * - XM5 (second-stage pair)
        - 0.42/0.35
        - 15.3 mV
        - 0.27 mV
        - 4%
      * - XMR (bias)
        - 1/2
        - 4.1 mV
        - 0.27 mV
        - 4%
      * - XM6, XMT, XMT2
        -
        -
        - 0.08 to 0.12 mV
        - 2%
      * - XM1 to XM4, XMCH
        -
        -
        - 0.02 mV or less
        - 0.1%

   The root sum of these linear shares is 1.36 mV, less than the 2.1 mV spread of the comparator
   block bench's own firing excess (40 ns window) over 20 mismatch samples at tt, because the output mirror acts one-sidedly: the
   excess rises by 1.1 mV at +1 sigma of XM8 but falls by 0.5 mV at -1 sigma. The output mirror
   is the largest share. Attempts 2 and 3 enlarged the second stage, the mirror with it.

comparator_high_current
   Supply current by branch at ff_hot (``comparator_current_shares``), at rest and with COMP high
   at 1 to 20 mV of overdrive. The branches add up to the supply's current within 0.6 nA.

   .. list-table::
      :header-rows: 1

      * - Branch
        - At rest
        - 1 mV
        - 20 mV
        - Share of the rise
      * - Driver inverter, through current
        - 0.15 uA
        - 22.34 uA
        - 3.59 uA
        - 100%
      * - Mirror loads XM3, XM4
        - 2.28 uA
        - 2.26 uA
        - 2.28 uA
        - -0.1%
      * - Tail source XMT2, bias XMR
        - 1.39 uA
        - 1.39 uA
        - 1.39 uA
        - 0
      * - Total (the row's ratio)
        - 3.83 uA
        - 26.00 uA (6.79)
        - 7.26 uA (1.90)
        -

   With COMP high the high clamp holds SECOND at 0.63 to 0.80 V, against the driver's trip
   point of 0.85 V, so both of the driver's devices conduct. At tt and ss_cold SECOND sits 0.35 V
   or more below the trip point and the ratio is 1.0. Every attempt aimed at this share: a
   current-limited driver, hysteresis that snaps SECOND to a rail, and a cascoded stage that
   gives SECOND the gain to reach one.

Crossings
---------

The table below, but for its fast-loop margins, was taken before this tree's changes to the slow
loop, the preamp and the comparator, and has not been rerun on them. VTH, the trim target and
the DAC reference of each crossing in benches/thresholds.spice are tuned on this tree by ``make
thresholds`` with the crossings' names, but ``make crossings`` has not been run on them, so R31
stays open. CSA and discriminator figures are
schematic runs of the block benches; channel rows marked drawn ran with the extracted CSA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Headroom (mV)
     - ENC (e)
     - Fast-loop margin (deg)
     - Sequence, recovery, COMP clear
     - Comparator delay rise / fall at 10 mV (ns)
   * - ss, 1.71 V, -20 C (ss_cold)
     - 59
     - 117.6; 119.1 drawn
     - 60.2 drawn
     - 5, 34.5 ns, 22.5 ns drawn
     - 5.48 / 9.78
   * - ss, 1.71 V, 70 C
     - 119
     - 135.4; 139.2 drawn
     - 61.1 drawn
     - 5, 37.2 ns, 22.0 ns drawn
     - 5.66 / 7.90
   * - ff, 1.71 V, 70 C
     - 136
     - 121.0
     - 58.8 drawn
     - 5, 28.3 ns, 17.2 ns
     - 5.04 / 5.35
   * - ff, 1.71 V, -20 C
     - 96
     - 102.2
     - 60.3 drawn
     - 5, 27.0 ns, 16.4 ns
     - 4.57 / 6.11
   * - ss devices, low R and C
     - 103
     - 116.1
     - 59.3 drawn
     - 5, 31.4 ns, 21.7 ns
     - 5.36 / 7.94
   * - ff devices, high R and C
     - 151
     - 121.5; 122.7 drawn
     - 55.7 drawn
     - 5, 34.0 ns, 17.3 ns drawn
     - 4.93 / 5.36

Schematic figures of the crossings other than ss_cold were taken with the standing current at
30 nA, as now, but before the preamp pair, the settling amplifier and the DAC's unit changed; the sequence there ran on stand-in VTH values
except where marked drawn. The fast-loop margins alone are this tree's, drawn, with SL on OUT
(``signoff sim review/crossings.toml stability`` at each crossing), and hold the 55 degrees
aimed at before drawing. ENC missed the 135 e target at ss/1.71 V/70 C; the limit held.

Changes from the plan
---------------------

The first cut's departures from the plan had their review with R12 to R18 above:

- Fast loop: two complementary pairs in place of one pair and a mirror.
- Slow loop: a standing current (30 nA), and a separate settling amplifier in place of a
  boosted tail.
- CSA: one follower, with a capacitor on the high-impedance node (5.4 fF drawn, plus about 5 fF
  of wiring).
- Preamp: poly loads to a shared diode in place of NMOS diode loads.
- Test buffer: three followers in place of one PMOS follower and an output switch.
