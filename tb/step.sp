zonetrim_dac full-scale steps 0 to 63 and 63 to 0
* hold_codes holds the logic's state after done (unary cells on at c = 0, E off, cal_busy low),
* so cal_cmp sits isolated as in normal operation

.include design/spice/wire_loads.spice
.include design/spice/cml_latch.spice
.include design/spice/cml_dff.spice
.include design/spice/cml_datapath.spice
.include design/spice/zonetrim_dac.spice
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/hold_codes.vvp"]
.options klu

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

xdut vdd 0 d0 d1 d2 d3 d4 d5 clk_p clk_n clk_cal rst_n iref outp outn done cal_ok zonetrim_dac
* bias start for ss_cold
.nodeset v(xdut.vbn_cs)=1.1 v(xdut.vbn_trim)=1.1 v(xdut.vbn_cml)=0.9 v(xdut.vbn_cmp)=0.9
+ v(iref)=1.15 v(xdut.xbias.nbias)=0.85 v(xdut.xbias.pbias)=0.85 v(xdut.xbias.pcas)=0.65
+ v(xdut.cml_rep)=0.8 v(xdut.xcmlbias.gate)=0.75 v(xdut.xcmlbias.load)=0.95 v(xdut.xcmlbias.tail)=0.15

* 100 ohm, 1 pF loads
vammp vdd loadp 0
vammn vdd loadn 0
xrloadp loadp outp sky130_fd_pr__res_generic_po w=20 l=41.5
xrloadn loadn outn sky130_fd_pr__res_generic_po w=20 l=41.5
xcfiltp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfiltn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* reference current
iiref vdd iref 100u
riref vdd iref 1meg
ciref vdd iref 0.2p

* the sample clock is parked until 79 ns while the cells and their bias settle after enable
vclk_p clk_p_src 0 pulse({vdd-0.4} {vdd} 79n 60p 60p 0.94n 2n)
vclk_n clk_n_src 0 pulse({vdd} {vdd-0.4} 79n 60p 60p 0.94n 2n)
rclk_p clk_p_src clk_p 100
rclk_n clk_n_src clk_n 100

* reset released, clk_cal stopped
vrst_n rst_n_src 0 {vdd}
xbuf_rst rst_n_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
vclk_cal clk_cal_src 0 0
xbuf_clk clk_cal_src 0 0 vbench vbench clk_cal sky130_fd_sc_hd__buf_1

* 63 taken at 87 ns, 0 at 93 ns
vdata data_src 0 pwl(0 0 86n 0 86.06n {vdd} 92n {vdd} 92.06n 0)
xbuf_d0 data_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_1
xbuf_d1 data_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_1
xbuf_d2 data_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_1
xbuf_d3 data_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_1
xbuf_d4 data_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_1
xbuf_d5 data_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_1

.save i(vammp) i(vammn) v(clk_p) v(clk_n) v(xdut.sw_p0) v(xdut.sw_n0) v(xdut.sw_p9) v(xdut.sw_n9) v(xdut.xarray.cs0)
.tran 10p 99.3n 0 50p

.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
run
wrdata step_waves.txt i(vammp) i(vammn) v(clk_p) v(clk_n) v(xdut.sw_p0) v(xdut.sw_n0) v(xdut.sw_p9) v(xdut.sw_n9) v(xdut.xarray.cs0)
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
