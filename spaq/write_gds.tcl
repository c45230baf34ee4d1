# ==============================================================================
# write_gds.tcl   Magic batch script that writes one cell as GDS
# ==============================================================================
#
# Magic takes every word of its command line as its own option, so the cell,
# its .mag search path and the GDS file come in GDS_CELL, GDS_PATH, GDS_FILE.
# The cell is loaded by name, never by path, so that the GDS top cell keeps it.

# The HBT cells place the kit's npn13G2, which no .mag holds. The kit's
# library is read first with 'gds readonly true', so that Magic finds that
# cell in memory and writes its GDS unchanged.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

foreach folder [split $env(GDS_PATH) :] { addpath $folder }
load $env(GDS_CELL) -silent
select top cell
gds write $env(GDS_FILE)
quit -noprompt
