datapath: cml data path from cmos data to the switch gates

.include design/spice/wire_loads.spice
.include design/spice/cml_latch.spice
.include design/spice/cml_dff.spice
.include design/spice/cml_datapath.spice

* the data path has its own supply, so that its current is measured alone
Vvdd vdd 0 {vdd}
Vaux aux 0 {vdd}
Vvss vss 0 0

* bias generator and CML bias
iref vdd iref 100u
rref vdd iref 1meg
cref vdd iref 0.2p
xbias iref vbn_cs vbn_trim vbn vbn_cmp aux vss bias_gen
xcmlbias vbn_cmp cml_rep cml_rep vbn aux vss cml_bias
.nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn)=0.95 v(vbn_cmp)=0.9
+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65
+ v(cml_rep)=0.8 v(xcmlbias.gate)=0.75 v(xcmlbias.load)=0.95 v(xcmlbias.tail)=0.15

* 75 ps ramps give 60 ps 10-90% edges that cross at 1 ns + 2k ns
Vclk_p clk_src_p 0 PULSE({vdd-0.4} {vdd} 0.9625n 75p 75p 925p 2n)
Vclk_n clk_src_n 0 PULSE({vdd} {vdd-0.4} 0.9625n 75p 75p 925p 2n)
Rclk_p clk_src_p clk_p 100
Rclk_n clk_src_n clk_n 100

* words on the falling edges, every unary count before cal_busy rises:
* 0 63 0 63 9 54 36 27 1 62 56 7 21 42 63 0 63 0 21 42 63 0 63 0 63 42 21 0
Vdata0 data0 0 PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 9.95n {vdd} 10.05n 0 13.95n 0 14.05n {vdd} 17.95n {vdd} 18.05n 0 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0 27.95n 0 28.05n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd} 33.95n {vdd} 34.05n 0 35.95n 0 36.05n {vdd} 37.95n {vdd} 38.05n 0 39.95n 0 40.05n {vdd} 41.95n {vdd} 42.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0 48.05n {vdd} 49.95n {vdd} 50.05n 0 51.95n 0 52.05n {vdd} 53.95n {vdd} 54.05n 0)
Vdata1 data1 0 PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0 13.95n 0 14.05n {vdd} 15.95n {vdd} 16.05n 0 17.95n 0 18.05n {vdd} 19.95n {vdd} 20.05n 0 21.95n 0 22.05n {vdd} 23.95n {vdd} 24.05n 0 25.95n 0 26.05n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd} 33.95n {vdd} 34.05n 0 37.95n 0 38.05n {vdd} 41.95n {vdd} 42.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0 48.05n {vdd} 51.95n {vdd} 52.05n 0)
Vdata2 data2 0 PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0 9.95n 0 10.05n {vdd} 13.95n {vdd} 14.05n 0 17.95n 0 18.05n {vdd} 19.95n {vdd} 20.05n 0 21.95n 0 22.05n {vdd} 25.95n {vdd} 26.05n 0 27.95n 0 28.05n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd} 33.95n {vdd} 34.05n 0 35.95n 0 36.05n {vdd} 37.95n {vdd} 38.05n 0 39.95n 0 40.05n {vdd} 41.95n {vdd} 42.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0 48.05n {vdd} 49.95n {vdd} 50.05n 0 51.95n 0 52.05n {vdd} 53.95n {vdd} 54.05n 0)
Vdata3 data3 0 PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 9.95n {vdd} 10.05n 0 13.95n 0 14.05n {vdd} 15.95n {vdd} 16.05n 0 17.95n 0 18.05n {vdd} 21.95n {vdd} 22.05n 0 25.95n 0 26.05n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd} 33.95n {vdd} 34.05n 0 37.95n 0 38.05n {vdd} 41.95n {vdd} 42.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0 48.05n {vdd} 51.95n {vdd} 52.05n 0)
Vdata4 data4 0 PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0 13.95n 0 14.05n {vdd} 15.95n {vdd} 16.05n 0 17.95n 0 18.05n {vdd} 21.95n {vdd} 22.05n 0 23.95n 0 24.05n {vdd} 25.95n {vdd} 26.05n 0 27.95n 0 28.05n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd} 33.95n {vdd} 34.05n 0 35.95n 0 36.05n {vdd} 37.95n {vdd} 38.05n 0 39.95n 0 40.05n {vdd} 41.95n {vdd} 42.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0 48.05n {vdd} 49.95n {vdd} 50.05n 0 51.95n 0 52.05n {vdd} 53.95n {vdd} 54.05n 0)
Vdata5 data5 0 PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0 9.95n 0 10.05n {vdd} 13.95n {vdd} 14.05n 0 17.95n 0 18.05n {vdd} 21.95n {vdd} 22.05n 0 25.95n 0 26.05n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd} 33.95n {vdd} 34.05n 0 37.95n 0 38.05n {vdd} 41.95n {vdd} 42.05n 0 43.95n 0 44.05n {vdd} 45.95n {vdd} 46.05n 0 47.95n 0 48.05n {vdd} 51.95n {vdd} 52.05n 0)
* cal_busy and swap
Vcal cal_src 0 PWL(0 0 29.15n 0 29.25n {vdd})
Vswap swap_src 0 PWL(0 0 43.15n 0 43.25n {vdd})

