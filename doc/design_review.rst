=======================================
Design review findings and their cover
=======================================

1. Findings of the plan's review
================================

The plan of the downconverter was reviewed once before any design work. The
table below lists each finding with its severity, the fix, and the test or
run that covers it. A cover that does not exist yet is named as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The multiplier signs formed RF times LO, so the wanted signal and the
       image both went to 10.37 GHz and the IF gain was about -52 dB.
     - critical
     - IF I = II + QQ and IF Q = QI - IQ (RF times the conjugate of LO), one
       phase order for every network, the crossing of mix_iq derived by Spaq.
     - tcltests quadrature-3.1 to 3.7 on the solver's phases and
       network_sizing-4.1 on the sized reference networks (sign_wanted_db and
       sign_image_db of sizing.tcl: within 0.11 dB and below -85 dB at every
       corner).
       `spaq check-sign` applies the rule to the phases that rf_ac and lo_ac
       print in run J of doc/measurements.rst, with tcltests report-3.1 to
       3.4. The schematic conversion bench comes with the mixer.
   * - R2
     - The 10 um MIM unit made extraction and fault rebuilds push CI to about
       75 minutes on 2 cores.
     - critical
     - unit_cmim is 20 um x 20 um, so the reference IF filter has 144 units;
       extraction is measured and the budget kept in doc/measurements.rst.
     - Runs A and B of doc/measurements.rst: the filter extracts with wire
       resistance in 50 s and the whole CI run takes 94 s on 2 cores. The
       extracted conversion run is not yet run.
   * - R3
     - The plan claimed that crossing LO I and Q swaps the bands. With the
       right signs both bands go to the sum frequency instead.
     - major
     - The fault entries stand, and their patch comments state the true
       mechanism.
     - tcltests quadrature-3.2 and network_sizing-4.1, and sign_crossed_gain_db
       of the reference sizing: with LO I and Q crossed, both bands fall by 43 dB or more and
       the image rejection lies within 1 dB of 0 dB. The lo_iq_crossed_irr
       fault comes with the top layout.
   * - R4
     - 1.2 mA in the shared 600 ohm load drops 0.72 V, which put the first
       buffer's Vce at 1.651 V at fast_cold.
     - major
     - One 600 ohm value in both budgets and an rppd collector resistor of
       about 0.35 V for the first buffers.
     - tcltests headroom-3.1 and 3.4 and the supply bench on the schematic
       (run L). The sized design does not reach 1.6 V without the resistor
       (finding F11).
   * - R5
     - With the LO common mode referred to ground, the LO quad's Vce reached
       about 1.61 V at slow_hot.
     - major
     - The LO common mode is taken from vdd through a replica of the load drop.
     - tcltest headroom-3.5 and the supply bench on the schematic at
       slow_hot (run L, 1.086 V; finding F12).
   * - R6
     - A halved IF resistor fails the filter's row only when it sits in stage 1
       or 2, because a late error acts on an image already removed.
     - major
     - The fault names the 1 kohm resistor of phase I+ in stage 1.
     - tcltests polyphase-3.1 (stage 1 at RC scale 0.82, 1.0 and 1.20 gives
       about 22.5 dB) and polyphase-3.2 (stage 4 stays above 40 dB). Test
       polyphase-3.3 repeats the review's case on the plan's filter and gives
       22.6, 28.2, 36.4 and 46.4 dB for stages 1 to 4, against the review's
       22.6, 27.8, 37.4 and 43.8 dB; the conclusion holds. The fault
       if_resistor_double_width and tcltest polyphase-3.4 (section 6).
   * - R7
     - One tail at three times its width failed the current row only at
       fast_cold.
     - major
     - The fault sits on the tail mirror's common reference device, at one
       third of its width, so all four tails triple.
     - tcltest multiplier_sizing-3.1 on the faulted sizing (finding F15) and
       the fault tail_missized on the schematic item of the current row
       (section 6).
   * - R8
     - A compression ladder that stops below P1dB prints no figure and fails a
       compliant design; interpolation in dB erred by 3 dB.
     - major
     - A fixed ladder of -50, -25, -15 and -5 dBm, interpolation in linear
       power, and -5 dBm printed as a lower bound.
     - Not yet run: the compression bench's test on a cubic stage.
   * - R9
     - The LNA has no layout in this release, so its rows block every
       release.
     - major
     - Stated plainly: no release is cut while the LNA rows stand. The choice
       to draw the LNA first is made after the hand-over views.
     - Not yet run: `signoff run signoff/lna.toml --release`.
   * - R10
     - The image budget's entries were added as powers while the plan claimed
       magnitudes, so the stretch row did not follow.
     - minor
     - Three entries of -66 dB, which sum to -47.3 dB as magnitudes and
       -50.3 dB as a root sum of squares.
     - `spaq report` prints the IF filter's predicted share; the full
       predicted figure comes with the conversion bench.

2. Findings of the IF filter's design
=====================================

