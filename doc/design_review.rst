Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and later by a second reading
of the plan and the specification. This table keeps what they found, the fix, and the run that covers each
case. Figures are from schematic runs; the run is named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The paper's gate shift turns M5 to M8 off at 3.0 V, ss_cold (the quad would need about 3.96 V).
     - serious
     - The shift is in the sources. All eight gates sit on the inputs, M5 to M8 on vddq, M1 to M4 on vdds,
       0.3 to 0.4 V lower.
     - ``tb/ddofa_dc.sp`` at ss_cold, 3.0 V: every quad device conducts over vcm +/- 0.3 V, but port A is off by
       73 mV at the ends of that range and 21 mV at +/- 0.25 V. The THD row misses at ss_cold (-39.8 dBc).
   * - R2
     - With the triode bodies on vss the gate needs 2.92 to 3.0 V at ss_hot, above the top tap.
     - serious
     - Triode pairs and the string diode in an isolated p-well on vcm over deep n-well. vg spans about 2.10 to
       2.68 V over the codes.
     - The calib row at ss_hot: final code 26 of 31 (f0 94.17 kHz, unmet for excess phase, not for range).
       The crossing run at ss_hot with res low (``make crossings``): code 30 of 31 in both passes, so the
       range still holds, but f0 reads 88.97 kHz with Q 1.34, listed as unmet in the pending list.
   * - R3
     - The string's span follows the poly sheet resistance (15 % short at res low).
     - moderate
     - The string is graded for 3.5 % a code and centred on the typical corner (``tools/gen_tune.py``). The
       calibrated codes are 16, 13, 26 and 4 at tt, ss_cold, ss_hot and ff_cold.
     - The crossing run at ss_hot with res low (code 30, see R2).
   * - R4
     - Calibration starts while VDDA still ramps, and ends at 00000 or 11111 with done high.
     - serious
     - The SAR waits for ``ready`` and then 24 cycles.
     - ``tb/ovarc_cal_tb.sv`` (late ready, reset in the middle), and the whole-circuit run with VDDA ramping
       over 100 us after reset release (``make crossings``): ready rose at VDDA 2.906 V, calibration ended
       on code 16 in both passes, 157 cycles after reset release, f0 98.80 kHz, Q 0.765.
   * - R5
     - A strobe on the edge that ends the window reads the replica 3 to 8 % short.
     - serious
     - A settle cycle between integrate and compare.
     - The calib bench prints the replica output at the window end and at the strobe. At tt the settle cycle
       moves it by 14 mV, at ss_hot by 52 mV.
   * - R6
     - The SAR truncates, so quantisation is 0 to -3.6 % and the budget sums to 6.3 %.
     - serious
     - Precharge past the target swing so that the passes round. It now sits three quarters of a step past,
       and the chopped pass runs half a step up (see C2 and R20).
     - ``tb/ovarc_cal_tb.sv`` (every target in eighth steps), and the calib rows.
   * - R7
     - Replica offsets integrate with no loop round them (2.4 % sigma of f0).
     - serious
     - Two chopped passes, reference and precharge swapped and the comparator sense inverted.
     - The f0 mismatch row, and the codes of both passes printed by the calib bench.
   * - R8
     - A NAND latch after a PMOS StrongARM is forced to 1 and 1 in every reset phase.
     - serious
     - NOR SR latch, buffered from the regeneration nodes.
     - ``tb/comparator.sp`` reads the latch 250 ns after the strobe has fallen.
   * - R9
     - Sizing the quad for offset puts the r2 node pole too low for 55 degrees at ff_cold.
     - moderate
     - With chopping the quad is sized for bandwidth and noise.
     - The loop row at ff_cold.
   * - R10
     - The kit's triode noise reads low at VDS = 0.
     - moderate
     - The noise bench measures a lone triode unit against 4kT gds and adds what is missing, node by node.
     - ``tb/noise.sp`` prints ``triode_noise_ratio`` and both figures.
   * - R11
     - CI time on two cores.
     - moderate
     - Two THD periods, the logic frozen after done.
     - The CI log's run time.
   * - R12
     - The first cut's DDOFA input offset is ten times the plan's estimate (sigma 33.7 mV at tt), from the
       rail-referenced quad and a folding path weighted by I/Gm of about 1.5 V.
     - serious
     - One tailed PMOS pair per port with crossed drains, 60 um2 a device, and folding sinks of 17 uA on 0.4 V of
       W 2 um poly.
     - ``ddofa_offset``, 30 samples: sigma 4.25 mV at tt and 4.31 mV at ss_hot (sign-off run, extracted core; unmet against 4 mV, pending) (row ``ddofa_offset_sigma``), and the f0 and THD mismatch rows.
   * - R13
     - The floating output has a systematic common-mode current (+200 nA at tt, -169 nA at ss_hot).
     - moderate
     - The output tail copies a diode fed by exact copies of both sinks, and the diode's drain sits on a copy of
       the P pair, so it sees the tail's Vds.
     - ``ddofa_offset`` at every corner: -2.5 to +2.2 nA over the corners (signoff sim run on the extracted core) (row ``ddofa_output_cm_current``).
   * - R14
     - The quad leaves strong inversion at ff_cold and runs out of headroom at ss_cold (THD -36.1 dBc at ff_cold).
     - serious
     - Tailed pairs: the tails fix the current, so the pins' common mode moves the source nodes only.
     - The THD row at every corner: -75.7, -75.1, -65.8 and -65.6 dBc at tt, ss_cold, ss_hot and ff_cold (signoff sim, extracted core); the five tt mismatch samples meet -40 dBc in the sign-off run.
   * - R15
     - The response is not second order, so f0 depends on its definition (3 % apart at tt).
     - serious
     - A faster, corner-tracking loop, Crep set on the extracted core, and an AC f0 row beside calib's.
     - ``calib`` 98.1, 99.4, 95.3 and 98.0 kHz at tt, ss_cold, ss_hot and ff_cold (extracted core); ``ac`` at the -90 degree point 99.9, 104.3, 100.3 and 98.7 kHz (row ``f0_ac``).
   * - R16
     - The output stage slews on its standing current; start-up took 20.19 us at ss_hot.
     - moderate
     - Sinks of 1.8 uA and a tail of 3.6 uA in each DDOFA; folding sinks above both tails so no cascode cuts off on a
       step. Twice the largest output current (3.6 uA) is not reached (see D5).
     - The start-up row: 12.7 to 15.0 us over the corners (signoff sim, extracted core, before the last capacitor change).
   * - R17
     - The rail-referenced quad cannot reach 4 mV of offset at any usable area.
     - serious
     - As R12.
     - As R12.
   * - R18
     - Output-stage and bias current noise is three times its allocation (first cut 155 uV at ss_hot).
     - serious
     - Degenerated class-A output stage with L 8 tails and sinks; the C-node noise target itself is not met
       (``doc/ddofa.md``).
     - The noise row: 98.6 to 129.4 uV over the corners (signoff sim, extracted core, before the last capacitor change).
   * - R19
     - No fixed predistortion centres Q over the corners (0.704 to 0.868 in the first cut).
     - serious
     - Loop crossings raised and kept within a factor of about 2 over the corners; C1 against C2 sets Q 6 % under
       sqrt(R1/R2). The window 0.67 to 0.74 is not reached at every corner.
     - ``calib.q``: 0.697, 0.711, 0.743 and 0.658 at tt, ss_cold, ss_hot and ff_cold (extracted core) (locked row 0.6 to 0.85 met; the project's row ``q_calibrated_target`` missed, in the
       pending list).
   * - R20
     - The rounded mean of two rounded passes can be a full step off (target 13.01 with 0.495 step of pass
       error reads 14 and 13, and 13.5 rounds to 14).
     - serious
     - The logic keeps the sum of both pass codes. ``code`` is the sum halved and the new output ``half`` its
       LSB. In the tuning string ``half`` steers a 1/48 copy of the top mirror into the string, 2.08 % more
       current, so the string stays 5-bit.
     - ``make logic-bench``: every target from a step below the range to a step above it in eighth steps,
       eight offsets, 2120 calibrations, no failures. The error is at most 2/8 step without offset and 4/8
       step with one. ``make tune-step``: the half step is 0.42 to 0.53 of a code step over the codes at tt,
       ss and ff, cold and hot. The calib run at tt: passes 17 and 16, code 16 with ``half`` set, f0
       100.32 kHz, Q 0.766, 66 cycles.
   * - R21
     - Chopping leaves the output branches' gain ratio Io-/Io+.
     - moderate
     - A block target of 0.3 % sigma, held by the loop forcing Io+ into R and by one tail feeding both outputs.
     - ``ddofa_offset``, 30 samples: sigma within 0.3 % at tt and ss_hot (sign-off run, extracted core) (row ``ddofa_ratio_sigma``).
   * - C1
     - The square-law quad at 1.25 and 0.95 V overdrive cannot meet the noise row within the current budget
       (about 220 uV against 150 uV).
     - serious
     - Regulated quad rails (vddq for about 0.7 V overdrive at vcm), degenerated folding sinks.
     - The noise row: 102.8 to 155.2 uV over the corners, unmet at ss_hot, so the case stays open.
   * - C2
     - Rounding the mean of two half-step-rounded codes can err by a full step.
     - serious
     - The precharge sits three quarters of a step past the target (vcm +/- 0.2581 V) and the chopped pass
       runs with ``half`` set, so the two passes cross a quarter and three quarters of a step past the
       target. Their sum (R20) is then the target rounded to the nearest half step, and a replica offset,
       which moves the passes apart, keeps the error within half a step. A shift common to both passes
       could not do this, because with no offset both passes read the same code and the sum is even.
     - ``tb/ovarc_cal_tb.sv`` (see R20).
   * - C3
     - A chopped pass clips at the end of the code range at the extreme corners.
     - serious
     - The diode overdrive carries most of the mobility spread, and the string is centred so that every
       corner's code lies at least five codes from either end.
     - Calibrated codes 4 to 26 over the corners. The case stays open: two of five tt mismatch samples clip
       at codes 0 and 31 in one pass, and f0 mismatch samples at ff_cold and ss_hot are not run yet.
   * - C4
     - Nothing generates ``ready``, so a slow VDDA ramp is calibrated below the supply range.
     - serious
     - A supply detector compares divided VDDA with vcm and asserts ``ready`` above about 2.9 V.
     - ``tb/detect.sp`` (threshold 2.896 to 2.899 V at the corners, 1 ms ramp, detector alone), and the
       whole-circuit run with a 100 us VDDA ramp (R4). A 1 ms whole-circuit ramp is not run: it is about 50
       minutes of simulation.