* logic through kit buffers
xbuf_d0 data0 vss vss aux aux d0 sky130_fd_sc_hd__buf_1
xbuf_d1 data1 vss vss aux aux d1 sky130_fd_sc_hd__buf_1
xbuf_d2 data2 vss vss aux aux d2 sky130_fd_sc_hd__buf_1
xbuf_d3 data3 vss vss aux aux d3 sky130_fd_sc_hd__buf_1
xbuf_d4 data4 vss vss aux aux d4 sky130_fd_sc_hd__buf_1
xbuf_d5 data5 vss vss aux aux d5 sky130_fd_sc_hd__buf_1
xbuf_cal cal_src vss vss aux aux cal_busy sky130_fd_sc_hd__buf_1
xbuf_swap swap_src vss vss aux aux swap sky130_fd_sc_hd__buf_1

xdut d0 d1 d2 d3 d4 d5 clk_p clk_n cal_busy swap sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4 sw_p5 sw_n5 sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9 swe_p swe_n vbn vdd vss cml_datapath

* switch pairs as drawn in dac_array (lvt W=12 nf=8 a side on a unary line, 6 nf=4 on B4, 3 nf=2 on B2,
* 1.5 on B1 and E) with the B1 dummy pair, ideal tails and the top level's 30 um of met2 on every line
Vout_p outp 0 {vdd-0.2}
Vout_n outn 0 {vdd-0.2}
XMsw0p outp sw_p0 cs0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw0n outn sw_n0 cs0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw0 cs0 0 0.5m
xw_sw_p0 sw_p0 0 wire_met2 length=30
xw_sw_n0 sw_n0 0 wire_met2 length=30
XMsw1p outp sw_p1 cs1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw1n outn sw_n1 cs1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw1 cs1 0 0.5m
xw_sw_p1 sw_p1 0 wire_met2 length=30
xw_sw_n1 sw_n1 0 wire_met2 length=30
XMsw2p outp sw_p2 cs2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw2n outn sw_n2 cs2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw2 cs2 0 0.5m
xw_sw_p2 sw_p2 0 wire_met2 length=30
xw_sw_n2 sw_n2 0 wire_met2 length=30
XMsw3p outp sw_p3 cs3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw3n outn sw_n3 cs3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw3 cs3 0 0.5m
xw_sw_p3 sw_p3 0 wire_met2 length=30
xw_sw_n3 sw_n3 0 wire_met2 length=30
XMsw4p outp sw_p4 cs4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw4n outn sw_n4 cs4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw4 cs4 0 0.5m
xw_sw_p4 sw_p4 0 wire_met2 length=30
xw_sw_n4 sw_n4 0 wire_met2 length=30
XMsw5p outp sw_p5 cs5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw5n outn sw_n5 cs5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw5 cs5 0 0.5m
xw_sw_p5 sw_p5 0 wire_met2 length=30
xw_sw_n5 sw_n5 0 wire_met2 length=30
XMsw6p outp sw_p6 cs6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMsw6n outn sw_n6 cs6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
Isw6 cs6 0 0.5m
xw_sw_p6 sw_p6 0 wire_met2 length=30
xw_sw_n6 sw_n6 0 wire_met2 length=30
XMsw7p outp sw_p7 cs7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XMsw7n outn sw_n7 cs7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
Isw7 cs7 0 0.25m
xw_sw_p7 sw_p7 0 wire_met2 length=30
xw_sw_n7 sw_n7 0 wire_met2 length=30
XMsw8p outp sw_p8 cs8 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMsw8n outn sw_n8 cs8 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Isw8 cs8 0 0.125m
xw_sw_p8 sw_p8 0 wire_met2 length=30
xw_sw_n8 sw_n8 0 wire_met2 length=30
XMsw9p outp sw_p9 cs9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsw9n outn sw_n9 cs9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Isw9 cs9 0 62.5u
xw_sw_p9 sw_p9 0 wire_met2 length=30
xw_sw_n9 sw_n9 0 wire_met2 length=30
XMsw9dp cs9 sw_p9 cs9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsw9dn cs9 sw_n9 cs9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMswep outp swe_p cse vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMswen outn swe_n cse vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Ise cse 0 62.5u
xw_swe_p swe_p 0 wire_met2 length=30
xw_swe_n swe_n 0 wire_met2 length=30

