* hbt_pair
* ==============================================================================
* hbt_pair.spice   RF pair of one multiplier, four npn13G2 and two dummies
* ==============================================================================

.subckt hbt_pair rf_p rf_n c_p c_n e_p e_n vss
xa1 c_p rf_p e_p vss npn13G2 Nx=1
xb1 c_n rf_n e_n vss npn13G2 Nx=1
xb2 c_n rf_n e_n vss npn13G2 Nx=1
xa2 c_p rf_p e_p vss npn13G2 Nx=1
xd1 vss vss vss vss npn13G2 Nx=1
xd2 vss vss vss vss npn13G2 Nx=1
.ends hbt_pair
