* unit_rppd
* ==============================================================================
* unit_rppd.spice   One rppd unit, w 1.0 um, l 2.0 um, with its ptap ring
* ==============================================================================

.subckt unit_rppd a b vss
xr1 a b vss rppd w=1e-6 l=2e-6
.ends unit_rppd
