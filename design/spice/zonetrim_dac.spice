* zonetrim_dac top level
* the calibration logic is the d_cosim model cal_logic, whose .model card the testbench gives
* with the path of the compiled cal_cosim

.subckt zonetrim_dac vdd vss d0 d1 d2 d3 d4 d5 clk_p clk_n clk_cal rst_n iref outp outn done cal_ok

* bias generator
xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vdd vss bias_gen
xcmlbias vbn_cmp cml_rep cml_rep vbn_cml vdd vss cml_bias
* bias wires except vbn_cs
xw_vbn_trim vbn_trim vss wire_met3 length=400
xw_vbn_cml vbn_cml vss wire_met2 length=800
xw_vbn_cmp vbn_cmp vss wire_met3 length=200

* data path
xdata d0 d1 d2 d3 d4 d5 clk_p clk_n cal_busy swap
+ sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4
+ sw_p5 sw_n5 sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9
+ swe_p swe_n vbn_cml vdd vss cml_datapath

* switch-gate lines are only about 30 um, because the switch pairs sit in one row beside the
* drivers and the long runs are the source nodes inside the array
xw_sw_p0 sw_p0 vss wire_met2 length=30
xw_sw_n0 sw_n0 vss wire_met2 length=30
xw_sw_p1 sw_p1 vss wire_met2 length=30
xw_sw_n1 sw_n1 vss wire_met2 length=30
xw_sw_p2 sw_p2 vss wire_met2 length=30
xw_sw_n2 sw_n2 vss wire_met2 length=30
xw_sw_p3 sw_p3 vss wire_met2 length=30
xw_sw_n3 sw_n3 vss wire_met2 length=30
xw_sw_p4 sw_p4 vss wire_met2 length=30
xw_sw_n4 sw_n4 vss wire_met2 length=30
xw_sw_p5 sw_p5 vss wire_met2 length=30
xw_sw_n5 sw_n5 vss wire_met2 length=30
xw_sw_p6 sw_p6 vss wire_met2 length=30
xw_sw_n6 sw_n6 vss wire_met2 length=30
xw_sw_p7 sw_p7 vss wire_met2 length=30
xw_sw_n7 sw_n7 vss wire_met2 length=30
xw_sw_p8 sw_p8 vss wire_met2 length=30
xw_sw_n8 sw_n8 vss wire_met2 length=30
xw_sw_p9 sw_p9 vss wire_met2 length=30
xw_sw_n9 sw_n9 vss wire_met2 length=30
xw_swe_p swe_p vss wire_met2 length=30
xw_swe_n swe_n vss wire_met2 length=30

* enable and trim gate switches
xgates en_u0 en_u1 en_u2 en_u3 en_u4 en_u5 en_u6 en_x
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13
+ trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ vbn_cs vbn_trim gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13
+ gt14 gt15 gt16 gt17 gt18 gt19 gt20 gt21 gt22 gt23 gt24 gt25 gt26 gt27 ge geh vdd vss gate_switch
* gate lines to array edge
xw_gu0 gu0 vss wire_met1 length=20
xw_gu1 gu1 vss wire_met1 length=20
xw_gu2 gu2 vss wire_met1 length=20
xw_gu3 gu3 vss wire_met1 length=20
xw_gu4 gu4 vss wire_met1 length=20
xw_gu5 gu5 vss wire_met1 length=20
xw_gu6 gu6 vss wire_met1 length=20
xw_gt0 gt0 vss wire_met1 length=20
xw_gt1 gt1 vss wire_met1 length=20
xw_gt2 gt2 vss wire_met1 length=20
xw_gt3 gt3 vss wire_met1 length=20
xw_gt4 gt4 vss wire_met1 length=20
xw_gt5 gt5 vss wire_met1 length=20
xw_gt6 gt6 vss wire_met1 length=20
xw_gt7 gt7 vss wire_met1 length=20
xw_gt8 gt8 vss wire_met1 length=20
xw_gt9 gt9 vss wire_met1 length=20
xw_gt10 gt10 vss wire_met1 length=20
xw_gt11 gt11 vss wire_met1 length=20
xw_gt12 gt12 vss wire_met1 length=20
xw_gt13 gt13 vss wire_met1 length=20
xw_gt14 gt14 vss wire_met1 length=20
xw_gt15 gt15 vss wire_met1 length=20
xw_gt16 gt16 vss wire_met1 length=20
xw_gt17 gt17 vss wire_met1 length=20
xw_gt18 gt18 vss wire_met1 length=20
xw_gt19 gt19 vss wire_met1 length=20
xw_gt20 gt20 vss wire_met1 length=20
xw_gt21 gt21 vss wire_met1 length=20
xw_gt22 gt22 vss wire_met1 length=20
xw_gt23 gt23 vss wire_met1 length=20
xw_gt24 gt24 vss wire_met1 length=20
xw_gt25 gt25 vss wire_met1 length=20
xw_gt26 gt26 vss wire_met1 length=20
xw_gt27 gt27 vss wire_met1 length=20
xw_ge ge vss wire_met1 length=20
xw_geh geh vss wire_met1 length=20

