* small, extracted by Magic
.subckt small rf_p lo_p vdd vss
X1 xmix_iq_e_a rf_i_p xmix_iq_tail vss npn13g2 nx=1
X2 xmix_iq_e_a rf_i_p xmix_iq_tail vss npn13g2 nx=1
X3 xmix_ii_e_a rf_i_p xmix_ii_tail vss npn13g2 nx=1
X4 xmix_ii_e_a rf_i_p xmix_ii_tail vss npn13g2 nx=1
Xmix_ii_xq1 mix_i_p lo_i_p xmix_ii_e_a vss npn13g2 nx=1
Xmix_qi_xq1 mix_q_p lo_i_p xmix_qi_e_a vss npn13g2 nx=1
X5 rf_i_p__w_1_2t0 rf_p vss rppd l=2u w=1u postsim=1
X6 lo_i_p__w_3_4t0 lo_p vss rppd l=2u w=1u postsim=1
X7 xmix_ii_tail vss vss vss npn13g2 nx=1
X8 mix_i_p vdd vss rppd l=2u w=1u postsim=1
X9 mix_q_p vdd vss rppd l=2u w=1u postsim=1
Rw1 rf_i_p rf_i_p__w_1_2t0 0.001
Rw2 lo_i_p lo_i_p__w_3_4t0 0.001
Cw1 rf_i_p vss 3e-14
Cw2 rf_i_p lo_i_p 1.2e-15
Cw3 lo_i_p vss 2.4e-14
Cw4 rf_i_p__w_1_2t0 vss 5e-15
Cw5 mix_i_p vss 1e-15
Cw6 lo_i_p rf_i_p 6e-16
.ends small