.control
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2
save v(clk_p) v(clk_n) i(Vvdd) v(swe_p) v(swe_n) v(cs0) v(cs9) v(sw_p0) v(sw_n0) v(sw_p1) v(sw_n1) v(sw_p2) v(sw_n2) v(sw_p3) v(sw_n3) v(sw_p4) v(sw_n4) v(sw_p5) v(sw_n5) v(sw_p6) v(sw_n6) v(sw_p7) v(sw_n7) v(sw_p8) v(sw_n8) v(sw_p9) v(sw_n9)
save v(xdut.q0_p) v(xdut.q0_n) v(xdut.q1_p) v(xdut.q1_n) v(xdut.q2_p) v(xdut.q2_n) v(xdut.q3_p) v(xdut.q3_n) v(xdut.q4_p) v(xdut.q4_n) v(xdut.q5_p) v(xdut.q5_n) v(xdut.q6_p) v(xdut.q6_n) v(xdut.q7_p) v(xdut.q7_n) v(xdut.q8_p) v(xdut.q8_n) v(xdut.q9_p) v(xdut.q9_n)
tran 5p 57n

* while cal_busy is high the input stage holds 0, so every flip-flop output must hold low whatever d does
let held_q = v(xdut.q0_n) - v(xdut.q0_p)
let held_q = min2(held_q, v(xdut.q1_n) - v(xdut.q1_p))
let held_q = min2(held_q, v(xdut.q2_n) - v(xdut.q2_p))
let held_q = min2(held_q, v(xdut.q3_n) - v(xdut.q3_p))
let held_q = min2(held_q, v(xdut.q4_n) - v(xdut.q4_p))
let held_q = min2(held_q, v(xdut.q5_n) - v(xdut.q5_p))
let held_q = min2(held_q, v(xdut.q6_n) - v(xdut.q6_p))
let held_q = min2(held_q, v(xdut.q7_n) - v(xdut.q7_p))
let held_q = min2(held_q, v(xdut.q8_n) - v(xdut.q8_p))
let held_q = min2(held_q, v(xdut.q9_n) - v(xdut.q9_p))
meas tran held_q_margin_v min held_q from=33n to=57n
echo "held_q_margin_v = $&held_q_margin_v"

