* downconverter, extracted by Magic
.subckt downconverter rf_p rf_n lo_p lo_n if_p if_n vdd vss
X0 if_i_p__emitter56xn6 vss__label2xt1 vss__label2xt0 rppd l=2u w=1u postsim=1
X1 xif_polyphase_if1_i_p__a_1 if_q_p__emitter59xn1 cap_cmim l=20u w=20u
Rw0 if_i_p if_i_p__emitter56xn6 12.5
Rw1 if_i_p__emitter56xn6 if_i_p__emitter56xt2 3.1
Rw2 xif_polyphase_if1_i_p__a_1 xif_polyphase_if1_i_p__a_1n0 40.2
Rw3 if_i_pq if_i_pq__w_1 7.7
Rw4 if_i_p__emitter56xt2 if_q_p__emitter59xn1 0.8
Rw5 if_q_p if_q_p__emitter59xn1 22.4
Rw6 vdd vdd__label7xn0 0.5
Rw7 lo_p lo_p__label6xn0 9.3
Cw0 if_i_p__emitter56xn6 if_q_p 1.2e-15
Cw1 xif_polyphase_if1_i_p__a_1 vss__label2xt0 3.4e-16
Cw2 if_i_pq vdd__label7xn0 5.6e-17
Cw3 lo_p__label6xn0 lo_n 7.8e-17
Rfloat0 if_i_p__w_9 0 1e15
.ends downconverter
