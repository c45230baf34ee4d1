* hbt_quad
* ==============================================================================
* hbt_quad.spice   Gilbert switching quad, four npn13G2 and two dummies
* ==============================================================================

.subckt hbt_quad lo_p lo_n out_p out_n e_a e_b vss
xq1 out_p lo_p e_a vss npn13G2 Nx=1
xq2 out_n lo_n e_a vss npn13G2 Nx=1
xq3 out_p lo_n e_b vss npn13G2 Nx=1
xq4 out_n lo_p e_b vss npn13G2 Nx=1
xd1 vss vss vss vss npn13G2 Nx=1
xd2 vss vss vss vss npn13G2 Nx=1
.ends hbt_quad