The second cut's DDOFA, with its budget by device (``doc/ddofa.md``), was then reviewed against the specification's
rows by a reviewer who had no part in it, with simulations of the schematic. The version it read had Miller
capacitors from the outputs back to the gain stage. Its findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Q below 0.6 at every corner (0.533 to 0.568 over all codes), because the output stage copies the Miller
       capacitor's current on the R node into the C node, which puts about 1 pF across each integrator's resistor.
     - serious
     - The compensation went back to 1.5 pF to vss through a zero resistor, with a degenerated class-A output
       stage whose transconductance allows it.
     - ``calib.q``: 0.697, 0.711, 0.743 and 0.658 at tt, ss_cold, ss_hot and ff_cold (extracted core).
   * - D2
     - The replica's 0.2 V step latches a DDOFA at tt and ff_cold, and a 1 Vpp input step overshoots up to 30.5 %,
       because the gain stage's slew current through the Miller capacitor exceeds the output stage's current and
       both pairs can steer 16 uA into a 14 uA sink.
     - serious
     - The Miller capacitors went (D1), and the folding sinks carry 17 uA. No replica-step or 1 Vpp step bench at
       every corner was added; the calib passes and the start-up row stand for them.
     - Replica swing at the window end within 35 mV of the target over the corners (``calib``), start-up row.
   * - D3
     - The capacitor on the C node adds 28 % to Crep and 10 % to C1 and C2, which moves calibrated f0.
     - serious
     - As D1; Crep is set on the extracted core.
     - The calib rows.
   * - D4
     - The CMFB tails, keep-alive and follower sinks have less degeneration than their master and run at up to
       twice their design current.
     - minor
     - Narrowed; the comments give the currents they carry (CMFB tails 5.3 to 5.9 uA).
     - Operating points of ``ddofa_offset``.
   * - D5
     - The missed noise and peak-current targets have no row and no pending entry, and the pending list still
       gave the first cut's figures.
     - moderate
     - Both targets stand in ``signoff/pending`` with their best figures; the pending list was renewed from the
       final run.
     - ``signoff/pending``.


