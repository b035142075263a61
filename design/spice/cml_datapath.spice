* cml_datapath

.subckt cml_datapath d0 d1 d2 d3 d4 d5 clk_p clk_n cal_busy swap sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4 sw_p5 sw_n5 sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9 swe_p swe_n vbn_cml vdd vss

* the inputs are held at 0 while cal_busy is high, so that the decoder and flip-flops stay
* still during calibration whatever the sample clock and d[5:0] do
xinv_d0 d0 vss vss vdd vdd d0_b sky130_fd_sc_hd__inv_1
xin_d0 busy_n busy_p d0 d0_b busy_p busy_n in0_p in0_n vbn_cml vdd vss cml_mux
xinv_d1 d1 vss vss vdd vdd d1_b sky130_fd_sc_hd__inv_1
xin_d1 busy_n busy_p d1 d1_b busy_p busy_n in1_p in1_n vbn_cml vdd vss cml_mux
xinv_d2 d2 vss vss vdd vdd d2_b sky130_fd_sc_hd__inv_1
xin_d2 busy_n busy_p d2 d2_b busy_p busy_n in2_p in2_n vbn_cml vdd vss cml_mux
xinv_d3 d3 vss vss vdd vdd d3_b sky130_fd_sc_hd__inv_1
xin_d3 busy_n busy_p d3 d3_b busy_p busy_n in3_p in3_n vbn_cml vdd vss cml_mux
xinv_d4 d4 vss vss vdd vdd d4_b sky130_fd_sc_hd__inv_1
xin_d4 busy_n busy_p d4 d4_b busy_p busy_n in4_p in4_n vbn_cml vdd vss cml_mux
xinv_d5 d5 vss vss vdd vdd d5_b sky130_fd_sc_hd__inv_1
xin_d5 busy_n busy_p d5 d5_b busy_p busy_n in5_p in5_n vbn_cml vdd vss cml_mux
xinv_cal_busy cal_busy vss vss vdd vdd cal_busy_b sky130_fd_sc_hd__inv_1
xin_cal_busy cal_busy cal_busy_b busy_p busy_n vbn_cml vdd vss cml_buf
xinv_swap swap vss vss vdd vdd swap_b sky130_fd_sc_hd__inv_1
xin_swap swap swap_b swap_p swap_n vbn_cml vdd vss cml_buf
* input wires
xw_d0 d0 vss wire_met1 length=10
xw_d0_b d0_b vss wire_met1 length=5
xw_d1 d1 vss wire_met1 length=10
xw_d1_b d1_b vss wire_met1 length=5
xw_d2 d2 vss wire_met1 length=10
xw_d2_b d2_b vss wire_met1 length=5
xw_d3 d3 vss wire_met1 length=10
xw_d3_b d3_b vss wire_met1 length=5
xw_d4 d4 vss wire_met1 length=10
xw_d4_b d4_b vss wire_met1 length=5
xw_d5 d5 vss wire_met1 length=10
xw_d5_b d5_b vss wire_met1 length=5
xw_cal_busy cal_busy vss wire_met1 length=10
xw_cal_busy_b cal_busy_b vss wire_met1 length=5
xw_swap swap vss wire_met1 length=10
xw_swap_b swap_b vss wire_met2 length=5

* decoder, first level
xor43 in4_p in4_n in3_p in3_n in4_p in4_n or43_p or43_n vbn_cml vdd vss cml_mux
xand43 in3_p in3_n in4_p in4_n in4_p in4_n and43_p and43_n vbn_cml vdd vss cml_mux
xdelay4 in4_p in4_n delay4_p delay4_n vbn_cml vdd vss cml_buf
xdelay5a in5_p in5_n delay5a_p delay5a_n vbn_cml vdd vss cml_buf
xdelay5b in5_p in5_n delay5b_p delay5b_n vbn_cml vdd vss cml_buf
xdelay5c in5_p in5_n delay5c_p delay5c_n vbn_cml vdd vss cml_buf
xdelay0 in0_p in0_n delay0_p delay0_n vbn_cml vdd vss cml_buf
xdelay1 in1_p in1_n delay1_p delay1_n vbn_cml vdd vss cml_buf
xdelay2 in2_p in2_n delay2_p delay2_n vbn_cml vdd vss cml_buf
* first-level wires
xw_in4_p in4_p vss wire_met1 length=40
xw_in4_n in4_n vss wire_met1 length=40
xw_in5_p in5_p vss wire_met1 length=30
xw_in5_n in5_n vss wire_met1 length=30
xw_in3_p in3_p vss wire_met1 length=20
xw_in3_n in3_n vss wire_met1 length=20
xw_in0_p in0_p vss wire_met1 length=10
xw_in0_n in0_n vss wire_met1 length=10
xw_in1_p in1_p vss wire_met1 length=10
xw_in1_n in1_n vss wire_met1 length=10
xw_in2_p in2_p vss wire_met1 length=10
xw_in2_n in2_n vss wire_met1 length=10