* clock to switch gate, code 63 at the 3 ns edge and 0 at 5 ns
let clk = v(clk_p) - v(clk_n)
let line0 = v(sw_p0) - v(sw_n0)
let line9 = v(sw_p9) - v(sw_n9)
meas tran clock_up when clk=0 rise=2
meas tran clock_down when clk=0 rise=3
meas tran unary_up when line0=0 rise=1 td=3n
meas tran unary_down when line0=0 fall=1 td=5n
meas tran b1_up when line9=0 rise=1 td=3n
meas tran b1_down when line9=0 fall=1 td=5n
let delay_unary_ps = 1e12 * max2(unary_up - clock_up, unary_down - clock_down)
let delay_b1_ps = 1e12 * max2(b1_up - clock_up, b1_down - clock_down)
let skew_ps = 1e12 * max2(abs(unary_up - b1_up), abs(unary_down - b1_down))

* sw_p 10-90% edges
meas tran unary_low find v(sw_p0) at=2.9n
meas tran unary_high find v(sw_p0) at=4.9n
let unary_10 = unary_low + 0.1 * (unary_high - unary_low)
let unary_90 = unary_low + 0.9 * (unary_high - unary_low)
meas tran unary_rise trig v(sw_p0) val=$&unary_10 rise=1 td=3n targ v(sw_p0) val=$&unary_90 rise=1 td=3n
meas tran unary_fall trig v(sw_p0) val=$&unary_90 fall=1 td=5n targ v(sw_p0) val=$&unary_10 fall=1 td=5n
meas tran b1_low find v(sw_p9) at=2.9n
meas tran b1_high find v(sw_p9) at=4.9n
let b1_10 = b1_low + 0.1 * (b1_high - b1_low)
let b1_90 = b1_low + 0.9 * (b1_high - b1_low)
meas tran b1_rise trig v(sw_p9) val=$&b1_10 rise=1 td=3n targ v(sw_p9) val=$&b1_90 rise=1 td=3n
meas tran b1_fall trig v(sw_p9) val=$&b1_90 fall=1 td=5n targ v(sw_p9) val=$&b1_10 fall=1 td=5n
let rise_unary_ps = 1e12 * unary_rise
let fall_unary_ps = 1e12 * unary_fall
let rise_b1_ps = 1e12 * b1_rise
let fall_b1_ps = 1e12 * b1_fall
let edge_skew_ps = max2(abs(rise_unary_ps - rise_b1_ps), abs(fall_unary_ps - fall_b1_ps))
let sw_swing_v = unary_high - unary_low

* crossing level and source step
meas tran cross_up find v(sw_p0) at=$&unary_up
meas tran cross_down find v(sw_p0) at=$&unary_down
let crossing_mv = 1000 * (unary_high - min2(cross_up, cross_down))
meas tran unary_source find v(cs0) at=2.9n
meas tran unary_source_low min v(cs0) from=3n to=4n
meas tran unary_source_high max v(cs0) from=3n to=4n
let unary_glitch = max2(unary_source - unary_source_low, unary_source_high - unary_source)
meas tran b1_source find v(cs9) at=2.9n
meas tran b1_source_low min v(cs9) from=3n to=4n
meas tran b1_source_high max v(cs9) from=3n to=4n
let b1_glitch = max2(b1_source - b1_source_low, b1_source_high - b1_source)
let source_glitch_unary_mv = 1000 * unary_glitch
let source_glitch_b1_mv = 1000 * b1_glitch

* data path supply current
meas tran idd avg i(Vvdd) from=1n to=29n
let idd_ma = -1e3 * idd

echo "delay_unary_ps = $&delay_unary_ps"
echo "delay_b1_ps = $&delay_b1_ps"
echo "skew_ps = $&skew_ps"
echo "rise_unary_ps = $&rise_unary_ps"
echo "fall_unary_ps = $&fall_unary_ps"
echo "rise_b1_ps = $&rise_b1_ps"
echo "fall_b1_ps = $&fall_b1_ps"
echo "edge_skew_ps = $&edge_skew_ps"
echo "sw_swing_v = $&sw_swing_v"
echo "crossing_mv = $&crossing_mv"
echo "source_glitch_unary_mv = $&source_glitch_unary_mv"
echo "source_glitch_b1_mv = $&source_glitch_b1_mv"
echo "idd_ma = $&idd_ma"