* current cells
xarray outp outn
+ sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4
+ sw_p5 sw_n5 sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9 swe_p swe_n
+ gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13
+ gt14 gt15 gt16 gt17 gt18 gt19 gt20 gt21 gt22 gt23 gt24 gt25 gt26 gt27 ge geh vbn_cs vss dac_array

* calibration comparator
xcmp outp outn clk_cal_in cal_busy cmp vbn_cmp vdd vss cal_cmp
* output wires to comparator
xw_outp outp vss wire_met2 length=200
xw_outn outn vss wire_met2 length=200

* logic inputs through kit buffers
xbuf_clk clk_cal vss vss vdd vdd clk_cal_in sky130_fd_sc_hd__buf_1
xbuf_rst rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_1
xbuf_cmp cmp vss vss vdd vdd cmp_in sky130_fd_sc_hd__buf_1
xw_clk_cal_in clk_cal_in vss wire_met2 length=100
xw_cmp cmp vss wire_met3 length=50

aread [cmp_in rst_n_in clk_cal_in] [dcmp drst_n dclk_cal] read_bridge
.model read_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

acal [dcmp drst_n dclk_cal]
+ [dcal_ok ddone
+ dtrim27 dtrim26 dtrim25 dtrim24 dtrim23 dtrim22 dtrim21 dtrim20 dtrim19 dtrim18 dtrim17 dtrim16 dtrim15 dtrim14
+ dtrim13 dtrim12 dtrim11 dtrim10 dtrim9 dtrim8 dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ den_x den_u6 den_u5 den_u4 den_u3 den_u2 den_u1 den_u0 dswap dcal_busy] null cal_logic

* logic outputs through kit buffers, so the edges and the drive that reach the blocks are real
adrive [dcal_ok ddone dcal_busy dswap den_x den_u0 den_u1 den_u2 den_u3 den_u4 den_u5 den_u6
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dtrim7 dtrim8 dtrim9 dtrim10 dtrim11 dtrim12 dtrim13
+ dtrim14 dtrim15 dtrim16 dtrim17 dtrim18 dtrim19 dtrim20 dtrim21 dtrim22 dtrim23 dtrim24 dtrim25 dtrim26 dtrim27]
+ [lcal_ok ldone lcal_busy lswap len_x len_u0 len_u1 len_u2 len_u3 len_u4 len_u5 len_u6
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 ltrim7 ltrim8 ltrim9 ltrim10 ltrim11 ltrim12 ltrim13
+ ltrim14 ltrim15 ltrim16 ltrim17 ltrim18 ltrim19 ltrim20 ltrim21 ltrim22 ltrim23 ltrim24 ltrim25 ltrim26 ltrim27] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

