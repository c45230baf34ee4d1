* unit_cmim
* ==============================================================================
* unit_cmim.spice   One cap_cmim unit, 20 um x 20 um
* ==============================================================================

.subckt unit_cmim top bottom
xc1 top bottom cap_cmim w=20e-6 l=20e-6
.ends unit_cmim
