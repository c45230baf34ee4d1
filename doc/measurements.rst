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
by sqrt(1 + rc_spread), then picks, of the four unit choices nearest each
pole, the set whose predicted floor over the three corners is highest, with
the wiring estimate and the multiplier base load in the prediction. The
reference's choice is the same for both networks and is listed below, as
`make` prints it.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ideal pole (GHz, RF / LO)
     - Built pole (GHz)
     - rppd in parallel
     - unit_cmim_rf
   * - 1
     - 4.727 / 4.700
     - 4.475
     - 5
     - 1
   * - 2
     - 5.720 / 5.687
     - 5.803
     - 13
     - 2

unit_cmim_rf is one cap_cmim of 14 um x 14 um (296 fF at typical). Its top
plate leaves upwards through two TopVia1 cuts and its bottom plate leaves
downwards, 1.06 and 2.07 ohm in the cell's extraction. Each network is a
stack of three Metal3 channels and two stage rows. Every signal bus is
10 um wide with a vss shield on each side, every feeder crosses all signal
buses of its channel, and a vss Metal2 shield runs between the feeders of
neighbouring rppd units. The rppd units of a row follow the order ABCD ABCD
and the caps ABCD DCBA. The cell measures 49,020 um2.

The multiplier base load comes from an ngspice operating point and AC run
of one kit npn13G2 per kind and corner (spaq::bases). At 5.2 GHz and the
typical corner, one RF base (Nx 2, 0.6 mA, 100 ohm degeneration) is
11.1 uS and 7.42 fF, and one LO base (Nx 1, 0.3 mA) 13.8 uS and 6.42 fF.
A hand calculation from the model card agrees within 6 percent (tcltest
bases.test).

6.2 Sequence rejection
----------------------

Run J is `signoff run signoff/downconverter.toml` on the reference at the
commit of this section, with rf_ac and lo_ac on the R and C extraction. The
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
   (build/NAME/devices/), and from the rppd unit of each corner.

The networks' base load is characterised again at the multiplier's
operating point (0.52 mA per pair side, no degeneration, at typical) and
the networks sized again with it, until the tail and the degeneration
repeat. The reference's networks come out with the same units as in
section 6. The reference design takes the figures below, as `make` writes
them to build/reference/sizing.tcl.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Tail of each multiplier
     - 11 hv_mirror units, 1.04 mA at typical
   * - Degeneration
     - none
   * - Shared loads
     - 2 x 2 unit_rppd per collector net, 584 ohm at typical
   * - First buffer
     - emitter_follower, 0.4 mA per side, collector string of 5 x 3 units
   * - Output buffer
     - two emitter_follower in parallel, 0.8 mA per side, collector string of 11 x 4 units
   * - Reference
     - 14 units in series from vdd into 3 hv_mirror diodes, 0.3 mA
   * - RF common mode
     - 32 units from vdd into a pair of npn13G2 diodes over 12 units to vss
   * - LO common mode
     - 4 replica units from vdd sunk by one hv_mirror, then a follower of two npn13G2 sunk by one more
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
