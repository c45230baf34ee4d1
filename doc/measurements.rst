==========================================
IF polyphase filter: results and run times
==========================================

1. Design
=========

The reference design point gives a four-stage RC-CR filter at impedance
level 0 (1 kohm in stage 1), with 132 active unit_cmim and 516 active
unit_rppd cells. Its stages are listed below, as `make` prints them
(`bin/spaq predict reference`). R is the string of extracted rppd units and
C the unit_cmim cells of one phase. The wire resistance in series with the
branch resistor and the capacitance across the branch capacitor are Spaq's
wiring estimate, as the mean over the four phases.

.. list-table::
   :header-rows: 1

   * - Stage
     - Pole with wiring (MHz)
     - cap_cmim per phase
     - rppd strings per phase
     - R (ohm)
     - C (pF)
     - Wire R (ohm)
     - Across C (fF)
   * - 1
     - 12.546
     - 20
     - 4 in parallel of 7 in series
     - 1039.2
     - 12.064
     - 12.1
     - 2.7
   * - 2
     - 20.027
     - 8
     - 4 of 11
     - 1633.0
     - 4.826
     - 12.7
     - 3.2
   * - 3
     - 32.610
     - 3
     - 2 of 9
     - 2672.2
     - 1.810
     - 23.4
     - 0.9
   * - 4
     - 50.903
     - 2
     - 3 of 13
     - 2573.3
     - 1.206
     - 14.3
     - 1.9

The unit values come from the kit's model equations: 583.83 ohm for one
rppd (w 1.0 um, l 2.0 um, two heads of 35 ohm) and 603.2 fF for one cmim of
20 um x 20 um. The extracted unit carries 10.0 ohm more. Magic gives each
head 9.5 ohm of contacts (three poly contacts of 15 ohm and two Via1 cuts of
9 ohm), and the kit's model drops 4.5 ohm per head under postsim. Each
stage's RC product with wiring lies within 1.0 percent of its searched pole.
The filter holds 65,600 um2 of MIM with its 32 dummies, which the MIM layer
of its GDS confirms to the square micron, and covers 279,169 um2 by Spaq's
outline (278,460 um2 by the LVS check of run A).

Every signal bus of a channel is 1.2 um of Metal3 with a vss shield of
0.5 um on each side at 0.5 um spacing, and every trunk is 3.0 um of Metal2.
build/NAME/layout/buses.txt lists each bus and trunk with its layer, width
and length.

2. Image rejection
==================

2.1 Reference
-------------

The table below gives the lowest image rejection over 15 to 45 MHz, as
predicted by Spaq's nodal solver with the wiring estimate and as measured by
the if_ac bench on the filter extracted with wire resistance and
capacitance (run A of section 4, spec/values.csv of that run).
`bin/spaq report reference` prints the same table after any sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted (dB)
     - Extracted, if_ac (dB)
     - Difference (dB)
     - Limit (dB)
   * - typical
     - 51.91
     - 51.31
     - -0.60
     - 45
   * - slow_hot
     - 51.97
     - 51.29
     - -0.68
     - 45
   * - fast_cold
     - 51.91
     - 51.19
     - -0.72
     - 45

Magic's resistance extraction does not split the nets the same way on
every run. Three more extractions of the same layout after run A (run I:
the pex of a second `.ci/run` on a fresh clone and two runs of
`signoff extract`) gave netlists of 15,137 to 15,148 lines, on which if_ac
read 51.25 to 51.29 dB at typical and 51.47 to 51.57 dB at slow_hot. The
extracted figures therefore carry a spread of about 0.3 dB from run to run,
far from the row and within the 2 dB agreement.

The filter of the first release, sized without wiring, read 52.39, 50.76 and
52.90 dB with capacitance extracted alone, and 51.78, 44.80 and 51.48 dB at
typical, slow_hot and fast_cold with wire resistance as well (run D of
section 3).

2.2 Design points away from the reference
-----------------------------------------

Two design points of the project's own were generated, tiled and signed off
with `make DESIGN=NAME` and `signoff run signoff/downconverter.toml
-D design=NAME --out build/signoff/point_NAME` on the commit that follows
the layout-aware sizing (runs F and G). Both were clean in DRC and LVS. Their
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Design point
     - Band (MHz)
     - Stages
     - Level
     - MIM (um2)
     - Area (um2)
   * - tests/cases/five_stage_high.tcl
     - 30 to 90
     - 5
     - 0 (1 kohm)
     - 50,400
     - 303,681
   * - tests/cases/low_band.tcl
     - 5 to 15
     - 4
     - 2 (2.25 kohm)
     - 86,400
     - 322,472

The low band does not fit at level 0, where its MIM would be 202,400 um2
(past the filter's share of 160,000 um2 and the kit's rule MIM.gR of
174,800 um2 per chip) and its area 680,828 um2, nor at level 1, where its
area is 383,434 um2 against the share of 360,000 um2. The sizing names both
levels in build/low_band/sizing.tcl. The prediction with wiring and the
extracted figure of each point are given below.

.. list-table::
   :header-rows: 1

   * - Design point
     - Corner
     - Predicted (dB)
     - Extracted, if_ac (dB)
     - Difference (dB)
   * - five_stage_high
     - typical
     - 60.81
     - 62.32
     - 1.52
   * - five_stage_high
     - slow_hot
     - 61.02
     - 62.73
     - 1.71
   * - five_stage_high
     - fast_cold
     - 65.58
     - 65.15
     - -0.43
   * - low_band
     - typical
     - 52.53
     - 50.68
     - -1.84
   * - low_band
     - slow_hot
     - 51.48
     - 50.81
     - -0.67
   * - low_band
     - fast_cold
     - 52.51
     - 52.22
     - -0.30

The prediction agrees within 2 dB at every corner of the three design
points. The largest difference is at low_band's typical corner, 1.84 dB.
In an earlier state of the same change, before the shields were drawn (one
Metal3 gap of 1.0 um between buses), five_stage_high read 57.43, 54.97 and 56.89 dB
against a prediction of 58.06, 57.17 and 57.64 dB, and missed the 2 dB
agreement by 0.21 dB at slow_hot.

3. Cause of the loss at slow_hot
================================

Run D took the filter of the first release (commit 8fe8f5c) with
`parasitics = "rc"` through `signoff run`, and then ran throw-away decks on
its extracted netlist outside the repository. A DC run drove 1 mA into each
input with its joined output held at 0 V, so that the current flowed down
one phase's chain of four stages alone. The chain of each phase read 7579,
7584, 7597 and 7602 ohm for I+, Q+, I- and Q-, against 7103 ohm of
schematic resistors. The excess of 476 ohm was common to the four phases
within 0.3 percent, so it moved every pole down rather than unbalancing
the phases.

Of the excess, 122 ohm came from the unit contacts (10 ohm per extracted
unit, 12.2 unit lengths in series per chain). The rest lay in the wires.
Within one net the voltage spread by 30 ohm on the inputs, 126 ohm between
stages 1 and 2, 110 ohm between stages 2 and 3, 105 ohm between stages 3
and 4 and 40 ohm on the outputs. These nets ran on Metal2 trunks of 0.6 um
over the height of two stages and on Metal3 buses of 0.6 um across the
width of the rows. Each stage's resistance therefore rose by 1 to 16 percent
depending on where its strings met the buses, about 7 percent on the
chain. The RC product at slow_hot, 1.206 of typical, became about 1.29,
past the 1.26 up to which the ideal filter keeps 51 dB, and the rejection
fell at the top of the band (44.80 dB at 45 MHz).

