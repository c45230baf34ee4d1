* ==============================================================================
* quadrature_swapped.spice   Stand-in networks with R and C roles swapped
* ==============================================================================

* Output k is fed from input k through C and from input k-1 through R,
* so Q lags I.

* ------------------------------------------------------------------------------
* RF network
* ------------------------------------------------------------------------------

.subckt rf_polyphase rf_p rf_n rf_i_p rf_q_p rf_i_n rf_q_n vss

* Stage 1
r1_i_p      rf_n        rf1_i_p     100
c1_i_p      rf_p        rf1_i_p     318.31f
r1_q_p      rf_p        rf1_q_p     100
c1_q_p      rf_p        rf1_q_p     318.31f
r1_i_n      rf_p        rf1_i_n     100
c1_i_n      rf_n        rf1_i_n     318.31f
r1_q_n      rf_n        rf1_q_n     100
c1_q_n      rf_n        rf1_q_n     318.31f

* Stage 2
r2_i_p      rf1_q_n     rf_i_p      100
c2_i_p      rf1_i_p     rf_i_p      294.73f
r2_q_p      rf1_i_p     rf_q_p      100
c2_q_p      rf1_q_p     rf_q_p      294.73f
r2_i_n      rf1_q_p     rf_i_n      100
c2_i_n      rf1_i_n     rf_i_n      294.73f
r2_q_n      rf1_i_n     rf_q_n      100
c2_q_n      rf1_q_n     rf_q_n      294.73f
.ends rf_polyphase

* ------------------------------------------------------------------------------
* LO network
* ------------------------------------------------------------------------------

.subckt lo_polyphase lo_p lo_n lo_i_p lo_q_p lo_i_n lo_q_n vss

* Stage 1
r1_i_p      lo_n        lo1_i_p     100
c1_i_p      lo_p        lo1_i_p     318.31f
r1_q_p      lo_p        lo1_q_p     100
c1_q_p      lo_p        lo1_q_p     318.31f
r1_i_n      lo_p        lo1_i_n     100
c1_i_n      lo_n        lo1_i_n     318.31f
r1_q_n      lo_n        lo1_q_n     100
c1_q_n      lo_n        lo1_q_n     318.31f

* Stage 2
r2_i_p      lo1_q_n     lo_i_p      100
c2_i_p      lo1_i_p     lo_i_p      294.73f
r2_q_p      lo1_i_p     lo_q_p      100
c2_q_p      lo1_q_p     lo_q_p      294.73f
r2_i_n      lo1_q_p     lo_i_n      100
c2_i_n      lo1_i_n     lo_i_n      294.73f
r2_q_n      lo1_i_n     lo_q_n      100
c2_q_n      lo1_q_n     lo_q_n      294.73f
.ends lo_polyphase