Third cut
---------

The second cut, measured as a user drives an anti-aliasing filter, was reviewed again with the specification and
the plan's third-cut section. R22 to R27 and R35 are what the third cut must mend; R28, R29 and R31 concern the
tracking mode, which comes after it, and R25 the drift that tracking answers. Where the last column says "not
built", no run covers the case yet and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Two tones of 0.5 Vpp differential each at 200 and 210 kHz after calibration open DDOFA1's loop at every
       peak. The class-A output delivers 1.8 uA, which is the peak current of a 1 Vpp input above f0 into R1.
     - serious
     - A class-AB output stage with one signal path, compensation inside the gain stage, peak current of at
       least 3.6 uA.
     - ``blocker`` at every corner (row ``blocker_product``, at most -60 dBc) and ``ddofa_peak`` (row
       ``ddofa_peak_current``). Unmet: -32.86 dBc at tt with the class-A output (``signoff sim`` of 955d2cf, schematic with the extracted core); the class-AB stage is not merged.
   * - R23
     - At the calibrated code the f0 definitions disagree at ss_hot (two-tone fit 95.30, -90 degrees 98.95, -3 dB
       101.5 kHz), and ff_cold reads Q 0.658. The 6 % corrections of C1/C2 and Crep fit no single corner.
     - serious
     - Loop speed that tracks the resistors; the definitions within 2 %; the corrections removed.
     - ``ac`` prints all three definitions at every corner (row ``f0_definitions``). Unmet at ss_hot; -1.815 % at tt (fit 98.12, -90 degrees 99.93, -3 dB 96.92 kHz, ``signoff sim`` of 955d2cf). Tracking bias not built; the corrections are still in.
   * - R24
     - ``calib`` reads 95.28 kHz at ss_hot, 0.3 % inside the specification, and one f0 mismatch sample of
       ``make crossings`` reads 94.77 kHz.
     - serious
     - Calibrated f0 within 97.5 to 102.5 kHz at every corner as a project row.
     - ``calib`` (row ``f0_calibrated_target``) and ``make crossings``. Unmet at ss_hot (95.28 kHz, CI sign-off run of a3fa4dc).
   * - R25
     - f0 drifts about 0.4 %/degree C after calibration (code found at tt: 131.2 kHz at -40 and 83.1 kHz at
       85 degrees C).
     - serious
     - A tracking mode after ``done``.
     - Not built (the tracking issue).
   * - R26
     - Untrimmed output offset 3 sigma 35.4 mV over 10 samples.
     - moderate
     - DDOFA offset sigma at most 4 mV (candidate: load resistors W 1.4 um, loads W 48 L 4), output offset
       3 sigma at most 20 mV.
     - ``ddofa_offset`` (30 samples at tt and ss_hot) and ``offset`` (row ``output_offset_untrimmed_target``).
       Unmet: 4.25 and 4.31 mV, 3 sigma 35.4 mV (CI sign-off run of a3fa4dc).
   * - R27
     - CI took 2980 s on 8 cores; the whole-circuit runs with the SAR in d_cosim take 10 to 17 minutes each.
     - moderate
     - The logic stays in ``calib`` and ``typ``; ``thd``, ``ac``, ``blocker`` and the model's run hold the code
       found by a replica trim search (``tb/trim_search.ngs``); ``.options xtrtol=7`` in the runs with d_cosim.
     - The CI log's run time (README).
   * - R28
     - Tracking at the filter's own code settles three quarters of a step high.
     - serious
     - The replica gets its own vg and runs the two-pass search in the background.
     - Not built (the tracking issue).
   * - R29
     - "Both phases agree" turns replica offset into a dead band.
     - serious
     - As R28.
     - Not built (the tracking issue).
   * - R30
     - Two separately controlled class-AB outputs give about 1.3 % sigma of Io-/Io+ and 20 nA into the C node for
       each millivolt between ocm and their balance point.
     - serious
     - One signal path: the class-AB stage drives the R node and Io- copies its push and pull currents through
       degenerated mirrors.
     - ``ddofa_offset`` rows ``ddofa_ratio_sigma`` and ``ddofa_output_cm_current``. Not built: the class-AB stage is not merged.
   * - R31
     - Raising ``track`` after ``done`` reads a replica that is still starting.
     - moderate
     - The 24-cycle wait reruns whenever ``track`` rises.
     - Not built (the tracking issue).
   * - R32
     - Constant-gm tails outgrow the folding sinks when hot (9.5 uA a tail at 85 degrees C against a 17 uA node).
     - moderate
     - Sinks, loads and CMFB tails from the same reference, or sinks above twice the largest tail.
     - Not built: the tails are not yet biased to track the resistors.
   * - R33
     - The Q window allows -3 dB points that a 2 % row would reject.
     - moderate
     - The 2 % row compares the two-tone fit with -90 degrees only; -3 dB is printed.
     - ``ac`` (``f0_split_pct`` is the row, ``f0_3db_khz`` is printed).
   * - R34
     - The CI plan did not reach 30 minutes (303 CPU minutes).
     - moderate
     - Both remedies of R27, and the time per bench in the README.
     - The CI log's run time (README).
   * - R35
     - One 1 Vpp tone inside the band distorts: -38.7 dBc at 50 kHz at tt, -28.0 at ff_cold. The pairs'
       midpoints sit on vcm, so each device's square-law current moves each half's common mode, and the triode's
       cross term makes odd products of it.
     - serious
     - Floating midpoints with a common-mode path for each half (Rm of about 10.4 R to vcm, a switch holding
       the midpoints until after ``ready``).
     - ``thd50`` (row ``thd_50k``, at most -50 dBc), the output common mode with the tone running, the model's
       split, the datasheet's THD against frequency. The floating pairs read -51.95 dBc at tt, -52.81 at ss_hot and
       -43.00 at ff_cold, but moved calibrated f0 at ff_cold to 93.5 kHz, so main keeps the midpoints on vcm and
       the row stands in ``signoff/pending`` (``doc/attempts/thd_50k_1.md`` and on).