The same decks with one kind of parasitic removed gave the figures below
(if_ac, lowest over the band, dB).

.. list-table::
   :header-rows: 1

   * - Netlist
     - typical
     - slow_hot
     - fast_cold
   * - As extracted
     - 51.78
     - 44.80
     - 51.48
   * - Wire resistance set to zero
     - 52.41
     - 52.35
     - 52.85
   * - Capacitance between nets removed
     - 52.76
     - 45.04
     - 51.85
   * - Both removed
     - 53.60
     - 52.45
     - 52.61

Wire resistance was the cause at slow_hot, and the coupling between the
phases' buses cost about 1 dB at typical. The mend widened the buses and
trunks, compensates the estimated wire resistance in the sizing and shields
every bus.

4. Run times
============

Run A is `bash .ci/run` on a fresh clone of main at the commit of the
layout-aware sizing, with a read-only copy of the shared lock beside it and
every process held to two cores by `taskset -c 0,1`, on a machine of 8
cores. It ended with 230 passed and 0 failed and the verdict SIGNOFF OPEN
in 94 s of wall time and 110 s of CPU time. The check times below are those
of its report.json. Checks run side by side, so they add up to more than
the sign-off run's wall time.

.. list-table::
   :header-rows: 1

   * - Check
     - Seconds, run A
     - Cells
   * - lock
     - 0.1
     - none
   * - drc
     - 13.8
     - unit_rppd, unit_cmim, if_polyphase
   * - lvs
     - 4.1
     - the same
   * - pex
     - 60.2
     - the same, with `parasitics = "rc"`
   * - spec
     - 65.8
     - if_ac at three corners

Run B is `taskset -c 6 signoff extract signoff/downconverter.toml
if_polyphase` after run A, on one core. Magic's extraction of the filter
with wire resistance took 49.8 s of wall time, against 4.7 s with
capacitance alone in the first release. The shields and wide buses give
Magic's resistance network more nodes (15,141 lines of netlist).

Run C times each corner's if_ac deck of run A with ngspice alone on one
core. Each took 2.7 s (2.65, 2.95 and 2.74 s at typical, slow_hot and
fast_cold). The same typical deck without KLU took 144.5 s, and its 61
figures agreed with the KLU run to the printed digit but one, which differed
by 0.0001 dB. The sign-off therefore runs ngspice with
`[spice] options = "klu"`.

Run E is `taskset -c 6 tclsh spaq/tests/all.tcl`, the tcltest suite alone
(229 tests), in 24 s on one core. The sizings of the reference and of the
low band, each with its tiling and wiring estimate, take most of it.

5. Budget
=========

The architecture's budget for continuous integration is 96 CPU minutes, or
48 minutes on 2 cores. The table below sets the steps that run today beside
their budget lines, from run A (CPU time from the check times of its
report.json, which each use one core per cell or corner) and run E.

.. list-table::
   :header-rows: 1

   * - Step
     - Budget (CPU min)
     - Measured (CPU min)
     - Run
   * - tcltest suite and generation of the reference
     - 3
     - 0.5
     - E, A
   * - DRC, LVS and extraction of every cell, one design
     - 16 for both designs
     - 1.3
     - A, B
   * - if_ac at three corners
     - not in the budget
     - 0.2
     - A, C

The reference's cells take about 1.3 CPU minutes of the 16 that the budget
holds for both designs, so the variant's filter is expected to fit beside
it. A fault row that rebuilds and extracts the IF filter costs one
extraction of 50 s and three if_ac corners of 2.7 s, or about one CPU
minute. Run A took 94 s of wall time on 2 cores. The budget's largest items
remain the transient benches that come with the mixer, which are not
measured yet.

6. RF and LO quadrature networks
================================

6.1 Design
----------

Each network has two RC-CR stages in the phase rule of the IF filter. The p
input feeds the first stage's i_p and q_p inputs, and the n input its i_n
and q_n inputs. Spaq places the poles at the carrier divided and multiplied
by sqrt(1 + rc_spread) and lets each stage take any of the four unit
choices nearest either pole. Of the sets whose predicted floor clears the
row by 2 dB at every corner, with the wiring estimate, half of it and none
of it in series with the branches, those within 1 dB of the least loss are
kept and the highest floor of them wins (section 9.3). The reference's
choice is the same for both networks and is listed below, as `make` prints
it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ideal pole (GHz, RF / LO)
     - Built pole (GHz)
     - rppd in parallel
     - unit_cmim_rf
   * - 1
     - 4.727 / 4.700
     - 4.742
     - 6
     - 1
   * - 2
     - 5.720 / 5.687
     - 5.159
     - 6
     - 1

unit_cmim_rf is one cap_cmim of 14 um x 14 um (296 fF at typical). Its top
plate leaves upwards through two TopVia1 cuts and its bottom plate leaves
downwards, 1.06 and 2.07 ohm in the cell's extraction. Each network is four
quadrants about a common centre, one for each phase, and the quadrant of
phase k is the quadrant of i_p turned by k quarters, so the four branches
of a stage see the same wiring by the geometry. A quadrant holds one slice
per stage, the stage's cap below its row of rppd units with a dummy at each
end. The heads of a row are joined by Metal2 bars under Metal3 straps with
a via at every head. The nets that pass from one phase to the next (the
input of phase k - 1 to the cap of phase k) cross the axis between two
quadrants on Metal4, where the exit pad of one quadrant meets the cap stub
of the next. The p input joins i_p and q_p where the wire of q_p passes
under the stub of q_p's cap, in quadrants q_p and q_n only. A Metal1 strap
ties the rings of the rows to a Metal2 vss frame about the quadrants. The
cell measures 89.5 um x 89.5 um (8,014 um2). The channel layout of runs J
and K, 292 um x 168 um, was replaced in section 9.

The multiplier base load comes from an ngspice operating point and AC run
of one kit npn13G2 per kind and corner (spaq::bases). At 5.2 GHz and the
typical corner, one RF base (Nx 2, 0.6 mA, 100 ohm degeneration) is
11.1 uS and 7.42 fF, and one LO base (Nx 1, 0.3 mA) 13.8 uS and 6.42 fF.
A hand calculation from the model card agrees within 6 percent (tcltest
bases.test).

6.2 Sequence rejection
----------------------

Run J is `signoff run signoff/downconverter.toml` on the reference at the
commit of this section, with the channel layout of 292 um x 168 um that
section 9 replaced, and with rf_ac and lo_ac on the R and C extraction. The
table below sets the lowest sequence rejection over each sweep (RF 5.125 to
5.25 GHz, which holds the wanted and the image band, LO 5.12 to 5.22 GHz)
beside Spaq's prediction. The row is 33 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - RF predicted (dB)
     - RF extracted (dB)
     - LO predicted (dB)
     - LO extracted (dB)
   * - typical
     - 45.34
     - 44.18
     - 45.33
     - 44.18
   * - slow_hot
     - 41.36
     - 36.54
     - 41.94
     - 36.96
   * - fast_cold
     - 42.51
     - 37.49
     - 42.45
     - 37.47

The prediction is 1.2 dB high at typical and about 5 dB high at the two
extreme corners. The estimate takes each unit's bus resistance to the mean
tap of its net, which misses most of the difference between the phases
that run K found in the buses. The figure is listed as a miss in
doc/design_review.rst (F8). The phase of Q against I lies between 88.45
and 89.86 degrees and the largest amplitude error is 0.19 dB. `spaq
check-sign` applies the sign rule to these phases at every corner.