The findings below came from building the IF filter.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Cover
   * - F1
     - The kit's RC product reaches 1.206 of typical at slow_hot (rppd heads
       and the cmim perimeter do not follow the corner), past the 1.20 that
       the plan's poles cover. The poles are searched with the wiring's
       share of each stage, and the prediction with wiring keeps 51.97 dB
       there.
     - tcltests units-3.3 and if_sizing-4.4; if_ac at slow_hot in run A of
       doc/measurements.rst (51.29 dB extracted).
   * - F2
     - The channel buses of adjacent phases coupled by up to 156 fF in the
       extracted filter, one pair less at the ends of each channel. The
       asymmetry cost 0.3 to 0.85 dB at the reference and 2 to 3 dB at a
       five-stage point, where it also put the prediction 2.2 dB above the
       extracted figure at slow_hot.
     - Every signal bus of a channel now has a vss shield on each side
       (spaq::if_tiling::tracks). Runs A, F and G of doc/measurements.rst.
   * - F3
     - Magic's resistance extraction of one layout gives netlists of
       slightly different node counts from run to run, and if_ac moves by
       up to 0.3 dB between them.
     - Run I of doc/measurements.rst. The spread is far from the row and
       inside the 2 dB agreement, so no run is repeated for it.
   * - F4
     - In the RF network the feeders of neighbouring rppd units coupled
       11 fF between cyclic neighbours, and the mirrored order ABCD DCBA
       never puts D beside A. The extracted network read 33.3 dB against
       53.9 dB for its schematic.
     - The rppd units of the networks follow ABCD ABCD and a vss Metal2
       shield runs between the feeders of neighbouring units. Run K of
       doc/measurements.rst.
   * - F5
     - A feeder to a farther bus of its channel was longer, so the outputs
       of one stage carried up to 7 fF more to ground on one phase than on
       another.
     - Every feeder crosses all signal buses of its channel
       (spaq::network_tiling::feeder); tcltests network_tiling-2.1 and
       network_estimate-2.2.
   * - F6
     - The bus resistance between a phase's capacitor and the resistors of
       its net differs by phase in a straight row. With the wire resistance
       set to zero the extracted network rose from 35.0 to 60.8 dB.
     - The buses of the networks are 10 um wide. Run K. The RF and LO rows
       hold at every corner in run J, the least at 36.5 dB.
   * - F7
     - Two stacked rows of different widths put a capacitor's top stub over
       the next row's bottom stub, which shorted the nets between the
       stages. DRC passed and LVS failed.
     - unit_cmim_rf takes its plates out at the left bottom and the right
       top, and the tiler ends every resistor region at one x and starts
       every cap region at one x. LVS of rf_polyphase and lo_polyphase in
       run J.
   * - F8
     - The wiring estimate of the networks predicts 41.4 dB at slow_hot
       where the extracted RF network reads 36.5 dB, and the extracted
       networks lose 10.5 dB against the gain budget's 6.5 dB.
     - Listed as a miss. The estimate takes each unit's bus resistance to
       the mean tap of its net. The gain is left to the multiplier's
       sizing, whose gain budget must take the measured loss.

3. Cases of the second review
=============================

The cases below came from a second reading of the plan. Each line gives the
state of the case in this release.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Case
     - State
   * - S1
     - The LNA's output sits near vdd and, DC-coupled through the RF network,
       pulls the RF pair's bases above their collectors.
     - Not built yet. The rule stands in the LNA's open item in
       signoff/pending: series cap_cmim at the LNA outputs, inside the LNA and
       its gain row, and an operating point and conversion run with the LNA
       driving the downconverter.

4. Findings of the second review
================================