* decoder, second level, line k-1 is on when d[5:3] >= k
xdec0 delay5a_p delay5a_n or43_p or43_n delay5a_p delay5a_n dec0_p dec0_n vbn_cml vdd vss cml_mux
xdec1 delay5a_p delay5a_n delay4_p delay4_n delay5a_p delay5a_n dec1_p dec1_n vbn_cml vdd vss cml_mux
xdec2 delay5a_p delay5a_n and43_p and43_n delay5a_p delay5a_n dec2_p dec2_n vbn_cml vdd vss cml_mux
xdec3 delay5c_p delay5c_n dec3_p dec3_n vbn_cml vdd vss cml_buf
xdec4 or43_p or43_n delay5b_p delay5b_n delay5b_p delay5b_n dec4_p dec4_n vbn_cml vdd vss cml_mux
xdec5 delay4_p delay4_n delay5b_p delay5b_n delay5b_p delay5b_n dec5_p dec5_n vbn_cml vdd vss cml_mux
xdec6 and43_p and43_n delay5b_p delay5b_n delay5b_p delay5b_n dec6_p dec6_n vbn_cml vdd vss cml_mux
xdec7 delay2_p delay2_n dec7_p dec7_n vbn_cml vdd vss cml_buf
xdec8 delay1_p delay1_n dec8_p dec8_n vbn_cml vdd vss cml_buf
xdec9 delay0_p delay0_n dec9_p dec9_n vbn_cml vdd vss cml_buf
* second-level wires
xw_delay5a_p delay5a_p vss wire_met1 length=40
xw_delay5a_n delay5a_n vss wire_met1 length=40
xw_delay5b_p delay5b_p vss wire_met1 length=40
xw_delay5b_n delay5b_n vss wire_met1 length=40
xw_or43_p or43_p vss wire_met1 length=30
xw_or43_n or43_n vss wire_met1 length=30
xw_and43_p and43_p vss wire_met1 length=30
xw_and43_n and43_n vss wire_met1 length=30
xw_delay4_p delay4_p vss wire_met1 length=30
xw_delay4_n delay4_n vss wire_met1 length=30
xw_delay5c_p delay5c_p vss wire_met1 length=10
xw_delay5c_n delay5c_n vss wire_met1 length=10
xw_delay0_p delay0_p vss wire_met1 length=10
xw_delay0_n delay0_n vss wire_met1 length=10
xw_delay1_p delay1_p vss wire_met1 length=10
xw_delay1_n delay1_n vss wire_met1 length=10
xw_delay2_p delay2_p vss wire_met1 length=10
xw_delay2_n delay2_n vss wire_met1 length=10

* clock receiver and leaves
xclk_rx clk_p clk_n clk_rx_p clk_rx_n vbn_cml vdd vss cml_buf
xclk_leaf0 clk_rx_p clk_rx_n clk_leaf0_p clk_leaf0_n vbn_cml vdd vss cml_buf
xclk_leaf1 clk_rx_p clk_rx_n clk_leaf1_p clk_leaf1_n vbn_cml vdd vss cml_buf
xclk_leaf2 clk_rx_p clk_rx_n clk_leaf2_p clk_leaf2_n vbn_cml vdd vss cml_buf
xclk_leaf3 clk_rx_p clk_rx_n clk_leaf3_p clk_leaf3_n vbn_cml vdd vss cml_buf
xclk_leaf4 clk_rx_p clk_rx_n clk_leaf4_p clk_leaf4_n vbn_cml vdd vss cml_buf
* clock wires
xw_clk_rx_p clk_rx_p vss wire_met2 length=100
xw_clk_rx_n clk_rx_n vss wire_met2 length=100
xw_clk_leaf0_p clk_leaf0_p vss wire_met2 length=30
xw_clk_leaf0_n clk_leaf0_n vss wire_met2 length=30
xw_clk_leaf1_p clk_leaf1_p vss wire_met2 length=30
xw_clk_leaf1_n clk_leaf1_n vss wire_met2 length=30
xw_clk_leaf2_p clk_leaf2_p vss wire_met2 length=30
xw_clk_leaf2_n clk_leaf2_n vss wire_met2 length=30
xw_clk_leaf3_p clk_leaf3_p vss wire_met2 length=30
xw_clk_leaf3_n clk_leaf3_n vss wire_met2 length=30
xw_clk_leaf4_p clk_leaf4_p vss wire_met2 length=30
xw_clk_leaf4_n clk_leaf4_n vss wire_met2 length=30

