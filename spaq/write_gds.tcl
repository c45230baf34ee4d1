# ==============================================================================
# write_gds.tcl   Magic batch script that writes one cell as GDS
# ==============================================================================
#
# Magic takes every word of its command line as its own option, so the cell,
# its .mag search path and the GDS file come in GDS_CELL, GDS_PATH, GDS_FILE.
# The cell is loaded by name, never by path, so that the GDS top cell keeps it.

foreach folder [split $env(GDS_PATH) :] { addpath $folder }
load $env(GDS_CELL) -silent
select top cell
gds write $env(GDS_FILE)
quit -noprompt