The IF filter was run as a new user would, with wire resistance extracted
and at two design points away from the reference, and the plan was changed
to size with the tiled wiring and the kit's MIM limit. The table below lists
each finding with the fix and its cover. The runs are those of
doc/measurements.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R11
     - With wire resistance extracted, the filter of the first release read
       44.80 dB at slow_hot against the 45 dB row. The loss is a common
       shift of every pole: the buses, trunks and contacts added 476 ohm to
       each phase's 7103 ohm chain, equal on the four phases within 0.3
       percent.
     - critical
     - Every cell is extracted with `parasitics = "rc"`. Buses are 1.2 um
       and trunks 3.0 um wide, and sizing takes the estimated wire
       resistance off each branch resistor.
     - Run D (the cause) and run A (51.31, 51.29 and 51.19 dB at typical,
       slow_hot and fast_cold on the R and C extraction).
   * - R12
     - An IF band three times below the reference, sized at the reference's
       impedance level, broke the kit's rule MIM.gR and filled the core area.
     - major
     - spaq::if_sizing::size raises the level in steps of 1.5 until the filter
       fits its MIM share (160,000 um2 of the chip's 174,800 um2) and its
       area share (360,000 um2), and stops with the shortfall of every
       level when none serves.
     - tcltests of sizing.test on tests/cases/low_band.tcl and on a MIM
       share one unit short; run G (DRC clean at level 2, 86,400 um2 of MIM).
   * - R13
     - A five-stage point was predicted 8 to 11 dB above its extracted
       filter.
     - major
     - The nodal prediction carries the wiring estimate of spaq::if_estimate
       (series resistance of every branch, capacitance to ground, between
       nets and across each branch capacitor).
     - Runs A, F and G: the prediction agrees within 1.84 dB at every corner
       of the three design points.
   * - R14
     - The generated Magic script named the cells folder by its absolute
       path, and a moved checkout tiled a filter with no devices.
     - major
     - Relative paths in the script and the .mag; the layout step fails on
       a cell that Magic could not read and on a unit count that differs
       from the sizing (`spaq check-layout`).
     - tcltests if_layout_check-1.1 to if_layout_check-4.8.
   * - R15
     - The level search accepted a filter whose prediction cleared the row
       by nothing at slow_hot.
     - critical
     - A level is taken only when the prediction with wiring clears the row
       by the 2 dB agreement tolerance at every corner.
     - tcltests of sizing.test on the floor just above and below the row
       plus margin; run A.
   * - R16
     - The plan's rule of whole units in series or in parallel was coarser
       than the pole tolerance.
     - minor
     - Strings of p parallel by s series units, and every stage's RC product
       with wiring within 2 percent of its pole, else the level is not
       taken.
     - tcltests of sizing.test on the reference's snapped poles and on a
       tolerance just under its largest error.
   * - R17
     - Subtracting a load that is equal on all phases from a branch
       capacitor detunes the network.
     - major
     - Only the wire resistance in series with a branch resistor and the
       capacitance across a branch capacitor are compensated. Capacitance
       to ground and between phases stays in the prediction.
     - tcltests polyphase-6.1 to 6.4: an equal shunt on the inputs, on an
       inner node or on the outputs leaves the lowest rejection unchanged
       within 1e-6 dB. For the RF and LO networks, quadrature-1.4 (0 to
       80 fF on every output), quadrature-1.5 (30 fF taken off 300 fF costs
       8.7 dB at the fast corner) and network_sizing-3.2 (the base load moves no
       unit and no pole).
   * - R18
     - The if_ac runs on the R and C netlist were the budget's unknown.
     - major
     - The sign-off runs ngspice with KLU (`[spice] options = "klu"`),
       which reads the same figures.
     - Runs A and C of doc/measurements.rst: 2.7 s per corner with KLU
       against 144.5 s without, with the same figures.


5. Findings of the multiplier's design
======================================

The findings below came from sizing the multiplier, the bias and the
headroom, and from the review's cases R4, R5 and R7 run on the sized
design. The runs are those of doc/measurements.rst, section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Cover
   * - F9
     - The gain budget does not close at the plan's operating point. The
       networks, with their wiring estimate, give 0.36 of the available
       voltage across each pair's bases and 0.11 V of LO across each quad,
       which converts with 0.53 instead of 2/pi. With 1.2 mA tails and
       100 ohm of degeneration the estimate reads -4.5 dB at typical and
       -6.4 dB at slow_hot, under the -3 dB row. IIP3 is not binding: the
       undegenerated pair's estimate is 0.8 dBm at its lowest, against the
       -9 dBm that the target and its margin ask.
     - Step 4 takes the degeneration from none upwards and the gain at the
       worst corner. The reference takes no degeneration and 11 units
       (1.04 mA) per tail, with 0.34 dB of estimated gain at slow_hot.
       tcltests multiplier_sizing-2.1 to 2.5.
   * - F10
     - The plan's Vce corners assumed a Vbe-referenced bias, under which
       every rppd drop follows the corner. The reference current is taken
       as vdd less one hv_mirror's Vgs across an rppd string instead, so
       every drop stays within 2 percent over the corners and only Vbe
       moves the levels. It needs no start-up circuit and no PMOS device,
       and follows the supply by about 1.4 times its relative change.
     - Run L (section 7.3 of doc/measurements.rst). The supply's effect is
       left to the crossing study at 3.135 V.
   * - F11
     - R4 does not arise as the review predicted. Without its collector
       resistor the first buffer reaches 1.499 V at fast_cold, not
       1.65 V, because the load's drop does not grow at that corner
       (F10). The resistor of 5 x 3 units keeps the buffer at 1.095 V.
     - tcltest headroom-3.1 and 3.4 (solver against an ngspice operating
       point within 10 mV). The review's bound of 1.6 V without the
       resistor is listed as a miss (headroom-3.2), and so is the 1.5 V
       window (headroom-3.7).
   * - F12
     - The LO quad's Vce at slow_hot is 1.086 V with the replica, below
       the plan's range of 1.15 to 1.40 V but inside the window. With the
       LO common mode held at its typical level instead, it would read
       1.186 V.
     - tcltest headroom-3.5; run L.
   * - F13
     - The kit's npn13G2 cell is the Nx 1 device, so the pair's Nx 2 is two
       devices in parallel on each side. A quad device carries 0.26 mA at
       balance and the whole side current, 0.52 mA, at the LO's peaks.
     - hbt_pair and the multiplier's LVS in run L. The 0.5 mA bound of
       step 5 is applied at balance.
   * - F14
     - The estimate of one multiplier's gain is 1.6 dB above an ngspice
       transient of the generated cell at typical, and the networks'
       wiring estimate takes 3.8 dB of the extracted RF network's 5.5 dB
       loss. Both shrink the 3 dB margin of step 4 on the extracted top.
     - Run M and tcltest multiplier_sizing-5.1 (within 2 dB). The 1 dB
       agreement (multiplier_sizing-5.2) was listed as a miss and holds
       since the networks' redesign of section 7, where the quads switch
       fully. The conversion bench on the extracted top settles the gain
       row.
   * - F15
     - R7's fault on the reference device cannot be solved by the operating
       point, because the tails and the followers leave their active
       regions. Spaq adds the faulted current by the mirror ratios instead:
       21.2, 18.9 and 23.7 mA at typical, slow_hot and fast_cold.
     - tcltest multiplier_sizing-3.1 (at least 14 mA at every corner) and
       multiplier_sizing-3.3 (the mirror-ratio sum within 3 percent of the
       operating point on the unfaulted design).


6. Findings of the third review
===============================

The third review ran the chain before its top cell, on a clean clone, at two
held-out design points and on a stand-in of the extracted top. R19 to R23
and R29 came from those runs, and R24 to R28 from a reading of the changed
plan against the built project. The findings are those of "Design review of
the architecture", section 5. The table below lists each finding with its
failing case, severity, fix and cover. A cover that does not exist yet is
named as not yet built or not yet run, with the open item of the pending
list of the sign-off that holds it. The runs are those of "IF polyphase
filter: results and run times".

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R19
     - A held-out point of five IF stages above the reference's band was
       refused at every impedance level, its last stage 2.0 to 2.2 percent
       off its pole. That stage holds one or two capacitor units and no
       string of unit_rppd comes closer, although the predicted floor with
       the snapped values cleared the row.
     - major
     - The RC error of each stage is printed by `spaq predict` and gates no
       level. A level is gated by the predicted floor at each corner with
       its 2 dB margin.
     - tcltests if_sizing-7.3 (a margin 0.01 dB past the floor of the
       reference refuses it) and if_sizing-7.4 (an RC tolerance under its
       largest error refuses no level). if_sizing-7.7 and 7.8 size the
       design point five_stage_last (five stages over 44 to 132 MHz) at
       level 0 with its last stage 2.81 percent off its pole, and check the
       printed errors.
       Run P gives its predicted floor, 62.5 dB at the lowest. Its
       generation now stops at the headroom (R23).
   * - R20
     - The wiring estimate of the networks read 5 dB high at the
       reference's extreme corners (rf_ac 36.6 dB and lo_ac 37.0 dB at
       slow_hot against 41.4 and 41.9 dB predicted) and 12 dB high at a
       held-out point with a lower LO (37.2 against 49.4 dB). The estimate
       refers the bus resistance of each unit to the mean tap of its net,
       which leaves out the difference between the four phases that sets
       the sequence error.
     - major
     - Each unit is estimated at its tap along its bus, and the 2 dB
       agreement of the IF prediction with extraction is extended to rf_ac
       and lo_ac at each corner.
     - Not yet built. No tcltest holds the networks to the 2 dB, and rf_ac
       and lo_ac at two design points away from the reference are not yet
       run. In run R3 the prediction lies 1.8 to 5.6 dB from the extracted
       rejection. No open item of the pending list holds the finding.
   * - R21
     - The blocks of the reference measured 0.39 mm2 together before the
       loads, the buffers and the top routing. Placed in a column beside
       the tall IF filter they would take about 0.55 mm2 of the 0.6 mm2
       core area row. The outline of the filter is 4.2 times its MIM area.
     - major
     - Spaq predicts the outline of the top before tiling and chooses the
       arrangement of the IF filter and the placement of the blocks
       together. The predicted area is to agree with the area figure of the
       sign-off within 5 percent.
     - Run W: the top measures 442.95 um x 828.04 um, 366,780 um2 by
       the sizing and 366,780.3 um2 by signoff, and core_area holds. The
       report compares the two (report-6.1 to 6.11, 5 percent with a case
       at 5.1 percent), top_tiling-4.1 and 4.2 hold the prediction to the
       tiled outline, and top_tiling-5.5 the choice of the filter's
       arrangement (F22).
   * - R22
     - With the extracted blocks in place, one conversion run of 300 ns at
       a step of a tenth of the LO period took 47.4 CPU minutes at typical.
       This is about ten times a run on the schematic, against the 45 s
       that the budget assumed. The 81 transient runs of the plan would take
       about 60 CPU hours against 120 CPU minutes for the whole CI run.
     - critical
     - The levers of the CI budget are tried in their order, and each is
       kept only where the accuracy runs show no loss. One conversion run
       on the extracted top is measured with them once the top exists, and
       the mismatch row waits for the plan to be revised with that figure.
     - Not yet run on the top. Runs Q and S of the stand-in with all blocks
       extracted took 809 to 1199 s of one core per corner. The measurement
       with the levers stands open as spaq:study:transient_cost, and the CI
       time on two cores with the transient benches as spaq:study:ci_time.
   * - R23
     - The held-out point of R19, sized with a looser RC tolerance, stopped
       at the multiplier. The Vce of the RF pair fell to 0.470 V at typical
       and 0.317 V at fast_cold, under 0.5 V, and a tail source kept
       0.187 V of margin at slow_hot. A point at 5.5 GHz with the IF band of
       the reference sized without a refusal.
     - major
     - No fix in this release. Before it refuses a point, the sizing is to
       search the split between the load drop and the headroom of the RF
       pair. The plan leaves this to the generality work after step 4.
     - Not yet built. No tcltest covers it, and no open item of the pending
       list holds it. The design point five_stage_last still stops at the
       headroom in run P, with the RF pair at 0.439 V of Vce at fast_cold
       with 15 tail units.
   * - R24
     - The locked yield row named the conversion bench with 30 samples.
       Once that bench existed, CI would run 60 whole-top transients of
       18 CPU minutes or more, against the 108 CPU minutes left after the
       blocks. Running benches side by side gains nothing on a budget that
       counts both cores.
     - critical
     - The yield row moves to a mismatch bench, with one short transient
       of the extracted mixer core and AC runs of the extracted filters per
       sample, checked against the whole-top conversion bench within 1 dB.
       The limit is unchanged and the side-by-side lever is dropped. No
       bench is added that takes CI past 60 minutes on its machine or past
       110 minutes on two cores.
     - The yield row of the locked specification names mismatch.irr_ok
       with 30 samples. The mismatch bench is not yet built
       (downconverter:spec:image_rejection_yield), and its check against
       the conversion bench stands open as
       spaq:study:mismatch_against_conversion.
   * - R25
     - Sized at the variant's band of 7.5 to 22.5 MHz, the first impedance
       level that fits the MIM limit gives a filter of 353 um x 987 um and
       a top of about 640,000 um2 with the other blocks, over the
       600,000 um2 row. The next level gives a top of about 479,000 um2 at
       the same floor of 51.9 dB. The level search held the filter to a
       fixed area share instead of the top.
     - major
     - Each level is gated on the predicted outline of the top against the
       core area row less 5 percent, and a level whose top does not fit is
       passed over.
     - tcltests top_tiling-5.1 to 5.4 at 7.5 to 22.5 MHz. With the fixed
       share gone, level 0 fits the MIM share and gives a top of 519,439
       um2 under 570,000 um2 (F23). A row 1 um2 past that top passes level
       0 over for level 1 (449,334 um2), 1 um2 under keeps it, and a row
       that no level fits stops the sizing with each block's area. The
       variant itself is not generated, and
       downconverter_half:spec:core_area stands open.
   * - R26
     - The IF resistor fault and the tail fault were scheduled after the
       parts that they test. The filter and its row had been signed off
       since step 1, and the tail fault needs only the sizing, the bias and
       the supply bench of step 3.
     - major
     - Both faults are entered. The IF resistor fault is judged on the
       filter's row and the tail fault on the schematic item of the current
       row until the top exists.
     - The faults if_resistor_double_width and tail_missized of the
       sign-off configuration. In run O they are caught by
       spec:if_image_rejection and spec:supply_current/schematic at each
       corner, and again in run R3. tcltests polyphase-3.4 and
       multiplier_sizing-3.4 predict both faults past their rows.
   * - R27
     - Lever 3 of the CI budget allowed longer rppd units in the IF filter
       where the sizing still met its pole tolerance, which no longer gates
       a level since R19.
     - minor
     - The lever is kept only where the predicted floor still clears the
       row by its 2 dB margin.
     - Not yet built. The IF filter is tiled from a single rppd unit
       (unit_rppd, l 2.0 um), and the lever waits with the others under
       spaq:study:transient_cost. The floor with its margin gates each
       level today (tcltests if_sizing-7.3 and 7.7).
   * - R28
     - The plan swept rf_ac over 5.15 to 5.25 GHz, which leaves out most of
       the image band (5.125 to 5.155 GHz).
     - minor
     - Only the text of the plan is changed. The built bench already swept
       5.125 to 5.25 GHz.
     - tcltests network_sizing-1.3 (the RF band of the reference is 5.125
       to 5.25 GHz) and benches-1.8 (41 points over the band of the
       sizing). The rf_ac deck that `make` writes for the reference sweeps
       41 points from 5.125 to 5.25 GHz, and run J read the RF network over
       that sweep.
   * - R29
     - With the extracted blocks in place, the gain of the chain fell under
       the -3 dB row at slow_hot before any top wiring. Most of the loss lay
       in the RF and LO networks.
     - critical
     - The networks come first in step 4, with a breakdown of the loss by
       block, a redesign of their layout and drive that keeps the sequence
       rejection, and a gain estimate within 2 dB of extraction.
     - Section 7 below, with runs Q and S. The conversion bench on the
       extracted top is not yet built (downconverter:spec:conversion_gain),
       and the miss of the gain estimate (F20) stands open as
       spaq:study:predicted_beside_measured.


