v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -300 0 0 {name=R1
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -300 0 0 {name=R2
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -100 0 0 {name=M1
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
C {devices/lab_pin.sym} 0 -130 0 0 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -100 0 0 {name=M2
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
C {devices/lab_pin.sym} 240 -130 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MT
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
C {devices/lab_pin.sym} 120 70 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 100 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {R1, R2: res_high_po_0p35 L=1.07, 2.03 kohm, so the 0.196 mA tail gives 0.40 V
at tt, 0.42 V at ss_cold, 0.44 V at ss and 85 C and 0.365 V at ff_hot (cml.py)} 360 -350 0 0 0.3 0.3 {}
T {M1, M2: smallest lvt width that leaves under 0.2% of the tail
in the off device at 0.365 V and 85 C (cml.py)} 360 -130 0 0 0.3 0.3 {}
T {MT: four fingers of the vbn_cml unit (2/0.5) for 0.2 mA, one instance
because the tail's own mismatch moves only the swing} 100 160 0 0 0.3 0.3 {}
