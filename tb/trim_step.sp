trim_step: trim steps of U7 as a search makes them, bias generator, gate switches and array

.include design/spice/wire_loads.spice
* each trial holds for two clk_cal cycles, so that its level at the strobe, 6 ns after the trim
* edge, can be compared with its settled level

vdd vdd 0 {vdd}

* reference current
iref vdd iref 100u
rref vdd iref 1meg
cref vdd iref 0.2p
xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vdd 0 bias_gen
.nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn_cml)=0.9 v(vbn_cmp)=0.9
+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65
* wire as in zonetrim_dac
xw_vbn_trim vbn_trim 0 wire_met3 length=400

* U7 order A, E on
xgates 0 0 0 0 0 0 vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trim24 trim25 trim26 trim27
+ vbn_cs vbn_trim gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13
+ gt14 gt15 gt16 gt17 gt18 gt19 gt20 gt21 gt22 gt23 gt24 gt25 gt26 gt27 ge geh vdd 0 gate_switch
xw_gu0 gu0 0 wire_met1 length=20
xw_gu1 gu1 0 wire_met1 length=20
xw_gu2 gu2 0 wire_met1 length=20
xw_gu3 gu3 0 wire_met1 length=20
xw_gu4 gu4 0 wire_met1 length=20
xw_gu5 gu5 0 wire_met1 length=20
xw_gu6 gu6 0 wire_met1 length=20
xw_gt0 gt0 0 wire_met1 length=20
xw_gt1 gt1 0 wire_met1 length=20
xw_gt2 gt2 0 wire_met1 length=20
xw_gt3 gt3 0 wire_met1 length=20
xw_gt4 gt4 0 wire_met1 length=20
xw_gt5 gt5 0 wire_met1 length=20
xw_gt6 gt6 0 wire_met1 length=20
xw_gt7 gt7 0 wire_met1 length=20
xw_gt8 gt8 0 wire_met1 length=20
xw_gt9 gt9 0 wire_met1 length=20
xw_gt10 gt10 0 wire_met1 length=20
xw_gt11 gt11 0 wire_met1 length=20
xw_gt12 gt12 0 wire_met1 length=20
xw_gt13 gt13 0 wire_met1 length=20
xw_gt14 gt14 0 wire_met1 length=20
xw_gt15 gt15 0 wire_met1 length=20
xw_gt16 gt16 0 wire_met1 length=20
xw_gt17 gt17 0 wire_met1 length=20
xw_gt18 gt18 0 wire_met1 length=20
xw_gt19 gt19 0 wire_met1 length=20
xw_gt20 gt20 0 wire_met1 length=20
xw_gt21 gt21 0 wire_met1 length=20
xw_gt22 gt22 0 wire_met1 length=20
xw_gt23 gt23 0 wire_met1 length=20
xw_gt24 gt24 0 wire_met1 length=20
xw_gt25 gt25 0 wire_met1 length=20
xw_gt26 gt26 0 wire_met1 length=20
xw_gt27 gt27 0 wire_met1 length=20
xw_ge ge 0 wire_met1 length=20
xw_geh geh 0 wire_met1 length=20
xdut outp outn sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4 sw_p5 sw_n5 sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9 swe_p swe_n
+ gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13
+ gt14 gt15 gt16 gt17 gt18 gt19 gt20 gt21 gt22 gt23 gt24 gt25 gt26 gt27 ge geh vbn_cs 0 dac_array

* held gates, U7 to outp
vsw_p0 sw_p0 0 {vdd - 0.4}
vsw_n0 sw_n0 0 {vdd}
vsw_p1 sw_p1 0 {vdd - 0.4}
vsw_n1 sw_n1 0 {vdd}
vsw_p2 sw_p2 0 {vdd - 0.4}
vsw_n2 sw_n2 0 {vdd}
vsw_p3 sw_p3 0 {vdd - 0.4}
vsw_n3 sw_n3 0 {vdd}
vsw_p4 sw_p4 0 {vdd - 0.4}
vsw_n4 sw_n4 0 {vdd}
vsw_p5 sw_p5 0 {vdd - 0.4}
vsw_n5 sw_n5 0 {vdd}
vsw_p6 sw_p6 0 {vdd}
vsw_n6 sw_n6 0 {vdd - 0.4}
vsw_p7 sw_p7 0 {vdd - 0.4}
vsw_n7 sw_n7 0 {vdd}
vsw_p8 sw_p8 0 {vdd - 0.4}
vsw_n8 sw_n8 0 {vdd}
vsw_p9 sw_p9 0 {vdd - 0.4}
vsw_n9 sw_n9 0 {vdd}
vswe_p swe_p 0 {vdd - 0.4}
vswe_n swe_n 0 {vdd}

* trials 0 15 8 4 6 7 8 12 10 9 every 40 ns from 20 ns
vtrim24 trim24_src 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 220n 0 220.1n {vdd} 260n {vdd} 260.1n 0 380n 0 380.1n {vdd})
xbuf_trim24 trim24_src 0 0 vdd vdd trim24 sky130_fd_sc_hd__buf_1
vtrim25 trim25_src 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 180n 0 180.1n {vdd} 260n {vdd} 260.1n 0 340n 0 340.1n {vdd} 380n {vdd} 380.1n 0)
xbuf_trim25 trim25_src 0 0 vdd vdd trim25 sky130_fd_sc_hd__buf_1
vtrim26 trim26_src 0 pwl(0 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0 140n 0 140.1n {vdd} 260n {vdd} 260.1n 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0)
xbuf_trim26 trim26_src 0 0 vdd vdd trim26 sky130_fd_sc_hd__buf_1
vtrim27 trim27_src 0 pwl(0 0 60n 0 60.1n {vdd} 140n {vdd} 140.1n 0 260n 0 260.1n {vdd})
xbuf_trim27 trim27_src 0 0 vdd vdd trim27 sky130_fd_sc_hd__buf_1

* 100 ohm, 1 pF loads
vammp vdd loadp 0
vammn vdd loadn 0
xrloadp loadp outp sky130_fd_pr__res_generic_po w=20 l=41.5
xrloadn loadn outn sky130_fd_pr__res_generic_po w=20 l=41.5
xcfiltp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfiltn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.save i(vammp) i(vammn) v(vbn_trim)
.tran 20p 420n 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata trim_step_waves.txt i(vammp) i(vammn) v(vbn_trim)
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
