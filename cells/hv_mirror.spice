* hv_mirror
* ==============================================================================
* hv_mirror.spice   One sg13_hv_nmos current source with its ptap ring
* ==============================================================================

.subckt hv_mirror d g vss
xm1 d g vss vss sg13_hv_nmos w=20u l=1u ng=4
.ends hv_mirror
