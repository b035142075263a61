mux_toggle: extracted unit MUX whose select is toggled at 500 MHz by a unit buffer, inputs held apart, four unit gate inputs and 30 um of met2 on each output

.include design/spice/wire_loads.spice

vsup vdd 0 {vdd}

* vbn_cml as cml_bias makes it, a current of 5/11 vdd over eight loads in series mirrored into
* the tail reference diode, so that it follows the load resistor
evrep rep 0 vdd 0 {5/11}
vmrep rep rep0 0
xrrep0 rep0 rep1 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep1 rep1 rep2 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep2 rep2 rep3 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep3 rep3 rep4 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep4 rep4 rep5 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep5 rep5 rep6 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep6 rep6 rep7 0 sky130_fd_pr__res_high_po_0p35 l=1.07
xrrep7 rep7 0 0 sky130_fd_pr__res_high_po_0p35 l=1.07
fcml vdd vbn_cml vmrep 1
xmcml vbn_cml vbn_cml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 500 MHz CML select source
vsrcp srcp 0 pulse({vdd-0.4} {vdd} 0.5n 60p 60p 940p 2n)
vsrcn srcn 0 pulse({vdd} {vdd-0.4} 0.5n 60p 60p 940p 2n)
rsrcp srcp src_p 100
rsrcn srcn src_n 100

* unit buffer select drive
xdrive src_p src_n in_p in_n vbn_cml vdd 0 cml_buf
xwin_p in_p 0 wire_met2 length=30
xwin_n in_n 0 wire_met2 length=30

* a high, b low
vhigh high 0 {vdd}
vlow low 0 {vdd-0.4}
xdata_a high low a_p a_n vbn_cml vdd 0 cml_buf
xdata_b low high b_p b_n vbn_cml vdd 0 cml_buf
xwa_p a_p 0 wire_met2 length=30
xwa_n a_n 0 wire_met2 length=30
xwb_p b_p 0 wire_met2 length=30
xwb_n b_n 0 wire_met2 length=30

xdut a_p a_n b_p b_n in_p in_n outp outn vbn_cml vdd 0 cml_mux

* four loaded unit inputs
xwout_p outp 0 wire_met2 length=30
xwout_n outn 0 wire_met2 length=30
xload1 outp outn load1_p load1_n vbn_cml vdd 0 cml_buf
xload2 outp outn load2_p load2_n vbn_cml vdd 0 cml_buf
xload3 outp outn load3_p load3_n vbn_cml vdd 0 cml_buf
xload4 outp outn load4_p load4_n vbn_cml vdd 0 cml_buf
xwload1_p load1_p 0 wire_met2 length=30
xwload1_n load1_n 0 wire_met2 length=30
xwload2_p load2_p 0 wire_met2 length=30
xwload2_n load2_n 0 wire_met2 length=30
xwload3_p load3_p 0 wire_met2 length=30
xwload3_n load3_n 0 wire_met2 length=30
xwload4_p load4_p 0 wire_met2 length=30
xwload4_n load4_n 0 wire_met2 length=30

.save v(src_p) v(src_n) v(outp) v(outn)
.tran 2p 15n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let source = v(src_p) - v(src_n)
let swing = v(outp) - v(outn)
wrdata toggle_waves.txt source swing
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
