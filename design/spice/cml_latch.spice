* cml_latch

.subckt cml_latch d_p d_n clk_p clk_n q_p q_n vbn vdd vss
xmux d_p d_n q_p q_n clk_p clk_n q_p q_n vbn vdd vss cml_mux

* feedback from the outputs to the hold pair, 8 um of met1 each
Cwq_p q_p vss 1.2f
Cwq_n q_n vss 1.2f
.ends cml_latch
