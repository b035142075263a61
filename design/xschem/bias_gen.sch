v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=vbn_cs}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=vbn_trim}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=vbn_cml}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=vbn_cmp}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
T {wide-swing input: 3.55 kohm sets the cascode gate 0.355 V
above the mirror gate, so iref alone forces every branch} -40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=RN L=2.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 0 330 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNINC W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 500 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 530 0 1 {name=l6 sig_type=std_logic lab=nin}
C {devices/lab_pin.sym} 20 500 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MNIN W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l8 sig_type=std_logic lab=nin}
C {devices/lab_pin.sym} -20 650 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 680 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l11 sig_type=std_logic lab=vss}
T {8/2 mirror fingers at 25 uA, 8/0.5 cascodes,
sink copied from the input} -40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNOC W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l12 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 280 500 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 320 530 0 1 {name=l14 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 320 500 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=MNO W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 1 {name=l16 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 280 650 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 680 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 650 0 1 {name=l19 sig_type=std_logic lab=vss}
T {lvt 16/3 fingers at 12.5 uA, 16/0.5 cascodes, because the standard
pfet needs about 1.3 V of Vsg at ss_cold and leaves no room for a cascode.
2 kohm sets the cascode 0.2 V below the mirror gate.} 240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MPR W=128 L=3 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l22 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 50 0 0 {name=MPRC W=128 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 1 {name=l24 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 280 50 0 0 {name=l25 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 320 80 0 1 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 50 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 250 0 0 {name=RP L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 220 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 280 0 1 {name=l29 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 300 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {pmos outputs: 20 fingers for the 4-unit replica, 5 for the trim replica,
4 for the 50 uA comparator reference (462 uA from vdd)} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPCS W=320 L=3 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l33 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=MPCSC W=320 L=0.5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l35 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 580 50 0 0 {name=l36 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 620 80 0 1 {name=l37 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 620 50 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MPTR W=80 L=3 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l41 sig_type=std_logic lab=ptr}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 50 0 0 {name=MPTRC W=80 L=0.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 1 {name=l43 sig_type=std_logic lab=ptr}
C {devices/lab_pin.sym} 880 50 0 0 {name=l44 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 920 80 0 1 {name=l45 sig_type=std_logic lab=vbn_trim}
C {devices/lab_pin.sym} 920 50 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MPCMP W=64 L=3 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l56 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l57 sig_type=std_logic lab=pcmp}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 50 0 0 {name=MPCMPC W=64 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l59 sig_type=std_logic lab=pcmp}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l60 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l61 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {vbn_cs replica: 4 units under a 4 LSB lvt switch gated at vdd,
so the drain sits at the array's source node (0.11 V low at ff_hot,
where the switch enters triode)} 560 200 0 0 0.2 0.2 {}
T {vbn_trim replica: 8 trim units
at 62.5 uA under a 1 LSB switch} 860 560 0 0 0.2 0.2 {}
T {unit tail references, 2/0.5 at 50 uA.
vbn_cml is fed by cml_bias, whose current
follows the CML load resistor} 1160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MRSW W=6 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l63 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 580 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 330 0 1 {name=l65 sig_type=std_logic lab=rcs}
C {devices/lab_pin.sym} 620 300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MRU0,MRU1,MRU2,MRU3 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l67 sig_type=std_logic lab=rcs}
C {devices/lab_pin.sym} 580 450 0 0 {name=l68 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 620 480 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MRTSW W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l71 sig_type=std_logic lab=vbn_trim}
C {devices/lab_pin.sym} 880 300 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 330 0 1 {name=l73 sig_type=std_logic lab=rts}
C {devices/lab_pin.sym} 920 300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MRT0,MRT1,MRT2,MRT3,MRT4,MRT5,MRT6,MRT7 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l75 sig_type=std_logic lab=rts}
C {devices/lab_pin.sym} 880 450 0 0 {name=l76 sig_type=std_logic lab=vbn_trim}
C {devices/lab_pin.sym} 920 480 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 450 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MCML W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l79 sig_type=std_logic lab=vbn_cml}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l80 sig_type=std_logic lab=vbn_cml}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MCMP W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l83 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l84 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l86 sig_type=std_logic lab=vss}
T {0.83 pF nmos capacitors: 1.7 pF on vbn_cs against source-node glitches,
2.5 pF on vbn_cml against the kick of 96 CML tails, 0.83 pF on vbn_cmp
against latch kickback. None on vbn_trim, so that it recovers within a
trial after trim gates switch on.} 560 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MCCS W=20 L=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 650 0 0 {name=l88 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 620 680 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 650 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 650 0 0 {name=MCCML W=30 L=10 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l92 sig_type=std_logic lab=vbn_cml}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 650 0 0 {name=MCCMP W=10 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l96 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l98 sig_type=std_logic lab=vss}