The third-cut budget of the DDOFA and the resistors' common-mode path (``doc/ddofa.md``) was then checked against
the rows by a reviewer who had no part in it, by hand and with scratch decks of the schematic. Its findings, with
what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the pairs floating, each half's only DC path is Rc (about 21 R), so Io+ + Io- at the row's 20 nA puts
       118 mV on the band-pass common mode (5.6 mV with the midpoints on vcm).
     - serious
     - The budget holds Io+ + Io- to a few nA (1.7 nA is 10 mV) and gives the halves' DC common mode its own line.
       An active common-mode loop on the C nodes is the alternative, not built.
     - ``calib`` prints the output common-mode shift: -7.2 to +6.9 mV over the corners without mismatch, with the
       floating pairs (``signoff sim`` of merge 593214a, since backed out). Mismatch samples not run.
   * - T2
     - The hold opens about 20 us after ``ready``, and the halves' common mode then settles with a pole pair near
       4.8 kHz (47 us envelope), so a common-mode step of more than about 10 mV would break the start-up row.
     - serious
     - Keep the common-mode step small (T1).
     - Floating pairs (``doc/candidates/floating_pairs.patch``, first version): ``startup`` at tt, 11.27 us; ``tb/cm_recovery.sp``, steps of 4.8 and -4.9 mV at ff_cold
       and ss_hot. Other corners and mismatch samples not run. Not in main.
   * - T3
     - The class-AB netlist's integrator crossings at ss_hot are 0.71 and 2.16 MHz, under the budget's 3.7 MHz;
       the tails are fixed copies of iref, and the compensation grew to 5 pF.
     - serious
     - Tails biased to track the resistors and a faster loop within the ff_cold margin (74 degrees leaves room).
     - Not built: the class-AB stage is a candidate (``doc/candidates/class_ab_ddofa.patch``), not in main.
   * - T4
     - The budget described a resistor from each midpoint to vcm, while the netlist has Rc from each pin.
     - moderate
     - The section was rewritten for Rc at the pins, with its shunt.
     - ``doc/ddofa.md``.
   * - T5
     - The noise line counted six degenerated devices where eight reach the C node, and used 4kT/Rs where gm Rs is
       only 0.6 to 1.3; its own sum (0.74 pA/rtHz) is over the target of 0.60.
     - moderate
     - The line was corrected and marks the target as missed by the estimate.
     - Not run on the class-AB netlist (``noise`` at ff_cold decides).
   * - T6
     - The Io-/Io+ line assumed 0.4 to 0.5 V of degeneration; at the 1 uA standing point it is 65 to 130 mV.
     - moderate
     - The line was corrected.
     - ``ddofa_offset``, 30 samples, class-AB candidate: 0.282 % at tt and 0.256 % at ss_hot (schematic), met
       narrowly.
   * - T7
     - The pull headroom line disagreed with the netlist and took a ±0.35 V swing of the R node, which peaks at
       0.25 V (the high-pass output); the ion copies peak with ion near vcm.
     - minor
     - The line was restated for xpl at 0.75 V less the common-mode shift.
     - ``ddofa_peak``, class-AB candidate: 3.41 uA at ss_hot, missed (4.28 to 6.49 uA at the other corners).
   * - T8
     - The 50 kHz THD line used the loop gain at the fundamental, where the harmonics meet 37 and 25.
     - minor
     - The line was restated with the currents at 50 kHz (0.43 and 0.61 uA, class A) and the loop gain at the
       harmonics.
     - ``thd50``.
   * - T9
     - The tails' 0.25 V of room at 3.0 V ss_cold has no common-mode margin when a pin reaches 1.37 V.
     - minor
     - As T1.
     - Not simulated.