7. Findings of the networks' gain
=================================

The findings below came from the stand-in of the extracted chain and the
redesign of the RF and LO networks that it led to. The runs are those of
doc/measurements.rst, section 9.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R29
     - The extracted blocks took the chain to -1.56 dB at typical and
       -6.01 dB at slow_hot, under the row before any top wiring.
     - critical
     - The breakdown put 7.9 to 8.7 dB of the loss in the two networks
       (RF 5.4 dB, LO 1.7 to 3.3 dB), 1.9 dB in the IF filter and under
       0.5 dB in the rest. The networks were redesigned (F16 to F18).
     - Runs Q and S: 4.07, 0.42 and 7.12 dB at typical, slow_hot and
       fast_cold with every block extracted. rf_ac and lo_ac hold 38.73 dB
       or more at every corner (run R3).
   * - F16
     - The unit set of the networks was chosen by its floor alone. The
       second stage of 13 units and two caps (45 ohm) lost 4.7 dB more
       than one cap per stage, before any wiring.
     - major
     - Each stage takes the choices near either pole. Of the sets whose
       floor clears the row by 2 dB, those within 1 dB of the least loss
       are kept and the highest floor wins (spaq::network_sizing::choose).
     - tcltests network_sizing-5.1 to 5.6, with unequal pairs in both
       orders, a floor just under the row and margin, a gain just past
       the tolerance and no candidate. network_sizing-4.1 is listed as a
       miss: with its fixed test load a crossed LO leaves the wanted band
       38 dB down at slow_hot, not 40 dB.
   * - F17
     - The channel layout equalised the phases with 10 um buses, whose
       wiring cost the extracted networks 5.5 dB of gain each.
     - critical
     - Four quadrants turned about a common centre, so that the phases
       see the same wiring by the geometry; the cell is 89.5 um square.
     - tcltests network_tiling-2.2 (a half turn maps the drawing onto
       itself, a quarter turn all but the two input joins) and 2.5; DRC,
       LVS and "rc" extraction in run R3. rf_ac reads -2.09 dB of gain
       against -10.56 dB.
   * - F18
     - A set whose fast_cold floor leaned on the estimated wire in series
       with its branches read 33.06 dB extracted against 43.33 dB
       predicted. The estimate of that wire is about twice the extracted
       one, and the wire does not follow the corners.
     - major
     - The sizing takes each set's floor with the estimated wire, half of
       it and none of it (wire_scales).
     - Runs R1 to R3. The estimate at each tap is left to the next step,
       and the prediction stays 1.8 to 5.6 dB from the extracted
       rejection.
   * - F19
     - With the networks' gain recovered, the smallest tail that meets the
       gain leaves the LO quad at 1.529 V at fast_cold.
     - major
     - Steps 5 to 7 run from the tail of step 4 upwards, and the first
       tail whose levels hold at every corner is taken (5 units, 0.47 mA).
       A sizing that no tail serves names the first and the last tail
       tried.
     - tcltests multiplier_sizing-6.4 and 6.5.
   * - F20
     - The sizing's gain estimate lies 2.55, 3.44 and 2.11 dB over the
       stand-in at typical, slow_hot and fast_cold. It left out the
       multipliers' input tracks (4.15 fF between rf_p and rf_n in each)
       and part of the networks' shunts, and its chain without wiring lies
       1.0 to 2.0 dB over the schematic top.
     - major
     - The networks' prediction takes the input tracks and the Metal3
       straps (spaq::network_sizing::input_coupling_f), which brings the
       gap to 2.36, 3.24 and 1.91 dB. The rest is not fixed, and the miss
       stands in signoff/pending under spaq:study:predicted_beside_measured.
     - Run S; tcltest network_sizing-5.7.
   * - F21
     - With half the tail current the tail fault adds less: the mirror-ratio
       sum reads 13.2 mA at slow_hot.
     - minor
     - The fault is still caught at every corner (12.86 mA at slow_hot in
       the supply bench).
     - tcltest multiplier_sizing-3.4 (over the 12 mA row); the 14 mA of
       multiplier_sizing-3.1 is listed as a miss. Run R3's faults check.