* codes before each rising edge
linearize v(sw_p0) v(sw_n0) v(sw_p1) v(sw_n1) v(sw_p2) v(sw_n2) v(sw_p3) v(sw_n3) v(sw_p4) v(sw_n4) v(sw_p5) v(sw_n5) v(sw_p6) v(sw_n6) v(sw_p7) v(sw_n7) v(sw_p8) v(sw_n8) v(sw_p9) v(sw_n9) v(swe_p) v(swe_n)
let code = 4 * (v(sw_p7) gt v(sw_n7)) + 2 * (v(sw_p8) gt v(sw_n8)) + (v(sw_p9) gt v(sw_n9))
let code = code + 8 * (v(sw_p0) gt v(sw_n0))
let code = code + 8 * (v(sw_p1) gt v(sw_n1))
let code = code + 8 * (v(sw_p2) gt v(sw_n2))
let code = code + 8 * (v(sw_p3) gt v(sw_n3))
let code = code + 8 * (v(sw_p4) gt v(sw_n4))
let code = code + 8 * (v(sw_p5) gt v(sw_n5))
let code = code + 8 * (v(sw_p6) gt v(sw_n6))
compose expected values 0 63 0 63 9 54 36 27 1 62 56 7 21 42 56 56 56 56 56 56 56 7 7 7 7 7 7 7
let code_errors = 0
let k = 0
while k < 28
  let n = 400 * k + 580
  if abs(code[n] - expected[k]) > 0.5
    let code_errors = code_errors + 1
  end
  let k = k + 1
end

* while cal_busy is high every line must hold, whatever d does, from 1.8 ns after each mode change
let order_a = -(v(swe_p) - v(swe_n))
let order_a = min2(order_a, (v(sw_p0) - v(sw_n0)))
let order_a = min2(order_a, (v(sw_p1) - v(sw_n1)))
let order_a = min2(order_a, (v(sw_p2) - v(sw_n2)))
let order_a = min2(order_a, (v(sw_p3) - v(sw_n3)))
let order_a = min2(order_a, (v(sw_p4) - v(sw_n4)))
let order_a = min2(order_a, (v(sw_p5) - v(sw_n5)))
let order_a = min2(order_a, (v(sw_p6) - v(sw_n6)))
let order_a = min2(order_a, -(v(sw_p7) - v(sw_n7)))
let order_a = min2(order_a, -(v(sw_p8) - v(sw_n8)))
let order_a = min2(order_a, -(v(sw_p9) - v(sw_n9)))
let order_b = v(swe_p) - v(swe_n)
let order_b = min2(order_b, -(v(sw_p0) - v(sw_n0)))
let order_b = min2(order_b, -(v(sw_p1) - v(sw_n1)))
let order_b = min2(order_b, -(v(sw_p2) - v(sw_n2)))
let order_b = min2(order_b, -(v(sw_p3) - v(sw_n3)))
let order_b = min2(order_b, -(v(sw_p4) - v(sw_n4)))
let order_b = min2(order_b, -(v(sw_p5) - v(sw_n5)))
let order_b = min2(order_b, -(v(sw_p6) - v(sw_n6)))
let order_b = min2(order_b, (v(sw_p7) - v(sw_n7)))
let order_b = min2(order_b, (v(sw_p8) - v(sw_n8)))
let order_b = min2(order_b, (v(sw_p9) - v(sw_n9)))
meas tran hold_a min order_a from=31n to=43n
meas tran hold_b min order_b from=45n to=57n
let forced_min_v = min2(hold_a, hold_b)
echo "code_errors = $&code_errors"
echo "forced_min_v = $&forced_min_v"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
