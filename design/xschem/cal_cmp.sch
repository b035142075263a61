v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -760 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=clk_cal}
C {devices/ipin.sym} -600 -680 0 0 {name=p4 lab=cal_busy}
C {devices/opin.sym} -600 -640 0 0 {name=p5 lab=cmp}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=vbn_cmp}
C {devices/iopin.sym} -600 -560 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -520 0 0 {name=p8 lab=vss}
T {control logic} -420 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -500 0 0 {name=MBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l1 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l3 sig_type=std_logic lab=cal_busy}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -600 0 0 {name=MBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -570 0 1 {name=l5 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} -380 -630 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -600 0 0 {name=l7 sig_type=std_logic lab=cal_busy}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=MSN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l9 sig_type=std_logic lab=strb_nor}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l11 sig_type=std_logic lab=clk_cal}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -250 -300 0 0 {name=MSN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -330 0 1 {name=l13 sig_type=std_logic lab=strb_nor}
C {devices/lab_pin.sym} -230 -270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -270 -300 0 0 {name=l15 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} -230 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -420 0 0 {name=MSP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -390 0 1 {name=l17 sig_type=std_logic lab=strb_mid}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -420 0 0 {name=l19 sig_type=std_logic lab=clk_cal}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -250 -420 0 0 {name=MSP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -390 0 1 {name=l21 sig_type=std_logic lab=strb_nor}
C {devices/lab_pin.sym} -230 -450 0 1 {name=l22 sig_type=std_logic lab=strb_mid}
C {devices/lab_pin.sym} -270 -420 0 0 {name=l23 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} -230 -420 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -400 -180 0 0 {name=MS1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l25 sig_type=std_logic lab=strb_b}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l27 sig_type=std_logic lab=strb_nor}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=MS1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -110 0 1 {name=l29 sig_type=std_logic lab=strb_b}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -80 0 0 {name=l31 sig_type=std_logic lab=strb_nor}
C {devices/lab_pin.sym} -380 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 -180 0 0 {name=MS2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -150 0 1 {name=l33 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} -230 -210 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -270 -180 0 0 {name=l35 sig_type=std_logic lab=strb_b}
C {devices/lab_pin.sym} -230 -180 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -250 -80 0 0 {name=MS2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -110 0 1 {name=l37 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} -230 -50 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -270 -80 0 0 {name=l39 sig_type=std_logic lab=strb_b}
C {devices/lab_pin.sym} -230 -80 0 1 {name=l40 sig_type=std_logic lab=vss}
T {strobe buffer drives the latch tail and
four precharge gates, about 20 fF} -440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=MWP W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l43 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 50 -600 0 0 {name=MWN W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -570 0 1 {name=l45 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 70 -630 0 1 {name=l46 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 30 -600 0 0 {name=l47 sig_type=std_logic lab=busy_b}
C {devices/lab_pin.sym} 70 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {12/0.15 switches: about 0.2 kohm against
about 0.67 pF of pair gate, a pole near 1 GHz} -120 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -450 0 0 {name=MUP W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -420 0 1 {name=l49 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -80 -480 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l51 sig_type=std_logic lab=cal_busy}
C {devices/lab_pin.sym} -80 -450 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 50 -450 0 0 {name=MUN W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -420 0 1 {name=l53 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 70 -480 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 30 -450 0 0 {name=l55 sig_type=std_logic lab=cal_busy}
C {devices/lab_pin.sym} 70 -450 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pair gates parked at vdd while the switches are open} -120 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 250 -600 0 0 {name=RA1 L=52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -630 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -570 0 1 {name=l58 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 -600 0 0 {name=RB1 L=52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l61 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {5p73, L=52: 3.02 kohm, 0.3 V drop keeps the pair
saturated at ff_hot, 0.08 mV of offset} 230 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -450 0 0 {name=MA1 W=240 L=0.5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -480 0 1 {name=l63 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 270 -420 0 1 {name=l64 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 230 -450 0 0 {name=l65 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 270 -450 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MB1 W=240 L=0.5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l67 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l68 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l69 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l70 sig_type=std_logic lab=vss}
T {240/0.5 pair in weak inversion (IC 0.45, gm/Id 22):
0.47 mV offset sigma, stage gain 6.7} 230 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=MT1A W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l71 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 270 -220 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -250 0 0 {name=l73 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MT1B W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l75 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l77 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=MT1C W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l79 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l81 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MT1D W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l83 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l85 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l86 sig_type=std_logic lab=vss}
T {four 50 uA units mirrored from vbn_cmp} 230 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 650 -600 0 0 {name=RA2 L=34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 -630 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 650 -570 0 1 {name=l88 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 -600 0 0 {name=RB2 L=34 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l91 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {1p41, L=34: 8.1 kohm, 0.4 V drop sets the
latch input common mode near vdd - 0.4 V} 630 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -450 0 0 {name=MA2 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -480 0 1 {name=l93 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 670 -420 0 1 {name=l94 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 630 -450 0 0 {name=l95 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 670 -450 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=MB2 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l97 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l98 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l99 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l100 sig_type=std_logic lab=vss}
T {40/0.5 pair: 1.2 mV, 0.18 mV at the input,
stage gain 6.8, preamp gain 46} 630 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -250 0 0 {name=MT2A W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l101 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 670 -220 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 -250 0 0 {name=l103 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MT2B W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l105 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l107 sig_type=std_logic lab=vbn_cmp}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l108 sig_type=std_logic lab=vss}
T {two 50 uA units} 630 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -600 0 0 {name=MLPP W=12 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l109 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l111 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MLPM W=12 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l113 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l115 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -450 0 0 {name=MLNP W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -480 0 1 {name=l117 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1070 -420 0 1 {name=l118 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1030 -450 0 0 {name=l119 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1070 -450 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MLNM W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l121 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l122 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l123 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -300 0 0 {name=MLIP W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l125 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1070 -270 0 1 {name=l126 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l127 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1070 -300 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MLIM W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l129 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l130 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l131 sig_type=std_logic lab=lm}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1125 -150 0 0 {name=MLT W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1145 -180 0 1 {name=l133 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 1145 -120 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1105 -150 0 0 {name=l135 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 1145 -150 0 1 {name=l136 sig_type=std_logic lab=vss}
T {latch pairs at L=0.5: 8 mV at the latch input,
0.17 mV at the preamp input. lvt pfets hold an
unresolved latch about 0.8 V below vdd, well
above the detector trip point} 1030 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -600 0 0 {name=MLRP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -570 0 1 {name=l137 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1370 -630 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 -600 0 0 {name=l139 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 1370 -600 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MLRM W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l141 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l143 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -450 0 0 {name=MLRXP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -420 0 1 {name=l145 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1370 -480 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 -450 0 0 {name=l147 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 1370 -450 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=MLRXM W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l149 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l151 sig_type=std_logic lab=strb}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {every inner node is precharged, so no
decision carries over to the next strobe} 1330 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MDPP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l153 sig_type=std_logic lab=dpi}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l155 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=MDPN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l157 sig_type=std_logic lab=dpi}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l159 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -600 0 0 {name=MDMP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -570 0 1 {name=l161 sig_type=std_logic lab=dmi}
C {devices/lab_pin.sym} 1870 -630 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1830 -600 0 0 {name=l163 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1870 -600 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 -500 0 0 {name=MDMN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 -530 0 1 {name=l165 sig_type=std_logic lab=dmi}
C {devices/lab_pin.sym} 1870 -470 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1830 -500 0 0 {name=l167 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1870 -500 0 1 {name=l168 sig_type=std_logic lab=vss}
T {trip point 0.45 V to 0.56 V, below the 0.88 V to 1.14 V
at which an unresolved latch sits, so a tie
sets nothing and the sr latch holds} 1680 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MSBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l169 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l171 sig_type=std_logic lab=dpi}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MSBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l173 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l175 sig_type=std_logic lab=dpi}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -300 0 0 {name=MRBP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l177 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1870 -330 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1830 -300 0 0 {name=l179 sig_type=std_logic lab=dmi}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -200 0 0 {name=MRBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l181 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l183 sig_type=std_logic lab=dmi}
C {devices/lab_pin.sym} 1870 -200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -600 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -570 0 1 {name=l185 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2070 -630 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2030 -600 0 0 {name=l187 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2070 -600 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MQP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l189 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l191 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -480 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -510 0 1 {name=l193 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2070 -450 0 1 {name=l194 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2030 -480 0 0 {name=l195 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2070 -480 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -380 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -410 0 1 {name=l197 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 2070 -350 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2030 -380 0 0 {name=l199 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2070 -380 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -600 0 0 {name=MQBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -570 0 1 {name=l201 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2370 -630 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2330 -600 0 0 {name=l203 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2370 -600 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=MQBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -570 0 1 {name=l205 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l207 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -600 0 0 {name=MQBP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -570 0 1 {name=l209 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2670 -630 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2630 -600 0 0 {name=l211 sig_type=std_logic lab=cal_busy}
C {devices/lab_pin.sym} 2670 -600 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -480 0 0 {name=MQBN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -510 0 1 {name=l213 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2370 -450 0 1 {name=l214 sig_type=std_logic lab=qbn1}
C {devices/lab_pin.sym} 2330 -480 0 0 {name=l215 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2370 -480 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -380 0 0 {name=MQBN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -410 0 1 {name=l217 sig_type=std_logic lab=qbn1}
C {devices/lab_pin.sym} 2370 -350 0 1 {name=l218 sig_type=std_logic lab=qbn2}
C {devices/lab_pin.sym} 2330 -380 0 0 {name=l219 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2370 -380 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -280 0 0 {name=MQBN3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -310 0 1 {name=l221 sig_type=std_logic lab=qbn2}
C {devices/lab_pin.sym} 2370 -250 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2330 -280 0 0 {name=l223 sig_type=std_logic lab=cal_busy}
C {devices/lab_pin.sym} 2370 -280 0 1 {name=l224 sig_type=std_logic lab=vss}
T {cal_busy low clears cmp, which gives
the latch a defined state when idle} 2030 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -120 0 0 {name=MO1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -90 0 1 {name=l225 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2070 -150 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2030 -120 0 0 {name=l227 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2070 -120 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -20 0 0 {name=MO1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -50 0 1 {name=l229 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2070 10 0 1 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2030 -20 0 0 {name=l231 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2070 -20 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -120 0 0 {name=MO2P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l233 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -120 0 0 {name=l235 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -20 0 0 {name=MO2N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l237 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -20 0 0 {name=l239 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l240 sig_type=std_logic lab=vss}
