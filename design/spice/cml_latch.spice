* cml_latch

.subckt cml_latch d_p d_n clk_p clk_n q_p q_n vbn vdd vss
xmux d_p d_n q_p q_n clk_p clk_n q_p q_n vbn vdd vss cml_mux

* feedback wires to hold pair
xw_q_p q_p vss wire_met1 length=8
xw_q_n q_n vss wire_met1 length=8
.ends cml_latch