* retiming flip-flops
xdff0 dec0_p dec0_n clk_leaf0_p clk_leaf0_n q0_p q0_n vbn_cml vdd vss cml_dff
xdff1 dec1_p dec1_n clk_leaf0_p clk_leaf0_n q1_p q1_n vbn_cml vdd vss cml_dff
xdff2 dec2_p dec2_n clk_leaf1_p clk_leaf1_n q2_p q2_n vbn_cml vdd vss cml_dff
xdff3 dec3_p dec3_n clk_leaf1_p clk_leaf1_n q3_p q3_n vbn_cml vdd vss cml_dff
xdff4 dec4_p dec4_n clk_leaf2_p clk_leaf2_n q4_p q4_n vbn_cml vdd vss cml_dff
xdff5 dec5_p dec5_n clk_leaf2_p clk_leaf2_n q5_p q5_n vbn_cml vdd vss cml_dff
xdff6 dec6_p dec6_n clk_leaf3_p clk_leaf3_n q6_p q6_n vbn_cml vdd vss cml_dff
xdff7 dec7_p dec7_n clk_leaf3_p clk_leaf3_n q7_p q7_n vbn_cml vdd vss cml_dff
xdff8 dec8_p dec8_n clk_leaf4_p clk_leaf4_n q8_p q8_n vbn_cml vdd vss cml_dff
xdff9 dec9_p dec9_n clk_leaf4_p clk_leaf4_n q9_p q9_n vbn_cml vdd vss cml_dff
* decoder output wires
xw_dec0_p dec0_p vss wire_met1 length=20
xw_dec0_n dec0_n vss wire_met1 length=20
xw_dec1_p dec1_p vss wire_met1 length=20
xw_dec1_n dec1_n vss wire_met1 length=20
xw_dec2_p dec2_p vss wire_met1 length=20
xw_dec2_n dec2_n vss wire_met1 length=20
xw_dec3_p dec3_p vss wire_met1 length=20
xw_dec3_n dec3_n vss wire_met1 length=20
xw_dec4_p dec4_p vss wire_met1 length=20
xw_dec4_n dec4_n vss wire_met1 length=20
xw_dec5_p dec5_p vss wire_met1 length=20
xw_dec5_n dec5_n vss wire_met1 length=20
xw_dec6_p dec6_p vss wire_met1 length=20
xw_dec6_n dec6_n vss wire_met1 length=20
xw_dec7_p dec7_p vss wire_met1 length=20
xw_dec7_n dec7_n vss wire_met1 length=20
xw_dec8_p dec8_p vss wire_met1 length=20
xw_dec8_n dec8_n vss wire_met1 length=20
xw_dec9_p dec9_p vss wire_met1 length=20
xw_dec9_n dec9_n vss wire_met1 length=20

