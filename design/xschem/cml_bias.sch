v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=vbn_cmp}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=rep}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=sense}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=vbn_cml}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
T {amplifier: lvt pair 4/0.5 at about 10 uA a side,
its tail a half copy of the 50 uA comparator reference.
sense is tied to rep at the level above, so that
the loop can be opened in its bench} -40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MT
W=1
L=0.5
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MI1
W=4
L=0.5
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=MI2
W=4
L=0.5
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l10 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=ML1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l14 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l15 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=ML2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l18 sig_type=std_logic lab=load}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {replica and output: 16/2 lvt pmos at 50 uA.
rep holds va over eight loads in series, so vbn_cml and
the four-unit CML tails mirrored from it follow the load resistor} 560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP1
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MP2
W=16
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l27 sig_type=std_logic lab=vbn_cml}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -200 0 0 {name=RR0
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l29 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l30 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -200 0 0 {name=RR1
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l32 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l33 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -200 0 0 {name=RR2
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -230 0 1 {name=l35 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 860 -170 0 1 {name=l36 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 -200 0 0 {name=RR3
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l38 sig_type=std_logic lab=rep3}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l39 sig_type=std_logic lab=rep4}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -50 0 0 {name=RR4
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l41 sig_type=std_logic lab=rep4}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l42 sig_type=std_logic lab=rep5}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -50 0 0 {name=RR5
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 740 -80 0 1 {name=l44 sig_type=std_logic lab=rep5}
C {devices/lab_pin.sym} 740 -20 0 1 {name=l45 sig_type=std_logic lab=rep6}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 860 -50 0 0 {name=RR6
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l47 sig_type=std_logic lab=rep6}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l48 sig_type=std_logic lab=rep7}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 -50 0 0 {name=RR7
L=1.07
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l50 sig_type=std_logic lab=rep7}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 -50 0 0 {name=l52 sig_type=std_logic lab=vss}
T {compensation: 2 x 60/10 pmos, about 10 pF from the
amplifier's output to vdd, so the loop crosses unity
at 10 to 30 MHz, well below the pole at rep} 1160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MC1
W=60
L=10
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l54 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MC2
W=60
L=10
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l58 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {va = 5/11 of vdd from eleven equal 10 um units,
so the CML swing is 0.22 vdd at every corner} 1160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -50 0 0 {name=RD0
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -20 0 1 {name=l62 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -50 0 0 {name=RD1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l64 sig_type=std_logic lab=div1}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l65 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -50 0 0 {name=RD2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=l67 sig_type=std_logic lab=div2}
C {devices/lab_pin.sym} 1440 -20 0 1 {name=l68 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -50 0 0 {name=RD3
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -80 0 1 {name=l70 sig_type=std_logic lab=div3}
C {devices/lab_pin.sym} 1560 -20 0 1 {name=l71 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1540 -50 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 -50 0 0 {name=RD4
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l73 sig_type=std_logic lab=div4}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l74 sig_type=std_logic lab=div5}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -50 0 0 {name=RD5
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -80 0 1 {name=l76 sig_type=std_logic lab=div5}
C {devices/lab_pin.sym} 1800 -20 0 1 {name=l77 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 100 0 0 {name=RD6
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l79 sig_type=std_logic lab=va}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l80 sig_type=std_logic lab=div6}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 100 0 0 {name=RD7
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l82 sig_type=std_logic lab=div6}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l83 sig_type=std_logic lab=div7}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 100 0 0 {name=RD8
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 70 0 1 {name=l85 sig_type=std_logic lab=div7}
C {devices/lab_pin.sym} 1440 130 0 1 {name=l86 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 100 0 0 {name=RD9
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 70 0 1 {name=l88 sig_type=std_logic lab=div8}
C {devices/lab_pin.sym} 1560 130 0 1 {name=l89 sig_type=std_logic lab=div9}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 100 0 0 {name=RD10
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 70 0 1 {name=l91 sig_type=std_logic lab=div9}
C {devices/lab_pin.sym} 1680 130 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l93 sig_type=std_logic lab=vss}