The extracted networks lose about 10.5 dB from the available voltage to
each differential I output (gain_db of rf_ac and lo_ac), against -6.5 dB
in the gain budget of the RF network and -8.8 dB predicted. The wiring of
the wide buses carries about 3.1 pF in each cell.

6.3 Layout study
----------------

Run K took throw-away tilings of the RF network with 5 and 6 rppd units in
parallel and one unit_cmim_rf per phase, outside the repository, and ran
the extracted and the schematic network in ngspice with 40 fF on each
output. The schematic network keeps 53.9 to 55.1 dB at typical. Each row of
the table below is one change, kept in the next row.

.. list-table::
   :header-rows: 1

   * - Layout
     - Extracted at typical (dB)
     - Cause found
   * - 2 um buses, rppd and caps in the order ABCD DCBA
     - 33.3
     - feeders of neighbouring units coupled 11 fF between cyclic
       neighbours and 4 fF between D and A
   * - ABCD ABCD, every feeder across its whole channel
     - 35.0
     - with the wire resistance set to zero the same netlist read 60.8 dB
   * - 6 um buses
     - 43.1
     -
   * - 10 um buses
     - 45.7
     - the couplings between phases were 35 to 37 fF, 2.7 fF less for D and A
   * - vss shields between the feeders
     - 49.4
     - couplings equal within 1.5 fF

The same study at slow_hot read 34.9 dB with all changes, where the
schematic keeps 39.8 dB, which is why the reference takes the unit choice
whose floor over the corners is highest rather than the one nearest each
pole.

6.4 HBT quad
------------

hbt_quad is signed off with parasitics = "c". Magic's resistance extraction
writes no resistor for the cell, whose wires are the kit's npn13G2 cells
and the guard ring. The cell takes 322 um2 and 16.6 fF of wiring in run J.

7. Multiplier, bias and headroom
================================

7.1 Design
----------

Spaq sizes the multiplier after the networks, in the steps below.

1. The tail current and the degeneration are chosen for the gain and IIP3
   targets of the design point with 3 dB of margin each, at the worst of the
   three corners. The degeneration is the smallest that meets the IIP3
   target, from none up to one unit_rppd, and the tail is the smallest
   whole number of hv_mirror units (0.1 mA each) that then meets the gain.
2. The RF pair takes two npn13G2 per side, because the kit's cell is the
   Nx 1 device. No device carries more than 0.5 mA at balance.
3. The bias network is sized for the unit current (section 7.2).
4. Every level, current and Vce is solved at each corner from the kit's
   Vbe and hv_mirror tables, which ngspice writes at generation
   (build/NAME/devices/), and from the rppd unit of each corner. Where a
   level leaves its window, the next larger tail is tried, and the first
   tail whose levels hold at every corner within the current budget is
   taken. A smaller tail leaves a smaller load drop, which raises the LO
   quad's Vce.

The networks' base load is characterised again at the multiplier's
operating point (0.52 mA per pair side, no degeneration, at typical) and
the networks sized again with it, until the tail and the degeneration
repeat. The reference's networks come out with the same units as in
section 6. The reference design takes the figures below, as `make` writes
them to build/reference/sizing.tcl. Step 1 meets the gain with 4 units,
which leave the LO quad at 1.529 V at fast_cold, and the tail of 5 units is
the first whose levels hold. Runs L to N below were made with the channel networks
and a tail of 11 units, 1.04 mA at typical.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Tail of each multiplier
     - 5 hv_mirror units, 0.47 mA at typical
   * - Degeneration
     - none
   * - Shared loads
     - 2 x 2 unit_rppd per collector net, 584 ohm at typical
   * - First buffer
     - emitter_follower, 0.4 mA per side, collector string of 1 x 4 units
   * - Output buffer
     - two emitter_follower in parallel, 0.8 mA per side, collector string of 2 x 1 units
   * - Reference
     - 14 units in series from vdd into 3 hv_mirror diodes, 0.3 mA
   * - RF common mode
     - 32 units from vdd into a pair of npn13G2 diodes over 11 units to vss
   * - LO common mode
     - 1 replica unit from vdd sunk by one hv_mirror, then a follower of two npn13G2 sunk by one more
   * - Feeds
     - 4 units (2.34 kohm at typical) from each common mode to each network input

7.2 Bias
--------

The reference current is vdd less one hv_mirror's Vgs across an rppd
string, mirrored 1:1 per unit into the tails, the buffers' sinks and the
LO replica. A current set this way moves inversely with the rppd corner,
so every drop across an rppd string of the design (loads, replica,
collector resistors, RF common mode) stays within 2 percent over the
three corners, and the node levels move only with Vbe. The tail current
moves from 0.94 to 1.15 mA. The reference needs no start-up circuit and no
PMOS device. Its current follows the supply by about 1.4 times the supply's
relative change, which the crossing study at 3.135 V has still to measure.

7.3 Levels and Vce
------------------

Run L is `signoff run signoff/downconverter.toml` at the commit of this
section. Its supply bench runs the whole schematic at each corner (the top
cell has no layout yet). The table below sets the headroom solver of
spaq::headroom beside the bench's operating point. The window of the
sizing is 0.5 to 1.5 V, and the row hbt_vce allows 1.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, solver / bench
     - slow_hot, solver / bench
     - fast_cold, solver / bench
   * - LO quad Vce (V)
     - 1.250 / 1.249
     - 1.086 / 1.086
     - 1.360 / 1.358
   * - RF pair Vce (V)
     - 0.840 / 0.841
     - 1.068 / 1.068
     - 0.704 / 0.706
   * - First buffer Vce (V)
     - 1.042 / 1.042
     - 0.959 / 0.958
     - 1.095 / 1.094
   * - Output buffer Vce (V)
     - 1.027 / 1.027
     - 0.866 / 0.868
     - 1.125 / 1.124
   * - Supply current (mA)
     - 7.953 / 7.952
     - 7.202 / 7.203
     - 8.823 / 8.823

The largest Vce is the LO quad's 1.358 V at fast_cold, and the supply
current lies between 7.20 and 8.82 mA, against the rows' 1.6 V and 12 mA.
Every figure agrees within 2 mV. A first version of the solver spread
each output-buffer side over four followers instead of two and read that
buffer's Vce 36 mV low, which tcltest headroom-3.8 now catches. The tail
sources keep 0.25 V of saturation margin
at slow_hot, 0.05 V above the sizing's bound. The supply current is the
mean over 40 LO periods of a transient with the LO at 0 dBm available, and
reads the same as the operating point within 0.01 percent.

The tests of headroom.test run the same comparison on an ngspice
operating point of the whole schematic for the review's cases R4
(the first buffer at fast_cold, 1.095 V with its collector resistor and
1.499 V without) and R5 (the LO quad at slow_hot, 1.086 V). Both agree
within 10 mV.

7.4 Gain and linearity estimates
--------------------------------

The estimates are those of spaq::multiplier_sizing::estimates, printed by
`spaq report` beside the rows that measure them. The pair's emitter
resistance and the quad's switching voltage are taken from the slope of the
kit's Vbe table, which holds the model's series resistances: at 0.28 mA,
dVbe/dIc is 124 ohm against 92 ohm of Vt/Ic at typical.

