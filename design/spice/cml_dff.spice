* cml_dff

.subckt cml_dff d_p d_n clk_p clk_n q_p q_n vbn vdd vss
* master is transparent while clk_p is low, so the clock enters it crossed
xmaster d_p d_n clk_n clk_p mid_p mid_n vbn vdd vss cml_latch
xslave mid_p mid_n clk_p clk_n q_p q_n vbn vdd vss cml_latch

* master to slave wires
xw_mid_p mid_p vss wire_met1 length=10
xw_mid_n mid_n vss wire_met1 length=10
.ends cml_dff
