* downconverter, extracted by Magic
.subckt downconverter rf_p rf_n lo_p lo_n if_p if_n vdd vss
Rw0 if_i_p if_i_p__emitter56xn6 12.5
Rw1 if_i_p__emitter56xn6 3.1
Cw0 if_i_p__emitter56xn6 if_q_p 1.2e-15
.ends downconverter
