array_step: extracted dac_array alone, full-scale steps 0 to 63 and 63 to 0 from CML gate drive

vdd vdd 0 {vdd}

* one diode unit fed one LSB biases vbn_cs, every gu and the 1 LSB trim units, so that every
* unary cell is at c = 0
ibias vdd vbias 62.5u
xmbias vbias vbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut outp outn sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4 sw_p5 sw_n5
+ sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9 swe_p swe_n
+ vbias vbias vbias vbias vbias vbias vbias
+ 0 0 0 vbias 0 0 0 vbias 0 0 0 vbias 0 0 0 vbias
+ 0 0 0 vbias 0 0 0 vbias 0 0 0 vbias
+ 0 0 vbias 0 dac_array

* 100 ohm, 1 pF loads
vammp vdd loadp 0
vammn vdd loadn 0
xrloadp loadp outp sky130_fd_pr__res_generic_po w=20 l=41.5
xrloadn loadn outn sky130_fd_pr__res_generic_po w=20 l=41.5
xcfiltp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfiltn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* the second edge waits out the 6 ns hold of the first, because the switches' gate-drain
* capacitance moves the load current as soon as the drive does
vdrivep drivep 0 pwl(0 {vdd-0.4} 1n {vdd-0.4} 1.06n {vdd} 7.05n {vdd} 7.11n {vdd-0.4})
vdriven driven 0 pwl(0 {vdd} 1n {vdd} 1.06n {vdd-0.4} 7.05n {vdd-0.4} 7.11n {vdd})

* 2.03 kohm unit buffers, four on a unary line, two on B4, one on B2, B1 and E
rgp0 drivep sw_p0 507.5
rgn0 driven sw_n0 507.5
rgp1 drivep sw_p1 507.5
rgn1 driven sw_n1 507.5
rgp2 drivep sw_p2 507.5
rgn2 driven sw_n2 507.5
rgp3 drivep sw_p3 507.5
rgn3 driven sw_n3 507.5
rgp4 drivep sw_p4 507.5
rgn4 driven sw_n4 507.5
rgp5 drivep sw_p5 507.5
rgn5 driven sw_n5 507.5
rgp6 drivep sw_p6 507.5
rgn6 driven sw_n6 507.5
rgp7 drivep sw_p7 1015
rgn7 driven sw_n7 1015
rgp8 drivep sw_p8 2030
rgn8 driven sw_n8 2030
rgp9 drivep sw_p9 2030
rgn9 driven sw_n9 2030

* E off, parked on outn
vehigh ehigh 0 {vdd}
velow elow 0 {vdd-0.4}
rgpe elow swe_p 2030
rgne ehigh swe_n 2030

.save i(vammp) i(vammn) v(drivep) v(driven)
.tran 5p 13.3n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata array_step_waves.txt i(vammp) i(vammn) v(drivep) v(driven)
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
