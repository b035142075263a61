v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=a_n}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=b_p}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=b_n}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=s_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=s_n}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -20 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -300 0 0 {name=R1
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=R2
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l16 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -100 0 0 {name=MA1
W=7
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l19 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l20 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -100 0 0 {name=MA2
W=7
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l23 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l24 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -100 0 0 {name=MB1
W=7
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l27 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l28 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MB2
W=7
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l31 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l32 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 40 60 0 0 {name=MS1
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 30 0 0 {name=l34 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 20 60 0 0 {name=l35 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 60 90 0 0 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 60 60 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 60 0 0 {name=MS2
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 30 0 0 {name=l38 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 300 60 0 0 {name=l39 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 340 90 0 0 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 60 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 220 0 0 {name=MT
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 190 0 0 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 160 220 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 200 250 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 220 0 0 {name=l45 sig_type=std_logic lab=vss}
T {R1, R2: as in cml_buf, 2.03 kohm for 0.40 V at tt (cml.py)} 560 -350 0 0 0.3 0.3 {}
T {MA1 to MB2: lvt W=7, the data pair of cml_buf (cml.py)} 560 -130 0 0 0.3 0.3 {}
T {MS1, MS2: standard-threshold pair about 0.19 V above the lvt data pairs at the
same source voltage, so it steers under them at full CML levels with no level shift.
W=12 keeps the off share under 0.2% near triode at about 0.1 V (cml.py)} 560 30 0 0 0.3 0.3 {}
T {MT: four fingers of the vbn_cml unit (2/0.5) for 0.2 mA, one instance
because the tail's own mismatch moves only the swing} 180 280 0 0 0.3 0.3 {}