xbuf_cal_ok lcal_ok vss vss vdd vdd cal_ok sky130_fd_sc_hd__buf_1
xbuf_done ldone vss vss vdd vdd done sky130_fd_sc_hd__buf_1
xbuf_busy lcal_busy vss vss vdd vdd cal_busy sky130_fd_sc_hd__buf_1
xbuf_swap lswap vss vss vdd vdd swap sky130_fd_sc_hd__buf_1
xbuf_en_x len_x vss vss vdd vdd en_x sky130_fd_sc_hd__buf_1
xbuf_en_u0 len_u0 vss vss vdd vdd en_u0 sky130_fd_sc_hd__buf_1
xbuf_en_u1 len_u1 vss vss vdd vdd en_u1 sky130_fd_sc_hd__buf_1
xbuf_en_u2 len_u2 vss vss vdd vdd en_u2 sky130_fd_sc_hd__buf_1
xbuf_en_u3 len_u3 vss vss vdd vdd en_u3 sky130_fd_sc_hd__buf_1
xbuf_en_u4 len_u4 vss vss vdd vdd en_u4 sky130_fd_sc_hd__buf_1
xbuf_en_u5 len_u5 vss vss vdd vdd en_u5 sky130_fd_sc_hd__buf_1
xbuf_en_u6 len_u6 vss vss vdd vdd en_u6 sky130_fd_sc_hd__buf_1
xbuf_trim0 ltrim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuf_trim1 ltrim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuf_trim2 ltrim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuf_trim3 ltrim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuf_trim4 ltrim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuf_trim5 ltrim5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
xbuf_trim6 ltrim6 vss vss vdd vdd trim6 sky130_fd_sc_hd__buf_1
xbuf_trim7 ltrim7 vss vss vdd vdd trim7 sky130_fd_sc_hd__buf_1
xbuf_trim8 ltrim8 vss vss vdd vdd trim8 sky130_fd_sc_hd__buf_1
xbuf_trim9 ltrim9 vss vss vdd vdd trim9 sky130_fd_sc_hd__buf_1
xbuf_trim10 ltrim10 vss vss vdd vdd trim10 sky130_fd_sc_hd__buf_1
xbuf_trim11 ltrim11 vss vss vdd vdd trim11 sky130_fd_sc_hd__buf_1
xbuf_trim12 ltrim12 vss vss vdd vdd trim12 sky130_fd_sc_hd__buf_1
xbuf_trim13 ltrim13 vss vss vdd vdd trim13 sky130_fd_sc_hd__buf_1
xbuf_trim14 ltrim14 vss vss vdd vdd trim14 sky130_fd_sc_hd__buf_1
xbuf_trim15 ltrim15 vss vss vdd vdd trim15 sky130_fd_sc_hd__buf_1
xbuf_trim16 ltrim16 vss vss vdd vdd trim16 sky130_fd_sc_hd__buf_1
xbuf_trim17 ltrim17 vss vss vdd vdd trim17 sky130_fd_sc_hd__buf_1
xbuf_trim18 ltrim18 vss vss vdd vdd trim18 sky130_fd_sc_hd__buf_1
xbuf_trim19 ltrim19 vss vss vdd vdd trim19 sky130_fd_sc_hd__buf_1
xbuf_trim20 ltrim20 vss vss vdd vdd trim20 sky130_fd_sc_hd__buf_1
xbuf_trim21 ltrim21 vss vss vdd vdd trim21 sky130_fd_sc_hd__buf_1
xbuf_trim22 ltrim22 vss vss vdd vdd trim22 sky130_fd_sc_hd__buf_1
xbuf_trim23 ltrim23 vss vss vdd vdd trim23 sky130_fd_sc_hd__buf_1
xbuf_trim24 ltrim24 vss vss vdd vdd trim24 sky130_fd_sc_hd__buf_1
xbuf_trim25 ltrim25 vss vss vdd vdd trim25 sky130_fd_sc_hd__buf_1
xbuf_trim26 ltrim26 vss vss vdd vdd trim26 sky130_fd_sc_hd__buf_1
xbuf_trim27 ltrim27 vss vss vdd vdd trim27 sky130_fd_sc_hd__buf_1

* logic control wires
xw_cal_busy cal_busy vss wire_met3 length=250
xw_swap swap vss wire_met3 length=150
xw_en_x en_x vss wire_met3 length=100
xw_en_u0 en_u0 vss wire_met3 length=100
xw_en_u1 en_u1 vss wire_met3 length=100
xw_en_u2 en_u2 vss wire_met3 length=100
xw_en_u3 en_u3 vss wire_met3 length=100
xw_en_u4 en_u4 vss wire_met3 length=100
xw_en_u5 en_u5 vss wire_met3 length=100
xw_en_u6 en_u6 vss wire_met3 length=100
xw_trim0 trim0 vss wire_met3 length=100
xw_trim1 trim1 vss wire_met3 length=100
xw_trim2 trim2 vss wire_met3 length=100
xw_trim3 trim3 vss wire_met3 length=100
xw_trim4 trim4 vss wire_met3 length=100
xw_trim5 trim5 vss wire_met3 length=100
xw_trim6 trim6 vss wire_met3 length=100
xw_trim7 trim7 vss wire_met3 length=100
xw_trim8 trim8 vss wire_met3 length=100
xw_trim9 trim9 vss wire_met3 length=100
xw_trim10 trim10 vss wire_met3 length=100
xw_trim11 trim11 vss wire_met3 length=100
xw_trim12 trim12 vss wire_met3 length=100
xw_trim13 trim13 vss wire_met3 length=100
xw_trim14 trim14 vss wire_met3 length=100
xw_trim15 trim15 vss wire_met3 length=100
xw_trim16 trim16 vss wire_met3 length=100
xw_trim17 trim17 vss wire_met3 length=100
xw_trim18 trim18 vss wire_met3 length=100
xw_trim19 trim19 vss wire_met3 length=100
xw_trim20 trim20 vss wire_met3 length=100
xw_trim21 trim21 vss wire_met3 length=100
xw_trim22 trim22 vss wire_met3 length=100
xw_trim23 trim23 vss wire_met3 length=100
xw_trim24 trim24 vss wire_met3 length=100
xw_trim25 trim25 vss wire_met3 length=100
xw_trim26 trim26 vss wire_met3 length=100
xw_trim27 trim27 vss wire_met3 length=100

.ends zonetrim_dac