* force muxes, unary lines take NOT swap and binary lines swap while cal_busy is high
xforce0 swap_n swap_p q0_p q0_n busy_p busy_n force0_p force0_n vbn_cml vdd vss cml_mux
xforce1 swap_n swap_p q1_p q1_n busy_p busy_n force1_p force1_n vbn_cml vdd vss cml_mux
xforce2 swap_n swap_p q2_p q2_n busy_p busy_n force2_p force2_n vbn_cml vdd vss cml_mux
xforce3 swap_n swap_p q3_p q3_n busy_p busy_n force3_p force3_n vbn_cml vdd vss cml_mux
xforce4 swap_n swap_p q4_p q4_n busy_p busy_n force4_p force4_n vbn_cml vdd vss cml_mux
xforce5 swap_n swap_p q5_p q5_n busy_p busy_n force5_p force5_n vbn_cml vdd vss cml_mux
xforce6 swap_n swap_p q6_p q6_n busy_p busy_n force6_p force6_n vbn_cml vdd vss cml_mux
xforce7 swap_p swap_n q7_p q7_n busy_p busy_n force7_p force7_n vbn_cml vdd vss cml_mux
xforce8 swap_p swap_n q8_p q8_n busy_p busy_n force8_p force8_n vbn_cml vdd vss cml_mux
xforce9 swap_p swap_n q9_p q9_n busy_p busy_n force9_p force9_n vbn_cml vdd vss cml_mux
* force mux wires
xw_busy_p busy_p vss wire_met2 length=150
xw_busy_n busy_n vss wire_met2 length=150
xw_swap_p swap_p vss wire_met2 length=160
xw_swap_n swap_n vss wire_met2 length=160
xw_q0_p q0_p vss wire_met1 length=10
xw_q0_n q0_n vss wire_met1 length=10
xw_q1_p q1_p vss wire_met1 length=10
xw_q1_n q1_n vss wire_met1 length=10
xw_q2_p q2_p vss wire_met1 length=10
xw_q2_n q2_n vss wire_met1 length=10
xw_q3_p q3_p vss wire_met1 length=10
xw_q3_n q3_n vss wire_met1 length=10
xw_q4_p q4_p vss wire_met1 length=10
xw_q4_n q4_n vss wire_met1 length=10
xw_q5_p q5_p vss wire_met1 length=10
xw_q5_n q5_n vss wire_met1 length=10
xw_q6_p q6_p vss wire_met1 length=10
xw_q6_n q6_n vss wire_met1 length=10
xw_q7_p q7_p vss wire_met1 length=10
xw_q7_n q7_n vss wire_met1 length=10
xw_q8_p q8_p vss wire_met1 length=10
xw_q8_n q8_n vss wire_met1 length=10
xw_q9_p q9_p vss wire_met1 length=10
xw_q9_n q9_n vss wire_met1 length=10

* switch drivers
xdrv0_0 force0_p force0_n sw_p0 sw_n0 vbn_cml vdd vss cml_buf
xdrv0_1 force0_p force0_n sw_p0 sw_n0 vbn_cml vdd vss cml_buf
xdrv0_2 force0_p force0_n sw_p0 sw_n0 vbn_cml vdd vss cml_buf
xdrv0_3 force0_p force0_n sw_p0 sw_n0 vbn_cml vdd vss cml_buf
xdrv1_0 force1_p force1_n sw_p1 sw_n1 vbn_cml vdd vss cml_buf
xdrv1_1 force1_p force1_n sw_p1 sw_n1 vbn_cml vdd vss cml_buf
xdrv1_2 force1_p force1_n sw_p1 sw_n1 vbn_cml vdd vss cml_buf
xdrv1_3 force1_p force1_n sw_p1 sw_n1 vbn_cml vdd vss cml_buf
xdrv2_0 force2_p force2_n sw_p2 sw_n2 vbn_cml vdd vss cml_buf
xdrv2_1 force2_p force2_n sw_p2 sw_n2 vbn_cml vdd vss cml_buf
xdrv2_2 force2_p force2_n sw_p2 sw_n2 vbn_cml vdd vss cml_buf
xdrv2_3 force2_p force2_n sw_p2 sw_n2 vbn_cml vdd vss cml_buf
xdrv3_0 force3_p force3_n sw_p3 sw_n3 vbn_cml vdd vss cml_buf
xdrv3_1 force3_p force3_n sw_p3 sw_n3 vbn_cml vdd vss cml_buf
xdrv3_2 force3_p force3_n sw_p3 sw_n3 vbn_cml vdd vss cml_buf
xdrv3_3 force3_p force3_n sw_p3 sw_n3 vbn_cml vdd vss cml_buf
xdrv4_0 force4_p force4_n sw_p4 sw_n4 vbn_cml vdd vss cml_buf
xdrv4_1 force4_p force4_n sw_p4 sw_n4 vbn_cml vdd vss cml_buf
xdrv4_2 force4_p force4_n sw_p4 sw_n4 vbn_cml vdd vss cml_buf
xdrv4_3 force4_p force4_n sw_p4 sw_n4 vbn_cml vdd vss cml_buf
xdrv5_0 force5_p force5_n sw_p5 sw_n5 vbn_cml vdd vss cml_buf
xdrv5_1 force5_p force5_n sw_p5 sw_n5 vbn_cml vdd vss cml_buf
xdrv5_2 force5_p force5_n sw_p5 sw_n5 vbn_cml vdd vss cml_buf
xdrv5_3 force5_p force5_n sw_p5 sw_n5 vbn_cml vdd vss cml_buf
xdrv6_0 force6_p force6_n sw_p6 sw_n6 vbn_cml vdd vss cml_buf
xdrv6_1 force6_p force6_n sw_p6 sw_n6 vbn_cml vdd vss cml_buf
xdrv6_2 force6_p force6_n sw_p6 sw_n6 vbn_cml vdd vss cml_buf
xdrv6_3 force6_p force6_n sw_p6 sw_n6 vbn_cml vdd vss cml_buf
xdrv7_0 force7_p force7_n sw_p7 sw_n7 vbn_cml vdd vss cml_buf
xdrv7_1 force7_p force7_n sw_p7 sw_n7 vbn_cml vdd vss cml_buf
xdrv8_0 force8_p force8_n sw_p8 sw_n8 vbn_cml vdd vss cml_buf
xdrv9_0 force9_p force9_n sw_p9 sw_n9 vbn_cml vdd vss cml_buf
xdrv_e swap_p swap_n swe_p swe_n vbn_cml vdd vss cml_buf