8. Findings of a new user's trial
=================================

The findings below came from trying Spaq as a new user would, on a clean
clone. Each line gives the repair and the tests that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Cover
   * - U1
     - `make test` ended with the check-sign line, five lines under the
       sign-off's verdict.
     - The sign-off's output is kept in build/signoff/CONFIG.log and
       printed after the suite and check-sign, so its verdict is the last
       line of `make test`.
     - spaq-5.1, on a stand-in of the sign-off command.
   * - U2
     - A refused generation left the earlier sizing and GDS, and
       `spaq predict` printed the old figures.
     - A refusal removes the earlier sizing and names the design file.
       The sizing records its design file and the CRC-32 of its text, and
       predict, report and check-layout refuse a sizing made from another
       design file of the name or from an earlier text.
     - spaq-1.4 (now expects the sizing removed) and spaq-4.1 to 4.4.
   * - U3
     - `spaq report NAME` printed the figures of whatever design the run
       signed off.
     - The report takes the run's design from the inputs that its
       report.json lists and refuses another design, no design or two.
     - report-4.1 to 4.8, spaq-2.11.
   * - U4
     - Refusals named the wrong cause or no remedy: a gain shortfall that
       read as met, IIP3 not named, no vdd or design file, no word on the
       IF stage count, stage counts under 1 called fractions, and one line
       of usage for every command-line mistake.
     - Each missed target is named with the figure reached and asked; a
       supply that leaves no operating point names vdd and the design
       file; the IF refusal says when the stage count bounds the floor and
       which count would reach it; counts under 1 are "below 1". `spaq
       help` lists the commands and the design variables with their
       units, an unknown command is named, and `make DESIGN=NAME` names
       both folders when neither holds NAME.
     - multiplier_sizing-2.2, 2.3, 2.6 to 2.10, 6.6 and 6.7;
       headroom-1.8, 1.9 and 4.1 to 4.3; if_sizing-8.1 to 8.5;
       design-2.19 to 2.24; spaq-2.4, 2.9, 2.10 and 5.2.
   * - U5
     - The report had no table for image_rejection, image_rejection_yield
       and core_area, and printed schematic figures as extracted ones.
     - Every row of the specification has a table, missing where the run
       has no figure, and each figure names the netlist it was measured
       on.
     - report-1.10 to 1.12, 2.7 and 5.1 to 5.8.
   * - U6
     - The README did not say what gain_db, iip3_dbm and rc_spread mean,
       what bounds every design point, or how to sign off one's own.
     - README section 2, and `make signoff DESIGN=NAME` into
       build/signoff/point_NAME with the report after it.
     - `make signoff DESIGN=low_band` was run by hand: SIGNOFF OPEN, the
       three faults caught on low_band's own build, and the report of
       low_band from its run folder.


