==========================================
IF polyphase filter: results and run times
==========================================

1. Design
=========

The reference design point gives a four-stage RC-CR filter of 144 unit_cmim
and 228 unit_rppd cells. Its stages are listed below, as `make` prints them
(`bin/spaq predict reference`).

.. list-table::
   :header-rows: 1

   * - Stage
     - Pole (MHz)
     - cap_cmim per phase
     - rppd strings per phase
     - R (ohm)
     - C (pF)
   * - 1
     - 12.91
     - 21
     - 3 in parallel of 5 in series
     - 973.1
     - 12.667
   * - 2
     - 20.09
     - 9
     - 2 of 5
     - 1459.6
     - 5.429
   * - 3
     - 32.28
     - 4
     - 2 of 7
     - 2043.4
     - 2.413
   * - 4
     - 50.21
     - 2
     - 2 of 9
     - 2627.2
     - 1.206

The unit values come from the kit's model equations: 583.83 ohm for one
rppd (w 1.0 um, l 2.0 um, two heads of 35 ohm) and 603.2 fF for one cmim of
20 um x 20 um. The tests compare both with an ngspice operating point and AC
run at each corner, within 1 percent. The RC product scales to 1.206 at
slow_hot and 0.821 at fast_cold, so slow_hot lies slightly past the 1.20 of
the plan's pole placement.

2. Image rejection
==================

The table below gives the lowest image rejection over 15 to 45 MHz, as
predicted by Spaq's nodal solver on the schematic values and as measured by
the if_ac bench on the extracted filter. The measured figures are those of
run A of section 3 (spec/values.csv of that run); `bin/spaq report
reference` prints the same table after any sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted (dB)
     - Extracted, if_ac (dB)
     - Limit (dB)
   * - typical
     - 53.23
     - 52.39
     - 45
   * - slow_hot
     - 51.06
     - 50.76
     - 45
   * - fast_cold
     - 53.27
     - 52.90
     - 45

The extracted wiring adds 4.36 pF in all and costs 0.3 to 0.85 dB against
the schematic. The solver agrees with ngspice within 0.01 dB on ideal R and
C and within 0.001 dB with the kit's devices on the schematic (tcltests
polyphase-4.1, netlist-2.4 and netlist-2.5).

3. Run times
============

Run A is `bash .ci/run` on a fresh clone of main at commit 76d65ba, with the
shared lock beside it and every process held to two cores by
`taskset -c 0,1`, on a machine of 8 cores. It ended with 129 passed and 0
failed and the verdict SIGNOFF OPEN in 54 s of wall time and 74 s of CPU
time. The check times below are those of its report.json. Checks run side by
side, so they add up to more than the sign-off run's wall time.

.. list-table::
   :header-rows: 1

   * - Check
     - Seconds, run A
     - Cells
   * - lock
     - 0.1
     - none
   * - drc
     - 26.3
     - unit_rppd, unit_cmim, if_polyphase
   * - lvs
     - 12.9
     - the same
   * - pex
     - 13.4
     - the same
   * - spec
     - 27.8
     - if_ac at three corners

Run B is `taskset -c 0 signoff extract signoff/downconverter.toml
if_polyphase` after run A, on one core. Magic's extraction and match of the
filter took 4.7 s of wall time. The plan's budget assumed 2 to 3 minutes for
256 MIM units. The filter is extracted from its hierarchy of leaf cells,
which Magic extracts once each, and so takes far less.

Run C is `taskset -c 0 tclsh spaq/tests/all.tcl`, the tcltest suite alone
(128 tests at that commit), in 14 s on one core.

4. Budget
=========

The architecture's budget for continuous integration is 96 CPU minutes, or
48 minutes on 2 cores, of which the first step (tcltests and generation,
DRC, LVS and extraction of every cell) holds 19 CPU minutes. Run A used
74 CPU seconds for this step and the if_ac bench. The IF filter's share of
the later extraction and fault rows is therefore small, and the budget's
largest items remain the transient benches that come with the mixer.
