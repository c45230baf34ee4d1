# ==============================================================================
# draw_cells.tcl   Leaf cells unit_rppd, unit_cmim and unit_cmim_rf
# ==============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/draw_cells.tcl
# The kit's device generator draws each device; the cell is then flattened,
# given its ports and, for the capacitors, their connection stubs on Metal4.

# unit_rppd
load tmp_rppd -silent
box 0 0 0 0
magic::gencell sg13g2::rppd rppd_dev w 1.0 l 2.0 bar 0 guard 1
flatten unit_rppd
load unit_rppd
cellname delete tmp_rppd
select top cell
select top cell
erase labels
box 0.63um 0.565um 1.49um 0.935um
label a FreeSans 0.1um 0 0 0 c metal2
box 0.63um 3.045um 1.49um 3.415um
label b FreeSans 0.1um 0 0 0 c metal2
box -0.08um -0.08um 0.08um 0.08um
label vss FreeSans 0.1um 0 0 0 c metal1
port a make 1; port b make 2; port vss make 3
foreach p {a b} { port $p class inout; port $p use signal }
port vss class inout; port vss use ground
select top cell
save cells/unit_rppd

# unit_cmim
load tmp_cmim -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cmim_dev w 20.0 l 20.0
flatten unit_cmim
load unit_cmim
cellname delete tmp_cmim
box -1um -7um 23um 23um
select top cell
erase labels
# bottom plate stub
box 1.9um -3.0um 2.9um 0.0um
paint metal5
box 1.9um -3.0um 2.9um -0.8um
paint metal4
box 2.0um -1.9um 2.8um -1.1um
paint via4
# top plate stub
box 15.0um -2.4um 16.64um 1.6um
paint metal6
box 15.0um -3.0um 16.64um -1.2um
paint metal5
box 15.51um -2.0um 16.13um -1.38um
paint via5
box 15.52um -3.0um 16.52um -2.2um
paint metal4
box 15.62um -2.9um 16.42um -2.3um
paint via4
box 1.9um -3.0um 2.9um -2.95um
label bottom FreeSans 0.1um 0 0 0 c metal4
box 15.52um -3.0um 16.52um -2.95um
label top FreeSans 0.1um 0 0 0 c metal4
port top make 1; port bottom make 2
foreach p {top bottom} { port $p class inout; port $p use signal }
select top cell
save cells/unit_cmim

# unit_cmim_rf
# The bottom plate leaves downwards at the left and the top plate upwards at
# the right, so that a network stage takes its input from the channel below
# and feeds the one above, and stubs of two stacked rows never meet.
load tmp_cmim_rf -silent
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cmim_dev w 14.0 l 14.0
flatten unit_cmim_rf
load unit_cmim_rf
cellname delete tmp_cmim_rf
select top cell
erase labels
# bottom plate stub
box 2.0um -3.0um 4.2um 0.0um
paint metal5
box 2.0um -3.0um 4.2um -0.8um
paint metal4
box 2.1um -1.9um 4.1um -0.9um
paint via4
# top plate stub, two TopVia1 cuts for a low series resistance at 5 GHz
box 10.46um 14.4um 13.74um 17.6um
paint metal6
box 10.46um 16.4um 13.74um 18.8um
paint metal5
box 10.79um 16.58um 11.41um 17.2um
paint via5
box 12.79um 16.58um 13.41um 17.2um
paint via5
box 11.0um 17.6um 13.2um 18.8um
paint metal4
box 11.1um 17.7um 13.1um 18.7um
paint via4
box 2.0um -3.0um 4.2um -2.95um
label bottom FreeSans 0.1um 0 0 0 c metal4
box 11.0um 18.75um 13.2um 18.8um
label top FreeSans 0.1um 0 0 0 c metal4
port top make 1; port bottom make 2
foreach p {top bottom} { port $p class inout; port $p use signal }
select top cell
save cells/unit_cmim_rf
quit -noprompt