9. Findings of the top cell
===========================

The findings below came from the layout and sign-off of the top cell. The
runs are those of doc/measurements.rst, section 10.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F22
     - The IF filter's arrangement was fixed by its tiler (three capacitor
       units of a phase a row), so the floorplan chose the placement of
       the blocks only.
     - minor
     - Each level sizes the filter with two to five units a row and keeps
       the smallest top. The reference now takes four (366,780 um2 against
       379,795 um2 with three) and the variant three (519,439 um2).
     - top_tiling-5.5 with the smallest top in the third and in the second
       place of the list, spaq-1.2, and run W.
   * - F23
     - The fixed area share of 360,000 um2 refused the variant's level 0
       (418,754 um2 of filter) although its top fits.
     - major
     - The share is removed and each level is gated on the predicted top
       (R25).
     - top_tiling-5.1 and if_sizing-6.4, whose band three times lower now
       sizes at level 1 with one level passed over for its MIM area.
   * - F24
     - The networks bring their four outputs out on four sides, while the
       multipliers take each phase from one side. Equal lines need up to
       229 um of meander on an RF phase and 240 um on an LO phase, so
       every RF line is 365 um and every LO line 534 um long.
     - major
     - The lines are equal by construction and carry the same vias (three
       via2 on an RF line, six on an LO line). Equal length does not give
       equal capacitance: the q_n lines read 8.6 fF (RF) and 10 fF (LO)
       more to vss than the others, and neighbouring phases couple by up
       to 12.3 fF (run V). Spacing the phase wires 4 um apart (run Y) cut
       the couplings to 3 fF but left the q_n lines 5 to 8 fF over, and
       was not kept.
     - top_tiling-3.1 and 3.2 on the tiled and the written lines. Their
       cost in gain and image rejection is F28.
   * - F25
     - The supply current of the extracted top is 5 percent under the
       sizing's prediction at every corner (5.47 against 5.76 mA at
       typical).
     - minor
     - None. The row holds with 6.0 mA of margin at the highest corner.
     - Runs U and V, supply bench at every corner.
   * - F26
     - The RF lines cross the four LO tracks below the multipliers without
       a shield, on Metal2 under Metal3.
     - minor
     - None in this release. Each RF line crosses each LO track once, so
       the coupling is the same on every phase.
     - Not yet measured. The conversion bench's isolation figures will
       show it.
   * - F27
     - On the extracted top the tail fault draws 11.89 mA at slow_hot,
       under the 12 mA row, because the extracted current lies 5 percent
       under the schematic's (F25). The fault fails the row at two of the
       three corners, not at every corner.
     - minor
     - None in this release. The fault is caught, and tcltest
       multiplier_sizing-3.1 stands as a listed miss for the same corner.
     - Run V, fault tail_missized.
   * - F28
     - The stand-in of the extracted top (run X) reads 0.71, -3.21 and
       3.93 dB of gain and 36.4, 37.5 and 35.0 dB of image rejection at one
       offset, against 4.07, 0.42 and 7.12 dB and 50 to 65 dB with every
       block extracted and no top wiring (run S). The gain at slow_hot is
       under the -3 dB row and the image rejection reaches the 35 dB row
       at fast_cold.
     - critical
     - None yet. The RF drive at the pairs falls by 2.4 dB and the LO swing
       at the quads from 0.237 V to 0.174 V under the load of the long
       phase lines. The image rejection follows the lines' unequal
       capacitance or the wires to the npn13G2, whose resistance Magic
       does not extract. Wider spacing (run Y) did not help.
     - Runs X and Y. The rows stand pending in
       downconverter:spec:conversion_gain and
       downconverter:spec:image_rejection until the conversion bench.