Fourth round: the third cut's attempts on the floating pairs and the class-AB stage were read by a reviewer who
had no part in them (reading and hand calculation, no simulation). Its findings, with what this cut did:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Pin resistors turn the DDOFAs' DC output imbalance into a lift of the channels that the replica does not
       share: with Rc of about 21 R the channels sat 5.9 and 11.7 mV above vcm at ff_cold and calibrated f0 read
       93.5 kHz.
     - serious
     - Rc of about 5.6 R on every pair, and a common-mode servo on each filter pair that holds the midpoint on
       vcm by driving the far end of Rc (``cells/cmservo.spice``, ``doc/pairs.md``).
     - ``ac`` (rows ``channel_lift`` and ``channel_lift_mismatch``), ``calib`` at every corner and its mismatch
       samples. Calibrated f0 98.79 to 101.09 kHz at the four corners and 96.90 to 100.87 kHz over five
       samples at tt (``calib``, extracted core); the lift over mismatch is in ``signoff/pending``.
   * - R37
     - The smallest overdrive sets the worst corner's linearity, and one device size cannot raise it (−43.0 dBc
       at 50 kHz at ff_cold, 0.30 V of overdrive).
     - serious
     - A range part on every pair, decided by the SAR before the first pass; the string regraded to 0.36 to
       0.90 V.
     - ``thd50`` (rows ``thd_50k`` and ``triode_overdrive``): −50.60 dBc and 0.78 V at ss_cold, −50.31 dBc and
       0.48 V at ff_cold (extracted core), −52.11 dBc and 0.51 V at tt (schematic).
   * - R38
     - A full-scale tone at f0 makes the filter divide by two (class-A output).
     - serious
     - Belongs to the class-AB DDOFA, not built in this cut.
     - Not built; ``large_signal_recovery`` stays in ``signoff/pending``.
   * - R39
     - Compensation for the class-AB stage made the loops too slow at ss_hot.
     - serious
     - Belongs to the class-AB DDOFA.
     - Not built.
   * - R40
     - Schematic and extracted DDOFA are biased differently (fixed-width poly models).
     - moderate
     - The new Rc resistors use ``res_high_po_0p35``; the DDOFA's netlist is left for the class-AB cut.
     - ``extracted_resistor_models`` stays in ``signoff/pending``.
   * - R41
     - The floating pairs cost 5 dB at 10 kHz, for a reason not found.
     - moderate
     - Explained with the model's split (``doc/model.md``).
     - ``thd`` at every corner, the model's 10 kHz split: −71.6 dBc at tt against −75.7 with the midpoints on
       vcm (extracted core).
   * - R42
     - A decoupled range line halves vg when ``range`` rises.
     - serious
     - No capacitor on the range line (``vgr``), and one more cycle of precharge after the decision.
     - ``calib`` at every corner (codes and ``range`` printed), the logic bench's two-cycle precharge check.
   * - R43
     - The ±20 nA row on Io+ + Io− allows seven times the lift budget.
     - serious
     - The servo takes the lift out, so its own offset is judged: the lift's mean ± 3σ over five samples.
       The DDOFA's imbalance has a σ of 22.2 nA (``ddofa_offset``, 30 samples, tt, schematic), which tightening
       by matching could not reach.
     - ``ac``, row ``channel_lift_mismatch`` (``signoff/pending``).
   * - R44
     - A range ratio of 1.6 cannot hold 0.45 V once Rc takes its share.
     - serious
     - Range ratio 1.75 (a stack of three units on vg against four on vgr), units W 1 L 10, range code 28.
     - ``thd50``, row ``triode_overdrive``; the crossings in ``make crossings``.
   * - R45
     - Tracking cannot cross from one range setting to the other.
     - serious
     - Belongs to tracking, not built in this cut.
     - Not built.
   * - R46
     - A loop-speed reference on one triode unit ignores ``range``.
     - serious
     - Belongs to the class-AB cut's tracking bias, not built.
     - Not built.
   * - R47
     - The plan's shifters and ports omitted ``half``, ``ready`` and ``track``.
     - moderate
     - ``range`` has its up-shifter, a top-level port and a place in the d_cosim output vector; ``half`` and
       ``ready`` were already in.
     - ``calib`` (``range`` read from the logic's output), the logic and reset benches.
   * - R48
     - Output noise at ff, 85 °C read 153.6 µV, a corner the noise row never ran.
     - moderate
     - The tail's copy chain runs on four-unit copies at four times the sinks' current.
     - Row ``output_noise_ff_hot``.
   * - R49
     - The datasheet put ``ready`` at 2.9 V of VDDA (it rises at 2.9 times vcm) and gave the second cut's
       figures as this circuit's.
     - moderate
     - Power-up order, held-code drift and output load stated; figures renewed or withdrawn.
     - ``doc/datasheet.md``.

The floating pairs, the range decision and the common-mode servo were then read and run by a reviewer who had no
part in them (scratch decks of the schematic, ``signoff sim`` single-bench runs and hand calculation). Its findings,
with what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The servo reads the midpoint, which sits about v²/(2 Vov) below the pins' common mode under signal (−19.5,
       −36.5 and −124 mV at 0.18, 0.25 and 0.5 V a pin, a lone R2 pair at tt), so it lifts the channel with a tone
       running: output common mode 17.7 mV at tt and 21.4 mV at ff_cold in ``thd50``, and the 50 kHz THD 2 to 4 dB
       worse.
     - serious
     - Sense the pins' average through two matched resistors of at least 10 R instead of the midpoint, with the
       same resistors on the replica's pair so that calibration still matches. Built as a candidate
       (``doc/candidates/servo_sense.patch``) and not merged: the shift fell under 1 mV at every corner, but the
       sense strings moved calibrated f0 at ff_cold out of the project's window
       (``doc/attempts/output_cm_shift_tone_1.md``).
     - ``thd50``, rows ``output_cm_shift_tone`` and ``output_cm_drift_tone`` (``signoff/pending``).
   * - S2
     - A 2 Vpp burst at f0 overruns the follower's 0.3 µA sink and winds the integrator up; the output common mode
       is back within 1 mV of its earlier level only after 158 to 195 µs, and the bench read the wrong final value.
     - moderate
     - The bench now reads the level before the burst and records 400 µs after it. A push-pull follower or a
       larger sink with x clamped is not built.
     - ``cm_recovery``, row ``cm_burst_settle`` (``signoff/pending``).
   * - S3
     - At res low the string's span shrinks with the poly sheet, and a part at tt, res and cap low, 40 °C runs
       at 0.445 V of overdrive.
     - moderate
     - A string current that follows 1/R, or a higher range code with a smaller ratio. Not built.
     - ``overdrive_res_low`` in ``signoff/pending``.
   * - S4
     - The unchopped range decision has almost no margin at tt, and the trim codes of seven samples spread by
       about 2.7 codes σ.
     - moderate
     - A chopped decision and a second search in the other setting when a pass saturates. Not built.
     - ``calib`` mismatch samples (two of five on the main part alone), ``range_decision_margin`` in
       ``signoff/pending``.
   * - S5
     - The servo's offset sets the lift over mismatch at 5.74 mV at 3σ over five samples at tt against 4 mV.
     - moderate
     - Three to four times the input pair's and mirror's area. Not done.
     - ``ac``, row ``channel_lift_mismatch`` (``signoff/pending``).
   * - S6
     - The preset diode draws 3 µA a servo at all times.
     - minor
     - Gate it with hold. Not done.
     - ``servo_preset_current`` in ``signoff/pending``.
   * - S7
     - ``rpair_r1``'s schematic has no well or wire-load estimates, and ``doc/pairs.md`` gave the main part's
       need at tt and ss_cold wrongly.
     - minor
     - The R1 pair is drawn, so every bench without ``--schematic`` runs its extraction; ``doc/pairs.md`` is
       corrected.
     - ``signoff/core.toml``.

Checked and found sound by the reviewer: the servo loops' margin at ss_cold, ss_hot and ff_cold (61.2 to 69.5
degrees); the follower's sink against three sigma of two DDOFAs' imbalance in normal operation; the hold release
(within 1 mV in 33 to 43 µs); a 1 ms VDDA ramp and a 10 µs brown-out to 1.5 V; reset while running; vg after the
range switch (0.40 V dip, within 0.07 mV after 2 µs); the half step at the top of the string at 3.0 V and 85 °C;
the two named crossings (0.775 and 0.778 V of overdrive); the servo's noise (common mode only); the added supply
current (about 8.6 µA); ports, bodies, wells and model bins.
