* ==============================================================================
* quadrature_one_stage.spice   Ideal one-stage RC-CR stand-in networks
* ==============================================================================

* Pole at 5.1893 GHz, 100 ohm and 306.7 fF.

* ------------------------------------------------------------------------------
* RF network
* ------------------------------------------------------------------------------

.subckt rf_polyphase rf_p rf_n rf_i_p rf_q_p rf_i_n rf_q_n vss

* Stage 1
r1_i_p      rf_p        rf_i_p      100
c1_i_p      rf_n        rf_i_p      306.7f
r1_q_p      rf_p        rf_q_p      100
c1_q_p      rf_p        rf_q_p      306.7f
r1_i_n      rf_n        rf_i_n      100
c1_i_n      rf_p        rf_i_n      306.7f
r1_q_n      rf_n        rf_q_n      100
c1_q_n      rf_n        rf_q_n      306.7f
.ends rf_polyphase

* ------------------------------------------------------------------------------
* LO network
* ------------------------------------------------------------------------------

.subckt lo_polyphase lo_p lo_n lo_i_p lo_q_p lo_i_n lo_q_n vss

* Stage 1
r1_i_p      lo_p        lo_i_p      100
c1_i_p      lo_n        lo_i_p      306.7f
r1_q_p      lo_p        lo_q_p      100
c1_q_p      lo_p        lo_q_p      306.7f
r1_i_n      lo_n        lo_i_n      100
c1_i_n      lo_p        lo_i_n      306.7f
r1_q_n      lo_n        lo_q_n      100
c1_q_n      lo_n        lo_q_n      306.7f
.ends lo_polyphase