10. Findings of the top's wire resistance
=========================================

The findings R30 to R32, R37, R39 and R40 came from the fourth review,
F29 to F36 from the work on them, and F37 from a reading of the documents.
The runs are those of doc/measurements.rst, section 11.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R30
     - Unequal IF lines from the first buffers (66 to 72 ohm for I, 85 to
       90 ohm for Q) took the image rejection at one offset to 36.6 dB.
     - critical
     - The filter's input axis is the core's, the first buffers are
       mirrored about it, and the four lines use the same layers, widths
       and via areas. The I and Q means are 5.201 and 5.122 ohm.
     - tcltests top_tiling-6.1 to 6.5 and run AB at three corners
       (section 11.4).
   * - R31
     - The RF and LO inputs carried 16 to 31 ohm per side and cost 2.35 dB
       of gain (run Z).
     - major
     - Metal5 2.0 um wide with a via4 area of 15 cuts, 2.9 and 3.4 ohm per
       side, entered in the networks' prediction as source resistance.
     - tcltest top_tiling-6.6, `spaq predict` and run AB.
   * - R32
     - Magic extracts no resistance in a line that ends on an npn13G2.
     - major
     - The row spaq:tool:npn_line_resistance, and the tiler's line record
       with the stand-in's ladders in its place.
     - tcltests top_tiling-6.8, line_extract-8.1 and the line ladder's
       tests, section 11.3.
   * - R37
     - The first-order rule was 5 to 6 dB optimistic, and the row already
       failed at 45 MHz (34.89 dB in run Z).
     - major
     - The nodal solver takes each IF line as its phase's source
       resistance and prints the image term at the upper edge and the
       corner of least resistance (-81.5 dB), and the floorplan fails
       over 0.5 ohm between the means.
     - tcltests top_tiling-6.3, 6.4 and 6.7 (the first top's 71 and 88 ohm
       give -35.9 dB, run Z reads 34.89 dB), and the band-edge pair of
       run AB.
   * - R39
     - The load nodes' capacitance difference limited the multiplier term.
     - minor
     - The mix tracks of I and Q are mirror images. The load nodes read
       35.68 to 40.18 fF in run AB's extraction, 3.7 fF apart at most.
     - Section 11.2.
   * - R40
     - A star model of the line resistance misses its phase.
     - minor
     - The ladder cuts each line into sections of at most 60 um with half
       of each section's capacitance at either end.
     - The phase deck of section 11.3 (ladder and fine line within 0.0001
       degree, star 3.3 and 5.9 degrees short).
   * - F29
     - The stand-in's image bin reads -46 dB with no image tone over 100
       to 300 ns, so every reading over about 47 dB was floor-bound.
     - major
     - The window is 300 to 500 ns of a 500 ns run, where the floor reads
       -78.6 dB. A run costs 5/3 of the CPU time.
     - Floor runs of run AA and run AB at every corner.
   * - F30
     - Magic leaves the whole capacitance of a phase net on the network's
       subnodes and none on its label node, so a ladder of the label node
       takes no capacitance.
     - major
     - The record gives each line's own capacitance (`cap`), and the
       ladder takes that share of every capacitor of the net.
     - tcltests line_ladder-4.22 to 4.25.
   * - F31
     - Magic counts the cuts of a via area at 0.22 um spacing, while its
       GDS writes areas over 1.42 um at 0.29 um (16 cuts against 9 at
       1.5 um).
     - minor
     - The IF lines use via areas of 1.2 um, where both count nine.
     - Listed miss line_extract-6.6 on a 1.5 um area.
   * - F32
     - The sizing's gain estimate reads 3.2 to 4.7 dB over the stand-in of
       the extracted top (run AA), so a tail sized for the row with 3 dB of
       margin left slow_hot at -1.28 dB.
     - major
     - The reference's gain target is 2 dB, 5 dB over the row, which takes
       the tail from 5 to 7 units (6.49 mA at typical and 7.20 mA at
       fast_cold predicted). The estimate's multiplier term now lies
       0.997 dB over one Gilbert cell, just inside the 1 dB of
       multiplier_sizing-5.2.
     - Run AB; the estimate's error stands in
       spaq:study:predicted_beside_measured.
   * - F33
     - Placing the filter on the core's axis adds about 92 um to the top's
       width (366,780 to 442,888 um2 at five tail units).
     - minor
     - None. At the half-band variant's band level 0 (654,302 um2) is
       passed over for level 1.
     - tcltests top_tiling-4.1 and 5.1 to 5.3.
   * - F34
     - With a taller multiplier (seven tail units) the first buffers' IF
       lines ran through the upper multipliers' tails, and LVS joined the
       bias net to if_i_p and if_i_n.
     - major
     - The first buffers are placed from the upper multipliers' top so that
       both levels of the IF lines clear it, and the floorplan fails when
       they do not fit under the filter.
     - The sign-off of run AB (LVS passes on all 13 cells).
   * - F35
     - The p input runs 12.2 um longer than the n input (3.44 against
       2.90 ohm).
     - minor
     - None in this release.
     - `spaq predict`.
   * - F36
     - The phase lines reach their far bases through 77 to 83 ohm (RF) and
       106 to 126 ohm (LO), most of it in single via2 cuts of 9 ohm (three
       on an RF line, six on an LO line).
     - major
     - None in this release beyond the larger tail of F32. The pins of the
       multipliers lie 0.6 um apart, which leaves no room for via arrays
       at the taps.
     - Section 11.3 and run AB.
   * - F37
     - No document defined the conversion gain. Read as a transducer gain,
       every figure lies 13.0 dB lower.
     - minor
     - README section 2 and section 9.1 define the voltage gain.
     - None (documents only).