.. list-table::
   :header-rows: 1

   * - Estimate
     - typical
     - slow_hot
     - fast_cold
   * - Conversion gain (dB)
     - 3.67
     - 0.34
     - 6.49
   * - IIP3 (dBm)
     - 2.78
     - 4.91
     - 0.80
   * - Input P1dB, first buffer's cut-off (dBm)
     - -8.71
     - -5.55
     - -11.34

Run M is a throw-away ngspice transient of one multiplier of the
generated netlist at typical (tcltest multiplier_sizing-5.1 writes it), with
the bases and tail gate at the solved levels, the LO at the amplitude that
the LO network's prediction gives and an RF of 5 mV. Its gain from the RF
bases to the differential IF at the collectors is 4.10, against 4.96
estimated, 1.6 dB less. With an LO of 0.8 V differential the gap is
0.7 dB, so about half of it lies in the switching and half in the pair.
The gap is listed as a miss against a 1 dB agreement
(multiplier_sizing-5.2), and the CI test holds it to 2 dB.

Run N is a throw-away ngspice transient of the whole schematic at typical
with an RF tone at LO + 30 MHz of 10 mV available and the LO at 0 dBm
available, 200 ns at a 10 ps step, with each amplitude read by a
single-bin DFT over the last 100 ns. It took 3 min 2 s of one core. Run N
also ran the rf_ac bench on the schematic network at typical. The
table below sets its amplitudes beside the estimate's parts.

.. list-table::
   :header-rows: 1

   * - Point
     - Run N
     - Estimate
   * - RF I across the pair's bases, per available volt
     - 0.540 (-5.35 dB)
     - 0.361 (-8.85 dB, the network with its wiring estimate)
   * - LO I across the quad's bases, peak
     - 0.173 V
     - 0.114 V (the same)
   * - Conversion gain
     - 8.85 dB
     - 3.67 dB

The schematic networks carry no wiring, so the schematic converts 5.2 dB
better than the estimate, which takes the networks' and the filter's
predictions with their wiring. In run L the extracted RF network reads
-10.56 dB of gain at typical (rf_ac.gain_db), 5.5 dB below the -5.08 dB
that the same bench reads on the schematic network in run N, where the wiring
estimate takes 3.8 dB. The conversion gain of the extracted top therefore
stays open until the conversion bench runs on it.

7.5 Cells and run times
-----------------------

The leaf cells hbt_pair, emitter_follower and hv_mirror and the tiled
multiplier and bias pass DRC, LVS and extraction in run L. hbt_pair keeps
parasitics = "c" for the reason of section 6.4 (Magic writes no resistor
for it), and the other three are extracted with "rc". The table below gives
their areas and wiring in run L.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - hbt_pair
     - 322
     - 16.6
   * - emitter_follower
     - 578
     - 80.4
   * - hv_mirror
     - 52.5
     - 7.0
   * - multiplier (11 tail units, no degeneration)
     - 1,336
     - 123
   * - bias
     - 3,551
     - 261

The generation of the reference takes about 40 s, of which the networks'
base load and the device tables take ngspice runs of about 1 s per corner.
Run L took 1 min 52 s on two cores. Run N, one 200 ns transient of the
whole schematic, took 3 min 2 s of one core, against the 45 s per
extracted conversion run that the plan's budget assumes. The schematic
holds about 900 rppd instances of the kit's r3_cmc model, most of them in
the IF filter. Which part of the netlist sets the run time was not
measured.

8. Planted faults
=================

Run O is `signoff run signoff/downconverter.toml` on the reference at the
commit that enters the faults if_resistor_double_width and tail_missized.
signoff plants each fault in a copy of the project, runs the fault's build
and simulates only the named row. Both faults are caught at every corner,
and guard_ring_deleted is still caught by `spaq check-guard`. The faults
check took 73 s of the run on eight cores.