* every force mux drives four buffer inputs, so the binary lines reach their drivers
* with the unary edge and the drivers alone set the edge at the switches
xdummy7_0 force7_p force7_n dummy7_0_p dummy7_0_n vbn_cml vdd vss cml_buf
xdummy7_1 force7_p force7_n dummy7_1_p dummy7_1_n vbn_cml vdd vss cml_buf
xdummy8_0 force8_p force8_n dummy8_0_p dummy8_0_n vbn_cml vdd vss cml_buf
xdummy8_1 force8_p force8_n dummy8_1_p dummy8_1_n vbn_cml vdd vss cml_buf
xdummy8_2 force8_p force8_n dummy8_2_p dummy8_2_n vbn_cml vdd vss cml_buf
xdummy9_0 force9_p force9_n dummy9_0_p dummy9_0_n vbn_cml vdd vss cml_buf
xdummy9_1 force9_p force9_n dummy9_1_p dummy9_1_n vbn_cml vdd vss cml_buf
xdummy9_2 force9_p force9_n dummy9_2_p dummy9_2_n vbn_cml vdd vss cml_buf
* driver wires and straps
xw_force0_p force0_p vss wire_met1 length=37
xw_force0_n force0_n vss wire_met1 length=37
xw_force1_p force1_p vss wire_met1 length=37
xw_force1_n force1_n vss wire_met1 length=37
xw_force2_p force2_p vss wire_met1 length=37
xw_force2_n force2_n vss wire_met1 length=37
xw_force3_p force3_p vss wire_met1 length=37
xw_force3_n force3_n vss wire_met1 length=37
xw_force4_p force4_p vss wire_met1 length=37
xw_force4_n force4_n vss wire_met1 length=37
xw_force5_p force5_p vss wire_met1 length=37
xw_force5_n force5_n vss wire_met1 length=37
xw_force6_p force6_p vss wire_met1 length=37
xw_force6_n force6_n vss wire_met1 length=37
xw_force7_p force7_p vss wire_met1 length=37
xw_force7_n force7_n vss wire_met1 length=37
xw_force8_p force8_p vss wire_met1 length=37
xw_force8_n force8_n vss wire_met1 length=37
xw_force9_p force9_p vss wire_met1 length=37
xw_force9_n force9_n vss wire_met1 length=37
xw_sw_p0 sw_p0 vss wire_met1 length=40
xw_sw_n0 sw_n0 vss wire_met1 length=40
xw_sw_p1 sw_p1 vss wire_met1 length=40
xw_sw_n1 sw_n1 vss wire_met1 length=40
xw_sw_p2 sw_p2 vss wire_met1 length=40
xw_sw_n2 sw_n2 vss wire_met1 length=40
xw_sw_p3 sw_p3 vss wire_met1 length=40
xw_sw_n3 sw_n3 vss wire_met1 length=40
xw_sw_p4 sw_p4 vss wire_met1 length=40
xw_sw_n4 sw_n4 vss wire_met1 length=40
xw_sw_p5 sw_p5 vss wire_met1 length=40
xw_sw_n5 sw_n5 vss wire_met1 length=40
xw_sw_p6 sw_p6 vss wire_met1 length=40
xw_sw_n6 sw_n6 vss wire_met1 length=40
xw_sw_p7 sw_p7 vss wire_met1 length=20
xw_sw_n7 sw_n7 vss wire_met1 length=20
xw_sw_p8 sw_p8 vss wire_met1 length=10
xw_sw_n8 sw_n8 vss wire_met1 length=10
xw_sw_p9 sw_p9 vss wire_met1 length=10
xw_sw_n9 sw_n9 vss wire_met1 length=10
xw_swe_p swe_p vss wire_met1 length=10
xw_swe_n swe_n vss wire_met1 length=10
.ends cml_datapath
