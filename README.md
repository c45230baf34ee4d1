# Spaq

Spaq sizes, tiles and signs off a double-quadrature Gilbert downconverter on
the IHP SG13G2 kit. From a design point of a few numbers (LO frequency, IF
band, stage counts, supply and current budget) it sizes the polyphase
networks, writes the SPICE netlists and ngspice benches, tiles the
hand-drawn Magic leaf cells into the layout and hands the result to
`signoff`. The reference design point is the one of "A Fully Integrated
5.2 GHz Double Quadrature Image Rejection Gilbert Downconverter Using 0.35 um
SiGe HBT Technology" (LO 5.17 GHz, IF 15 MHz to 45 MHz).

## 1. Use

Two commands are used on a fresh machine, from the project's root.

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make`      | Generates designs/reference.tcl into build/reference/, tiles its IF filter, its RF and LO networks, one multiplier, the bias, the first and output buffers and the downconverter top cell, writes their GDS there and prints Spaq's predictions |
| `make test` | Runs the tcltest suite, then `signoff run` whole on each configuration in signoff/, `bin/spaq check-sign` on that run and `bin/spaq check-guard --top` on the top cell, and prints the sign-off's output last, so that its verdict is the last line |

`make DESIGN=NAME` takes another design point from designs/ or
tests/cases/, and names both folders when there is none. A refused
generation removes the earlier sizing of NAME, and `bin/spaq predict`,
`report` and `check-layout` refuse a sizing that was made from another
design file or from an earlier text of its own. The layout step stops when
Magic could not read a leaf cell or when the tiled filter holds other unit
counts than the sizing (`bin/spaq check-layout NAME`). A bench is run by
hand with `make sim BENCH=if_ac`. `bin/spaq help` lists the commands and
the variables of a design point.

`make signoff DESIGN=NAME` signs off a design point of one's own into
build/signoff/point_NAME and prints `bin/spaq report NAME
build/signoff/point_NAME`, each prediction beside the run's figure. The
report reads the design that a run signed off from the run's record and
refuses a run of another design, so `bin/spaq report NAME` without a run
folder serves the reference's run of `make test` only.

Two layout checks of the project stand beside `signoff`. `bin/spaq
check-guard [MAG_FILE ...]` reads each HBT cell in Magic and fails unless a
closed ptap ring with contacts encloses every npn13G2 at the kit's spacing.
`bin/spaq check-guard --top MAG_FILE [FOLDER ...]` judges every cell that
holds an npn13G2 in the hierarchy of a top cell (`make check-guard` runs
both on the leaf cells and on build/NAME/layout/downconverter.mag). `bin/spaq check-sign [RUN_FOLDER]` multiplies the phases
of Q against I that rf_ac and lo_ac printed in a sign-off run by the table of
the complex mixer, and fails unless the wanted signal adds within 0.5 dB of
twice one product and the image lies 40 dB below it at every corner. Sizing
runs ngspice once per corner for the multiplier's base load
(build/NAME/bases/) and for the DC tables of npn13G2 and of the hv_mirror
unit (build/NAME/devices/), from which it sets the multiplier's tail, the
bias network and every node level, and stops when an npn13G2 leaves 0.5 to
1.5 V of Vce or a tail source keeps less than 0.2 V of margin at a corner.
The schematic of the whole downconverter is build/NAME/NAME.spice, and the
supply bench (build/NAME/benches/supply.sp) holds the extracted top cell to
the supply current and Vce rows.

The top cell is floorplanned and routed by Spaq from the outlines and ports
that the block tilers record, before Magic runs, so the sizing holds its
predicted outline and area (build/NAME/sizing.tcl, top_outline_um and
top_area_pred_um2) and `bin/spaq report` prints the area beside signoff's
figure, agreeing within 5 percent. The IF filter's impedance level is the
lowest whose top fits the core area row less 5 percent, and at each level
the filter's arrangement of two to five capacitor units a row with the
smallest top is kept. Each LO and RF phase
line is padded with a meander to the length of the longest of its network,
and build/NAME/layout/phase_lines.txt lists the length and vias of each.
The IF filter is placed with the axis of its input trunks on the core's
axis, and the two first buffers sit mirrored about it, so that the four
IF lines use the same layers, widths and via areas; the floorplan fails
when the mean resistance of the I lines and that of the Q lines differ by
more than 0.5 ohm. `bin/spaq predict` prints each IF line's and each RF
and LO input's resistance, which the filter's and the networks'
predictions take as source resistance, and the image term of the IF
lines' difference at the upper band edge and the corner of least
resistance.

The voltage gain of the extracted blocks is studied on a stand-in: the
schematic top with the extracted netlist of one block of the last sign-off
run in place of its schematic, for each block and for all of them
together, at each corner. `make standin JOBS=6` writes the decks to
build/NAME/standin/ (`bin/spaq standin [OPTION ...] FILE [RUN_FOLDER]`),
runs each on one core and prints the voltage gain, the image rejection at
one offset, the RF drive at the pairs and the LO swing at the quads. A wanted
tone at LO + 30 MHz and an image tone at LO - 20 MHz of -26 dBm each are
read by one DFT bin over 300 to 500 ns of a 500 ns run, where a run without
the image tone reads its bin 79 dB under the available voltage (46 dB over
100 to 300 ns). The stand-in is a study and not a bench of the sign-off.

The extraction joins every npn13G2 terminal to the node of its net's
label, so the phase lines and the load nodes come out with their
capacitance but no resistance. The top tiler records each such line in
build/NAME/layout/lines.txt as a tree of edges from the label node, with
the taps of its bases. `bin/spaq ladder NETLIST RECORD OUTPUT` writes the
extracted top with each recorded line as a ladder: each npn13G2 is moved
to its tap, each edge is a resistor, and each capacitor on the line is
split over the ladder's nodes in proportion to length, half of each
edge's share at either end. Where the record gives the line's own
capacitance (`cap`), the ladder takes that share of every capacitor on
the net and its subnodes, and the rest stays where the extraction put it.
A capacitor between two recorded lines is halved, and each half is spread
along one line. The stand-in of the extracted top inserts these ladders
(`--ladder FILE`, build/NAME/layout/lines.txt unless given, `none` for
none). `spaq::line_extract::check` draws one recorded line alone in Magic
between a port and a label, extracts it with resistance and compares the
path with the record's within 10 percent.

The options of `spaq standin` (listed by `spaq help`, and passed by make as
STANDIN_OPTIONS) choose the variants and corners and take the extracted
netlist apart. A wire resistor (an R element with no terminal on ground)
belongs to a net when one of its nodes is the net or one of Magic's subnodes
of it (if_i_p__emitter56xn6 belongs to if_i_p). `--short` sets the wire
resistors of the named nets to 1 mohm, `--short-others` those of no named
net, and `--uncap` removes the capacitors on the named nets. The tone set
`floor` zeroes the image tone, so that the image bin reads the floor, and
`edge_wanted` and `edge_image` apply one tone at LO plus or minus the upper
IF edge. The image rejection at the edge is the voltage gain of the first
less that of the second (spaq::standin::edge_irr). Each deck goes to
build/NAME/standin/VARIANT_SUFFIX_SET_CORNER, where the suffix is given by
`--name` and the tone set is named unless it is the pair.

## 2. Design points

A design point is a Tcl file of set commands in designs/, read in a safe
interpreter. Its variables are given below.

| Variable     | Unit  | Meaning                                                        |
|--------------|-------|----------------------------------------------------------------|
| lo_hz        | Hz    | LO frequency                                                   |
| if_band_hz   | Hz    | IF band as {low high}                                          |
| rf_stages    |       | stages of the RF quadrature network, 1 or 2                    |
| lo_stages    |       | stages of the LO quadrature network, 1 or 2                    |
| if_stages    |       | stages of the IF polyphase filter                              |
| vdd          | V     | supply                                                         |
| current_ma   | mA    | supply current budget at every corner                          |
| gain_db      | dB    | conversion gain target, the voltage gain from the RF source's available voltage (half its open-circuit differential voltage) to the differential IF voltage across the 1 kohm load |
| iip3_dbm     | dBm   | input third-order intercept target                             |
| rc_spread    |       | relative spread of the RC products that the poles must cover, 0.21 for plus and minus 21 percent |

Every design point is bound by the same rows and shares, listed below. A
point that misses one is refused with the figure that misses.

| Bound                                   | Value                                               |
|-----------------------------------------|-----------------------------------------------------|
| IF filter's MIM, dummies included       | 160,000 um2, its share of the kit's 174,800 um2 per chip (rule MIM.gR) |
| IF filter's area                        | 360,000 um2, its share of the 600,000 um2 core area row |
| IF filter's predicted image rejection   | the 45 dB row plus 2 dB at every corner, wiring included |
| RF and LO sequence rejection            | the 33 dB rows plus 2 dB at every corner             |
| Voltage gain and IIP3                   | gain_db and iip3_dbm plus 3 dB each, at the worst corner |
| Supply current                          | current_ma at every corner                          |
| Vce of every npn13G2                    | 0.5 to 1.5 V at every corner (the row allows 1.6 V) |
| Saturation margin of each tail source   | 0.2 V at every corner                               |

## 3. Tools

The project needs the tools below on the PATH, and the IHP kit in
$PDK_ROOT/ihp-sg13g2. .ci/run installs the Debian packages (make, tcl,
tcllib) and stops with a message when a tool is missing.

| Tool      | Used for                                                     |
|-----------|--------------------------------------------------------------|
| `signoff` | DRC, LVS, extraction and the specification's rows over corners |
| ngspice   | benches and the unit-value comparison of the tests           |
| Magic     | leaf cells, tiling and GDS                                   |
| KLayout   | the EXTBlock layer of rppd in the GDS (its Python module)    |
| Netgen    | LVS, through `signoff`                                       |
| tclsh     | Spaq itself, with tcllib                                     |

`signoff` is the project's sign-off. Its last line gives the verdict, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, the list of what is not
met or not built yet.

## 4. Folders

The folders of the project are given below.

| Folder          | Contents                                                  |
|-----------------|-----------------------------------------------------------|
| spaq/           | the Tcl package, one file for each block and role, and the shared solvers, netlist and bench writers, checks and report |
| spaq/tests/     | the tcltest suite, one file for each source file          |
| designs/        | design points                                             |
| cells/          | Magic leaf cells, their schematics and the scripts that drew them |
| signoff/        | sign-off configurations, the locked limits and pending    |
| tests/cases/    | test inputs written by the project                        |
| tests/faults/   | planted faults, one patch each                            |
| doc/            | datasheet notes, the design review table and measurements |
| build/          | everything generated; not committed                       |

A file of one block carries the block's prefix and ends in its role, so
the IF filter's sizing, tiling and wiring estimate are spaq/if_sizing.tcl,
spaq/if_tiling.tcl and spaq/if_estimate.tcl. The table below lists the
files of the blocks.

| Block                  | Sizing                 | Tiling                  | Estimate              |
|------------------------|------------------------|-------------------------|-----------------------|
| IF filter              | if_sizing.tcl          | if_tiling.tcl           | if_estimate.tcl       |
| RF and LO networks     | network_sizing.tcl     | network_tiling.tcl      | network_estimate.tcl  |
| Multiplier             | multiplier_sizing.tcl  | multiplier_tiling.tcl   | multiplier_sizing.tcl |
| Bias                   | bias_sizing.tcl        | bias_tiling.tcl         |                       |
| Loads and buffers      | multiplier_sizing.tcl  | buffer_tiling.tcl       |                       |
| Top cell               | spaq.tcl (fitted_top)  | top_tiling.tcl          | top_tiling.tcl        |

The files without a prefix are shared. polyphase.tcl and quadrature.tcl
solve the IF filter and the quadrature networks by nodal analysis,
headroom.tcl sets the node levels of the whole chain, sizing_file.tcl
writes and reads build/NAME/sizing.tcl, cell_tiling.tcl holds the
leaf-cell geometry of the multiplier, bias and buffer tilers, standin.tcl writes
the stand-in decks, and line_ladder.tcl places the ladders of the line
record and writes the deck that compares a ladder with its fine line, and
line_extract.tcl checks a recorded line against Magic's extraction of it
drawn alone. Each file's
namespace is its name (spaq::if_sizing), and its tests are
spaq/tests/NAME.test with ids that begin with NAME.

The locked files in signoff/ are copies of the shared lock, made with
`rsync -rl --exclude pending ../shared/lock/ .`, and are never edited here.
