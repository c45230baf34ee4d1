* emitter_follower
* ==============================================================================
* emitter_follower.spice   Differential emitter follower with its hv sinks
* ==============================================================================

.subckt emitter_follower b_p b_n c_p c_n e_p e_n bias vss
xq1 c_p b_p e_p vss npn13G2 Nx=1
xq2 c_n b_n e_n vss npn13G2 Nx=1
xd1 vss vss vss vss npn13G2 Nx=1
xd2 vss vss vss vss npn13G2 Nx=1
xm1 e_p bias vss vss sg13_hv_nmos w=80u l=1u ng=16
xm2 e_n bias vss vss sg13_hv_nmos w=80u l=1u ng=16
.ends emitter_follower
