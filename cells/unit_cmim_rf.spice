* unit_cmim_rf
* ==============================================================================
* unit_cmim_rf.spice   One cap_cmim unit, 14 um x 14 um, for 5 GHz
* ==============================================================================

.subckt unit_cmim_rf top bottom
xc1 top bottom cap_cmim w=14e-6 l=14e-6
.ends unit_cmim_rf