The IF resistor fault tiles twice the strings of phase i_p in stage 1 (8
strings of 7 unit_rppd instead of 4), which halves that resistor. The table
below gives the extracted filter's if_ac.irr_min_db beside Spaq's
prediction of the same error (the predictor with the stage 1 I+ resistor at
half its value, tcltest polyphase-3.4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean, extracted (dB)
     - Faulted, extracted (dB)
     - Faulted, predicted (dB)
   * - typical
     - 51.28
     - 22.66
     - 22.53
   * - slow_hot
     - 51.58
     - 22.97
     - 22.82
   * - fast_cold
     - 51.16
     - 22.54
     - 22.44

The prediction lies within 0.15 dB of the extracted filter. LVS fails on
the faulted filter as well (the stage 1 I+ resistor is W=8 in the layout
against W=4 in the schematic), and `make layout` refuses it in
check-layout (140 rppd units in stage 1 against 112). The fault's build
therefore tiles the filter again from the built sizing without the count,
and make's own rule writes its GDS, so that the filter's own row is shown
to catch the error.

The tail fault writes one hv_mirror unit for the tail mirror's reference
instead of three, after the sizing's checks, so that every tail carries
three times its current. The table below gives the supply bench on the
faulted schematic beside the clean one and the mirror-ratio sum of tcltest
multiplier_sizing-3.1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean idd_ma
     - Faulted idd_ma
     - Mirror-ratio sum (mA)
     - Faulted vce_max_v
   * - typical
     - 7.95
     - 17.12
     - 21.2
     - 2.49
   * - slow_hot
     - 7.20
     - 16.35
     - 18.9
     - 1.36
   * - fast_cold
     - 8.82
     - 18.34
     - 23.7
     - 3.30

The simulated current stays 2.5 to 5.4 mA under the mirror-ratio sum,
because the tails and the followers leave their active regions and the
levels collapse (finding F15), which also drives an LO quad's Vce past the
1.6 V of the hbt_vce row at two corners. Both figures lie well over the
12 mA row.

Run P is `tclsh spaq/spaq.tcl generate tests/cases/five_stage_last.tcl`,
five IF stages over 44 to 132 MHz. At commit eb646a4, where the RC error
still gated a level, the same IF sizing was refused at every level for
stage 5 at -2.8 to -2.9 percent off its pole. It now sizes at level 0 with stage errors of
+0.69, -0.57, +1.17, +0.43 and -2.81 percent and a predicted floor of
62.6, 62.5 and 66.0 dB at typical, slow_hot and fast_cold. The generation
then stops at the multiplier, whose gain estimate is 7.78 dB short of the
target with its 3 dB margin (tail 2.00 mA, as the refusal prints). The point
was not laid out or signed off.

9. Gain of the extracted chain
==============================

9.1 Stand-in
------------

The top cell has no layout yet, so the conversion gain of the extracted
blocks is read on a stand-in: the schematic top with the extracted R and C
netlist of one block from a sign-off run in place of its schematic
subcircuit, for each block alone and for all of them together, with no top
wiring. `make standin JOBS=6` writes the decks with `bin/spaq standin
designs/reference.tcl build/signoff/downconverter` and runs each with
ngspice on one core. One 300 ns transient carries a wanted tone at LO + 30
MHz and an image tone at LO - 20 MHz of -26 dBm available each, and the LO
at 0 dBm, at a maximum step of a tenth of the LO period. Each tone is read
by one DFT bin over 100 to 300 ns, where every tone fills whole periods.
The gain is the voltage gain at 30 MHz, from the RF source's available
voltage (half its open-circuit differential voltage) to the differential IF
voltage across the 1 kohm load. The transducer (power) gain into the 1 kohm
load is 13.0 dB lower than this voltage gain (10 log10(1000/50)). The IF
port and the eight phase nets are saved, and the RF drive at the pairs and
the LO swing at the quads are read at their carriers. CPU times are of one
core.

9.2 Where the gain went
-----------------------

Run Q is the stand-in of the reference at commit e413b8a, with the
networks of section 6 in their channel layout and a tail of 11 units,
on the extracted netlists of that commit's sign-off run. The table below
gives the gain with each block extracted alone and with all of them, and
the loss against the schematic top.

.. list-table::
   :header-rows: 1

   * - Netlist
     - typical (dB)
     - slow_hot (dB)
     - fast_cold (dB)
     - Loss, typical / slow_hot / fast_cold (dB)
     - CPU, typical (s)
   * - schematic top
     - 8.74
     - 5.11
     - 11.82
     -
     - 99
   * - IF filter extracted
     - 6.83
     - 3.24
     - 9.87
     - 1.91 / 1.87 / 1.94
     - 726
   * - RF network extracted
     - 3.32
     - -0.30
     - 6.34
     - 5.42 / 5.41 / 5.48
     - 140
   * - LO network extracted
     - 6.22
     - 1.79
     - 10.10
     - 2.52 / 3.32 / 1.71
     - 115
   * - multipliers extracted
     - 8.48
     - 4.81
     - 11.57
     - 0.26 / 0.30 / 0.25
     - 193
   * - bias extracted
     - 8.60
     - 4.96
     - 11.69
     - 0.14 / 0.15 / 0.13
     - 130
   * - followers extracted
     - 8.70
     - 5.07
     - 11.78
     - 0.04 / 0.04 / 0.04
     - 168
   * - every block extracted
     - -1.56
     - -6.01
     - 2.28
     - 10.30 / 11.12 / 9.54
     - 833

The single losses add to 10.29, 11.09 and 9.55 dB, within 0.03 dB of the
whole, so the blocks do not interact. The two networks take 7.9 to 8.7 dB
of it. With the RF network extracted the RF drive at the pairs falls from
-5.30 to -10.81 dB of the available voltage at typical, and with the LO
network extracted the LO swing at the quads falls from 0.174 V to 0.092 V
peak, where the quads no longer switch fully. The gain of the whole stays
under the -3 dB row at slow_hot. The run with every block took 833, 809
and 1199 s of one core at the three corners.

9.3 Networks
------------

By Spaq's nodal solver without wiring, the schematic network of section 6
already lost 4.7 dB more than one with a single cap in each stage: its
second stage of 13 units and two caps is 45 ohm, against the 25 ohm of each
source side. The sizing had chosen the unit set by its floor alone. The
channel layout then added the wiring of its 10 um buses (section 6.2). The networks were redesigned in two steps, each measured
by `signoff run signoff/downconverter.toml` (run R).

1. The tiler draws the four quadrants of section 6.1, turned about the
   centre, with 1 um bars, Metal3 straps and 1.5 um input wires.
2. Sizing lets each stage take the choices near either pole, keeps the sets
   within 1 dB of the least loss and takes the highest floor of them.

The table below gives the attempts. The floor of a set whose fast_cold
figure leaned on the estimated wire in series with its branches fell 10 dB
short of its prediction. The extracted floors of R2 lie between the
predictions with none and with half of the estimated wire, so the estimate
of that wire reads about twice the extracted one, and the wire does not
follow the corners. The sizing therefore takes the floor with the
estimated wire, half of it and none of it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - RF units (stage 1, 2)
     - LO units (stage 1, 2)
     - RF extracted, typical / slow_hot / fast_cold (dB)
     - LO extracted (dB)
     - RF predicted (dB)
   * - R1, least loss, wire as estimated
     - 14 and 2 caps, 7 and 1 cap
     - 13 and 2 caps, 7 and 1 cap
     - 47.49 / 43.62 / 33.06
     - 45.17 / 41.79 / 35.83
     - 45.77 / 44.83 / 43.33
   * - R2, wire at 0.5, 1 and 1.5 times
     - 6 and 1 cap, 7 and 1 cap
     - as R1
     - 47.89 / 44.23 / 35.23
     - 45.17 / 41.79 / 35.83
     - 48.29 / 45.55 / 40.14
   * - R3, wire at 0, 0.5 and 1 times
     - 6 and 1 cap, 6 and 1 cap
     - 6 and 1 cap, 6 and 1 cap
     - 51.06 / 38.73 / 39.84
     - 51.33 / 39.16 / 39.75
     - 56.64 / 36.93 / 44.69

The schematic network of R2 reads 47.5, 58.7 and 31.0 dB in rf_ac without
any wire, and Spaq's prediction without wire 50.4, 61.6 and 32.0 dB, so the
solver holds the network and the gap lies in the wire. R3 is the
reference now. The lowest extracted rejection is 38.73 dB (RF, slow_hot),
5.7 dB over the row, and the prediction stays 1.8 to 5.6 dB from the
extracted figure (the estimate at each tap is the next step's). rf_ac and
lo_ac read -2.09, -2.10 and -2.03 dB of gain for RF and -2.09, -2.09 and
-2.02 dB for LO at the three corners, against -10.56 dB before and -1.77,
-1.78 and -1.71 dB predicted. The extracted cell of R3 carries 25 fF to vss
on each input net, 14 fF on each stage-1 output and 6.3 fF on each output,
against 25, 11.4 and 3.0 fF in the estimate. The sign rule holds at every corner (`spaq check-sign`).

With 8.5 dB more from each network, step 1 of the multiplier meets the gain
with 4 tail units and step 4 takes 5 (section 7.1). The schematic draws
5.76, 5.22 and 6.39 mA (supply bench in run R3) against 7.95, 7.20 and 8.82
mA before, with the largest Vce 1.359, 1.251 and 1.478 V. The estimates
of IIP3 and P1dB fall to -5.97, -3.58 and -8.33 dBm and -15.61, -13.22 and
-17.97 dBm, against the rows' -12 and -22 dBm. The planted faults are still
caught at every corner, tail_missized at 14.55, 12.86 and 16.35 mA and
if_resistor_double_width at 22.66, 22.97 and 22.54 dB.

9.4 Gain after the redesign
---------------------------

Run S is the stand-in of R3 on its own sign-off run, in the table below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - typical (dB)
     - slow_hot (dB)
     - fast_cold (dB)
     - Loss, typical / slow_hot / fast_cold (dB)
     - CPU, typical (s)
   * - schematic top
     - 7.49
     - 4.04
     - 10.41
     -
     - 87
   * - IF filter extracted
     - 5.58
     - 2.17
     - 8.46
     - 1.91 / 1.87 / 1.95
     - 752
   * - RF network extracted
     - 6.71
     - 3.23
     - 9.68
     - 0.78 / 0.81 / 0.74
     - 95
   * - LO network extracted
     - 7.45
     - 3.95
     - 10.40
     - 0.04 / 0.08 / 0.01
     - 108
   * - multipliers extracted
     - 6.98
     - 3.38
     - 9.99
     - 0.51 / 0.66 / 0.42
     - 123
   * - bias extracted
     - 7.32
     - 3.87
     - 10.25
     - 0.16 / 0.17 / 0.16
     - 119
   * - followers extracted
     - 7.45
     - 4.00
     - 10.38
     - 0.04 / 0.04 / 0.03
     - 162
   * - every block extracted
     - 4.07
     - 0.42
     - 7.12
     - 3.41 / 3.62 / 3.29
     - 881

The chain now converts at 4.07, 0.42 and 7.12 dB, against -1.56, -6.01
and 2.28 dB before, with half the tail current. The RF drive at the pairs
is -2.67 dB of the available voltage and the LO swing at the quads 0.237
V at typical. The schematic top gives less than before (7.49 against 8.74
dB at typical) because the tail was halved. The LO network's loss no
longer costs gain, because the quads switch fully, and the multiplier's
extraction now takes 0.5 dB: each multiplier couples 4.15 fF between its
rf_p and rf_n wires, which loads the RF network (the drive at the pairs
falls from -1.58 to -1.88 dB with the multipliers extracted). The image
rejection at one offset reads 64.7, 58.5 and 50.4 dB. The run with every
block took 881, 827 and 1160 s of one core. `make standin JOBS=6` on the
sign-off run of commit 64a2786, which changes only the predictions, gave
every gain of run S within 0.0001 dB in 20 minutes on six cores.

The sizing's gain estimate takes the lowest IF gain over the band. It
read 6.62, 3.86 and 9.23 dB on R3, 2.55, 3.44 and 2.11 dB over the
stand-in with every block extracted. The networks' estimate then took in
the coupling of the multipliers' input tracks (each hbt_pair and hbt_quad
runs its input pair as Metal3 tracks 0.3 um apart over 18.6 um, 2.7 fF,
against 4.15 fF extracted with the tiler's leads) and the ground
capacitance of the Metal3 straps. The design is unchanged by it (the same
units, tail and netlist), and the estimate reads 6.43, 3.66 and 9.03 dB,
2.36, 3.24 and 1.91 dB over the stand-in. The 2 dB that the plan asks is
met at fast_cold only. Against the schematic top the estimate lies 1.06,
0.38 and 1.38 dB under, while its wiring terms take about 2.4 dB (2.0 dB
of it in the IF filter, where extraction takes 1.9 dB) against the 3.3 to
3.6 dB that extraction takes. About 1.2 dB of the extracted loss is
outside the estimate (the networks 0.3 dB under their prediction, the
multipliers' other wiring and the bias), and the estimate of the chain
without wiring lies 1.0 to 2.0 dB over the schematic, most at slow_hot.
Run T is the deck of tcltest multiplier_sizing-5.1 (one multiplier with its
loads, the bases and tail at the solved levels and the LO at its predicted
swing) at each corner's levels and libraries, run by hand: the estimate's
multiplier term lies 0.86, 0.88 and 1.00 dB over it at typical, slow_hot and
fast_cold, so the excess at slow_hot lies after the multiplier.
The miss stands in signoff/pending under
spaq:study:predicted_beside_measured.

9.5 Outlines
------------

Each network measures 89.5 um x 89.5 um (8,014 um2, the sizing's and
signoff's area), against 292 um x 168 um (49,020 um2) before, which frees
82,000 um2 for the top cell. Its ports sit inside the cell: p and n on the
Metal4 stubs next to the centre in quadrants q_p and q_n, each output at
the frame on the right side of its quadrant, and vss on the frame. The
multiplier with 5 tail units measures 941 um2 (1,336 um2 with 11), and the
bias 3,623 um2. With the IF filter's 278,463 um2 the blocks take 0.30 mm2
before loads, buffers and top routing, against 0.39 mm2 before.

The generation of tests/cases/five_stage_last.tcl (run P) now passes the
networks and the multiplier's gain with 15 tail units, and stops at the
headroom: the RF pair's Vce is 0.439 V at fast_cold with 15 units and
falls further with more.


10. Top cell
============

10.1 Floorplan
--------------

The top cell is placed and routed by spaq/top_tiling.tcl from the outlines
and ports that the block tilers record, before Magic runs, so the sizing
holds the tiled top's outline (`top_outline_um`, `top_area_pred_um2`). The
IF filter takes the upper part of the cell with its inputs and outputs on
its left edge. The core lies below it. From the left it holds the vss,
bias and vdd spines, the first buffer of IF I, the left LO channel, the
2 x 2 multipliers mirrored about both axes with the RF channel between
the columns, the right LO channel and the first buffer of IF Q. The
multiplier outputs meet on four IF tracks in the gap between the rows,
and each track crosses the RF channel and one LO channel on Metal4 over a
Metal3 vss shield. Below the multipliers lie the LO bus, the meander zone
and the row of the bias block, the RF network and the LO network, whose
inputs leave their centres on Metal5 to the bottom edge. The output buffer
sits above the filter.

At each impedance level the IF filter is sized with two to five capacitor
units of a phase in a row, and the arrangement whose top is smallest is
kept. The table below gives the reference's four tops, from its sizing.

.. list-table::
   :header-rows: 1

   * - Units a row
     - Top (um2)
     - Predicted floor, typical / slow_hot / fast_cold (dB)
   * - 2
     - 406,225
     - 52.11 / 51.80 / 52.11
   * - 3
     - 379,795
     - 51.91 / 51.97 / 51.91
   * - 4 (kept)
     - 366,780
     - 51.84 / 52.34 / 51.83
   * - 5
     - 414,345
     - 51.82 / 52.40 / 51.82

The blocks of the reference are listed below with the outlines that the
sizing records.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Instances
   * - if_polyphase (four units a row)
     - 240,706
     - 1
   * - rf_polyphase, lo_polyphase
     - 8,014
     - 1 each
   * - multiplier
     - 928
     - 4
   * - bias
     - 3,597
     - 1
   * - first_buffer (8 load and 8 collector units, one emitter_follower)
     - 1,463
     - 2
   * - output_buffer (4 collector units, two emitter_follower)
     - 1,866
     - 1

The top measures 442.95 um x 828.04 um. The sizing predicts 366,780 um2
and signoff's lvs check reads 366,780.3 um2 (run W), against the
600,000 um2 row. At the variant's band of 7.5 to 22.5 MHz the first level
within the MIM share (level 0) keeps three units a row, a filter of
418,754 um2 and a top of 519,439 um2, and level 1 (348,679 um2) would make
449,334 um2 (tcltests top_tiling-5.1, 5.3 and 5.5).

10.2 Phase lines
----------------

Each network brings its outputs out on four sides, and each phase line is
routed on Metal2 from its output to a meander column above the network.
Every line is then padded with a meander of legs of at most 10 um to the
longest line of its network plus 2.6 um. The RF lines run on to the RF
channel and the LO lines to the LO bus and both LO channels, and each
multiplier pin is tapped by a Metal3 stub and one via2. The lengths that
build/reference/layout/phase_lines.txt gives are below.

.. list-table::
   :header-rows: 1

   * - Lines
     - Length of each (um)
     - Vias of each
     - Meander added (um)
   * - rf_i_p, rf_q_p, rf_i_n, rf_q_n
     - 365.270
     - three via2
     - 228.8, 185.0, 92.2, 2.6
   * - lo_i_p, lo_q_p, lo_i_n, lo_q_n
     - 534.020
     - six via2
     - 239.9, 194.8, 103.9, 2.6

Equal lengths do not give equal capacitance. In the extraction of run V the
lines read 23.2, 22.2, 23.9 and 31.8 fF to vss (rf_i_p, rf_q_p, rf_i_n,
rf_q_n) and 29.0, 25.1, 28.3 and 39.2 fF (LO), and adjacent phases couple
by up to 12.3 fF (lo_i_n to lo_q_p, neighbours in both LO channels and on
the LO bus) and 10.6 fF (rf_i_n to rf_q_n), from `signoff extract` read by
a sum over the netlist's capacitors (design review F24).

10.3 Sign-off
-------------

Run U was `signoff run signoff/downconverter.toml` on the first routed top
(three units a row), with the pending rows of the current, Vce and area
still listed. Run V is the same run after those rows were dropped and the
fault lo_iq_crossed_lvs entered, on 8 cores. It ended with SIGNOFF OPEN in
6 min 35 s of wall time and 14 min 17 s of CPU time. Run W is the same run
on the top with four units a row, in its own worktree beside other jobs:
SIGNOFF OPEN in 8 min 51 s of wall time and 17 min 28 s of CPU time. In
every run DRC, LVS and extraction pass on all 13 cells, and the top matches
its schematic with 973 devices and 8 ports.

The top is extracted with `parasitics = "rc"` in 62 s of wall time in run W
(58 s in run V, from the log times of Magic's extraction and resistance
extraction). Its netlist in run W has 30,327 lines (2.0 MB) with 13,696
resistors, 15,386 capacitors and 1,242 devices (778 rppd, 166 cap_cmim,
228 sg13_hv_nmos and 70 npn13G2, dummies included). `signoff extract` of
the first top alone, with its match, took 61.5 s of wall time and 78.3 s of
CPU time. The supply bench (an operating point and an 11.6 ns transient
with the LO applied) took 115 s of CPU time on one core at typical on run
V's netlist.

The rows held on the extracted top in run W are below, beside the sizing's
prediction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (mA), extracted
     - Predicted
     - Largest Vce (V), extracted
     - Predicted
   * - typical
     - 5.47
     - 5.76
     - 1.300
     - 1.359
   * - slow_hot
     - 4.99
     - 5.22
     - 1.221
     - 1.253
   * - fast_cold
     - 6.03
     - 6.39
     - 1.413
     - 1.479

The current reads 5 percent under the prediction at every corner (design
review F25). The IF filter with four units a row reads 51.08, 51.58 and
50.93 dB in run W against 51.84, 52.34 and 51.83 dB predicted. All four
faults are caught in runs V and W. lo_iq_crossed_lvs fails lvs on the
mix_i and mix_q nets. tail_missized fails spec:supply_current on the
extracted top at typical and fast_cold (up to 14.67 mA), while slow_hot
reads 11.90 mA, under the 12 mA row (design review F27).
`bin/spaq check-guard --top build/reference/layout/downconverter.mag`
passes on the 16 devices of the three HBT cells that the top holds.

The whole `bash .ci/run` on a clean clone of main at commit 82318be (three
units a row, the lo_iq_crossed_lvs fault entered), with a copy of the
shared lock beside it and every process held to two cores by `taskset -c
0,1`, ended with 570 passed, 0 failed and SIGNOFF OPEN in 18 min 0 s of
wall time and 23 min 55 s of CPU time. Its sign-off spent 299 s in spec
and 493 s in the four faults.

10.4 Stand-in of the extracted top
----------------------------------

Run X is the stand-in deck of section 9.1 with run V's extracted top in
place of the schematic top (`spaq standin`, variant top), run on one core
at each corner. It previews the conversion bench, which is not built. Run
Y is the same deck on a trial top whose phase wires kept 4 um apart, with
4 um between the channels' lines and the multipliers, which lengthened the
lines to 440 um (RF) and 674 um (LO) and cut the couplings between phases
to 3 fF or less. The trial was not kept. Both are below, with run S (every
block extracted, no top wiring).

.. list-table::
   :header-rows: 1

   * - Run
     - Gain, typical / slow_hot / fast_cold (dB)
     - Image rejection at one offset (dB)
     - RF drive, LO swing at typical
     - CPU, typical (min)
   * - S
     - 4.07 / 0.42 / 7.12
     - 64.7 / 58.5 / 50.4
     - -2.67 dB, 0.237 V
     - 14.7
   * - X
     - 0.71 / -3.21 / 3.93
     - 36.4 / 37.5 / 35.0
     - -5.08 dB, 0.174 V
     - 17.6
   * - Y
     - 0.35 / -3.58 / 3.58
     - 33.9 / 34.9 / 32.7
     - -5.19 dB, 0.172 V
     - 15.0

The top's wiring costs 3.4 to 3.6 dB of gain, through the RF drive at the
pairs (2.4 dB lower) and the LO swing at the quads, and it takes the image
rejection at one offset from 50 to 65 dB down to 35 to 37 dB. The gain at
slow_hot falls under the -3 dB row and the image rejection comes to the
35 dB row at fast_cold (design review F28). Wider spacing between the
phase wires did not recover either, so the couplings between phases are
not the main cause. The lines' unequal capacitance to vss and the
resistance of the wires to the npn13G2, which Magic does not extract, are
not yet separated.


11. Wire resistance of the top
==============================

11.1 Breakdown of the first top
-------------------------------

Run Z is `spaq standin --variants top --corners typical` on the sign-off
run of commit b7ca89d (the first routed top, before this section's
changes), with the net edits of the stand-in (`--short NETS` sets every
wire resistor of the named nets to 1 mohm, `--short-others NETS` those of
no named net) and a floor run beside each reading (`--tones floor`, the
same deck with the image tone at zero). Each deck ran 300 ns on one core
and was read over 100 to 300 ns. The table below gives the readings.

.. list-table::
   :header-rows: 1

   * - Deck (resistors at 1 mohm)
     - Gain (dB)
     - Image rejection (dB)
     - Floor, image bin (dB)
     - RF drive (dB), LO swing (V)
     - CPU (s), pair and floor
   * - as extracted
     - 0.54
     - 36.59
     - -47.01
     - -5.08, 0.174
     - 1189, 1210
   * - IF lines (if_i_p if_q_p if_i_n if_q_n, 364 resistors)
     - 1.38
     - 61.73
     - -47.30
     - -5.08, 0.174
     - 1171, 1212
   * - inputs (rf_p rf_n lo_p lo_n, 212 resistors)
     - 2.90
     - 36.38
     - -45.38
     - -2.88, 0.223
     - 1247, 1297
   * - supplies (vdd vss, 8810 resistors)
     - 0.63
     - 36.60
     - -46.91
     - -5.08, 0.174
     - 1233, 1070
   * - the rest (3533 resistors)
     - 1.11
     - 35.96
     - -47.04
     - -4.89, 0.178
     - 1332, 1216
   * - every wire resistor (12,919)
     - 4.42
     - 55.49
     - -45.62
     - -2.65, 0.230
     - 1453, 1369

The shares of the gain at typical are 0.84 dB for the IF lines, 2.35 dB
for the inputs, 0.08 dB for the supplies and 0.57 dB for the rest, 3.84 dB
together against 3.87 dB with every resistor shorted. The image rejection
is lost to the IF lines alone. The floor lies near -47 dB in every deck, so
the readings over about 47 dB (the IF lines and every resistor shorted)
are floor-bound and not figures of the chain. A pair of runs at the band
edge (`--tones edge_wanted` and `edge_image`, one tone at LO + 45 MHz and
one at LO - 45 MHz) read -0.27 and -35.16 dB of gain, 34.89 dB of image
rejection, under the 35 dB row (design review R37).

11.2 IF lines and inputs
------------------------

The IF filter is placed so that the axis of its four input trunks is the
axis of the core, and the two first buffers sit mirrored about it, the I
buffer on the right and the Q buffer on the left. The Q buffer's pins carry
the opposite phases (in_p takes mix_q_n and out_p drives if_q_n), so the
line of if_i_p is the mirror image of that of if_q_n, and if_i_n that of
if_q_p. Each line leaves its output pin on a stub of Metal3 0.3 um wide,
turns up (the higher pin) or down (the lower) to its level, runs on Metal3
1.5 um wide to its trunk, and climbs into the trunk through a via2 area of
1.2 um (nine cuts) on Metal2 3.0 um wide. The four lines use the same
layers, widths and via areas. Their lengths differ only in the climb,
because the filter's input buses lie at four heights (8.1 um between
if_i_p and if_q_n, 2.7 um between if_q_p and if_i_n), and the mirror
pairing puts the difference of the means at 2.7 um of the 3.0 um climb.
The RF and LO inputs run from their port labels to the networks' centres
on Metal5 2.0 um wide, with a via4 area of 2.0 um by 1.2 um (15 cuts) on
each network's input bar. The figures that `spaq predict reference`
prints are below.

.. list-table::
   :header-rows: 1

   * - Line
     - Resistance (ohm)
   * - if_i_p, if_i_n
     - 5.348, 5.055 (mean 5.201)
   * - if_q_p, if_q_n
     - 5.134, 5.111 (mean 5.122)
   * - rf_p, rf_n and lo_p, lo_n
     - 3.441, 2.904

The floorplan fails when the I and Q means differ by more than 0.5 ohm.
The nodal solver of the filter takes each line as source resistance of its
phase, and prints the image term of the lines' difference at the upper
band edge and the corner of least resistance, -81.5 dB at 45 MHz and
fast_cold. The same term for the first top's lines (71 and 88 ohm) is
-35.9 dB, against the 34.89 dB that run Z reads at the band edge. The
networks' prediction takes the inputs as source resistance (25 ohm and the
line's mean), which lowers their predicted gain at typical from -1.77 to
-2.20 dB.
The load nodes read 36.48, 38.20, 40.18 and 35.68 fF (mix_i_p, mix_i_n,
mix_q_p, mix_q_n, every capacitor on the net and its subnodes in run AB's
extraction), 3.7 fF apart at most.

Moving the filter costs area. The top grows from 366,780 um2 to 442,888
um2 at the reference's first tail of five units (459,118 um2 with the
seven units of section 11.4), and at the half-band variant's IF band
the first impedance level that fits the MIM share now gives a top of
654,302 um2 and is passed over for level 1 (tcltests top_tiling-5.1 to
5.3).

11.3 Line ladders
-----------------

Magic gives a line that ends on an npn13G2 no resistance, so the top tiler
writes build/NAME/layout/lines.txt, the tree of each phase line and load
node from its driver (root) to the multiplier pins in sections of at most
60 um, with its own capacitance to ground (area and fringe, `cap`). The
stand-in of the extracted top inserts each tree as a ladder: every
npn13G2 moves to its tap, every section is a resistor, and each section's
share of the line's capacitance is placed half at either end. The share
of the net's extracted capacitance that the ladder takes is the line's own
over the net's, because Magic leaves the whole net's capacitance on the
network's subnodes (rf_i_p holds 41.9 fF there and none on the label
node in the extraction of run AA). A capacitor between two recorded lines is halved and each half is
spread along one line. The checks of the estimate are below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - rf_i_p to its far base by hand (Metal2 0.5 um at 88 mohm per square,
       two via2 cuts of 9 ohm, the stubs)
     - equal to the record's path within 0.01 ohm (tcltest top_tiling-6.8)
   * - Magic's extraction of the same geometry between two plain pins
       (`spaq::line_extract::check`, one port and one label, `extract no
       aliases`)
     - rf_i_p 83.27 against 80.93 ohm (+2.9 percent) and 76.79 against
       74.45 ohm (+3.2 percent), lo_i_p 126.3 against 124.0 ohm (+1.8
       percent) and 108.5 against 106.2 ohm (+2.1 percent)
   * - phase at the far base at 5.17 GHz, the line's 30.7 fF (RF) and
       42.5 fF (LO) with 7 fF and 11 uS at each base
     - ladder and a line of 20 sections an edge agree within 0.0001 degree
       (rf_i_p -4.368 degrees, lo_i_p -7.568 degrees); a star with the
       whole resistance in front of each base reads -1.08 and -1.64
       degrees

Magic counts the cuts of a via area at the 0.22 um spacing of small
arrays, while its GDS holds areas over 1.42 um at 0.29 um spacing (16
cuts against 9 for a 1.5 um via2), so the IF lines use 1.2 um via areas,
where both count nine. The record's cap item and a ladder that keeps the
extracted capacitance on the label node are tested in
spaq/tests/line_ladder.test, 4.22 to 4.25.

11.5 Sign-off
-------------

Run AB is `signoff run signoff/downconverter.toml` on the top of this
section with the reference's tail of seven units, on six cores beside
other jobs. It ended with SIGNOFF OPEN. DRC, LVS and extraction pass on
all 13 cells, the four faults are caught, and the rows on the extracted top
read as below, beside the sizing's prediction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (mA), extracted
     - Predicted
     - Largest Vce (V), extracted
     - Predicted
   * - typical
     - 6.06
     - 6.49
     - 1.19
     - 1.26
   * - slow_hot
     - 5.55
     - 5.88
     - 1.23
     - 1.27
   * - fast_cold
     - 6.66
     - 7.20
     - 1.30
     - 1.38

The top measures 459,118.4 um2 against 459,118 um2 predicted. The IF
filter reads 51.20, 51.16 and 51.07 dB in if_ac, and the networks' rf_ac
and lo_ac 51.06, 38.73 and 39.84 dB and 51.33, 39.16 and 39.75 dB, each
over its row.

11.4 Stand-in of the extracted top
----------------------------------

Run AA is the stand-in of the top with matched IF lines at the first tail
of five units, without ladders, over 100 to 300 ns: 2.50, -1.28 and 5.64
dB of gain and 56.6, 54.1 and 51.2 dB of image rejection at typical,
slow_hot and fast_cold, with the floor at -46.1 dB at typical, so that
its image readings were floor-bound (F29). Its floor over 300 to 500 ns
read -78.6 dB. Run AB is `spaq standin --variants top` on the sign-off
run of section 11.5 (tail of seven units), with the line ladders of
build/reference/layout/lines.txt, over 300 to 500 ns of a 500 ns run,
each deck on one core with nine decks on eight cores beside a CI run. The
table below gives it, with the floor run of each corner beside it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Gain (dB)
     - Image rejection (dB)
     - Image bin (dB), pair and floor
     - Wall time on its core (min)
   * - typical
     - 4.69
     - 51.49
     - -46.80, -76.16
     - 85, 52
   * - slow_hot
     - 0.92
     - 52.89
     - -51.97, -73.13
     - 45, 50
   * - fast_cold
     - 7.83
     - 47.47
     - -39.64, -88.51
     - 65, 65
   * - typical, no ladder (`--ladder none`)
     - 4.88
     - 54.54
     - -49.66
     - 45

Every image reading lies 21 dB or more over its floor. The band-edge pair
at typical (`--tones edge_wanted` and `edge_image`, 55 and 85 min) reads
3.98 and -42.30 dB of gain, 46.28 dB of image rejection at 45 MHz. The
ladders cost 0.19 dB of gain and 3.1 dB of image rejection at typical.
Against run Z the top's wiring now costs the chain 4.69 against 0.54 dB
of gain and 51.5 against 36.6 dB of image rejection at typical. The
fast_cold reading of 47.5 dB is the corner that the filter itself bounds
(50.4 dB with every block extracted and no top wiring, run S).
