v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -1160 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -1120 0 0 {name=p3 lab=sw_p0}
C {devices/ipin.sym} -600 -1080 0 0 {name=p4 lab=sw_n0}
C {devices/ipin.sym} -600 -1040 0 0 {name=p5 lab=sw_p1}
C {devices/ipin.sym} -600 -1000 0 0 {name=p6 lab=sw_n1}
C {devices/ipin.sym} -600 -960 0 0 {name=p7 lab=sw_p2}
C {devices/ipin.sym} -600 -920 0 0 {name=p8 lab=sw_n2}
C {devices/ipin.sym} -600 -880 0 0 {name=p9 lab=sw_p3}
C {devices/ipin.sym} -600 -840 0 0 {name=p10 lab=sw_n3}
C {devices/ipin.sym} -600 -800 0 0 {name=p11 lab=sw_p4}
C {devices/ipin.sym} -600 -760 0 0 {name=p12 lab=sw_n4}
C {devices/ipin.sym} -600 -720 0 0 {name=p13 lab=sw_p5}
C {devices/ipin.sym} -600 -680 0 0 {name=p14 lab=sw_n5}
C {devices/ipin.sym} -600 -640 0 0 {name=p15 lab=sw_p6}
C {devices/ipin.sym} -600 -600 0 0 {name=p16 lab=sw_n6}
C {devices/ipin.sym} -600 -560 0 0 {name=p17 lab=sw_p7}
C {devices/ipin.sym} -600 -520 0 0 {name=p18 lab=sw_n7}
C {devices/ipin.sym} -600 -480 0 0 {name=p19 lab=sw_p8}
C {devices/ipin.sym} -600 -440 0 0 {name=p20 lab=sw_n8}
C {devices/ipin.sym} -600 -400 0 0 {name=p21 lab=sw_p9}
C {devices/ipin.sym} -600 -360 0 0 {name=p22 lab=sw_n9}
C {devices/ipin.sym} -600 -320 0 0 {name=p23 lab=swe_p}
C {devices/ipin.sym} -600 -280 0 0 {name=p24 lab=swe_n}
C {devices/ipin.sym} -600 -240 0 0 {name=p25 lab=gu0}
C {devices/ipin.sym} -600 -200 0 0 {name=p26 lab=gu1}
C {devices/ipin.sym} -600 -160 0 0 {name=p27 lab=gu2}
C {devices/ipin.sym} -600 -120 0 0 {name=p28 lab=gu3}
C {devices/ipin.sym} -600 -80 0 0 {name=p29 lab=gu4}
C {devices/ipin.sym} -600 -40 0 0 {name=p30 lab=gu5}
C {devices/ipin.sym} -600 0 0 0 {name=p31 lab=gu6}
C {devices/ipin.sym} -600 40 0 0 {name=p32 lab=gt0}
C {devices/ipin.sym} -600 80 0 0 {name=p33 lab=gt1}
C {devices/ipin.sym} -600 120 0 0 {name=p34 lab=gt2}
C {devices/ipin.sym} -600 160 0 0 {name=p35 lab=gt3}
C {devices/ipin.sym} -600 200 0 0 {name=p36 lab=gt4}
C {devices/ipin.sym} -600 240 0 0 {name=p37 lab=gt5}
C {devices/ipin.sym} -600 280 0 0 {name=p38 lab=gt6}
C {devices/ipin.sym} -600 320 0 0 {name=p39 lab=gt7}
C {devices/ipin.sym} -600 360 0 0 {name=p40 lab=gt8}
C {devices/ipin.sym} -600 400 0 0 {name=p41 lab=gt9}
C {devices/ipin.sym} -600 440 0 0 {name=p42 lab=gt10}
C {devices/ipin.sym} -600 480 0 0 {name=p43 lab=gt11}
C {devices/ipin.sym} -600 520 0 0 {name=p44 lab=gt12}
C {devices/ipin.sym} -600 560 0 0 {name=p45 lab=gt13}
C {devices/ipin.sym} -600 600 0 0 {name=p46 lab=gt14}
C {devices/ipin.sym} -600 640 0 0 {name=p47 lab=gt15}
C {devices/ipin.sym} -600 680 0 0 {name=p48 lab=gt16}
C {devices/ipin.sym} -600 720 0 0 {name=p49 lab=gt17}
C {devices/ipin.sym} -600 760 0 0 {name=p50 lab=gt18}
C {devices/ipin.sym} -600 800 0 0 {name=p51 lab=gt19}
C {devices/ipin.sym} -600 840 0 0 {name=p52 lab=gt20}
C {devices/ipin.sym} -600 880 0 0 {name=p53 lab=gt21}
C {devices/ipin.sym} -600 920 0 0 {name=p54 lab=gt22}
C {devices/ipin.sym} -600 960 0 0 {name=p55 lab=gt23}
C {devices/ipin.sym} -600 1000 0 0 {name=p56 lab=gt24}
C {devices/ipin.sym} -600 1040 0 0 {name=p57 lab=gt25}
C {devices/ipin.sym} -600 1080 0 0 {name=p58 lab=gt26}
C {devices/ipin.sym} -600 1120 0 0 {name=p59 lab=gt27}
C {devices/ipin.sym} -600 1160 0 0 {name=p60 lab=ge}
C {devices/ipin.sym} -600 1200 0 0 {name=p61 lab=geh}
C {devices/ipin.sym} -600 1240 0 0 {name=p62 lab=vbn_cs}
C {devices/iopin.sym} -600 1280 0 0 {name=p63 lab=vss}
T {U1, line 0} 160 -1060 0 0 0.4 0.4 {}
T {lvt pair, 1.5 um per LSB in fingers of 1.5 um (41.7 uA/um),
so every cell sees the same density and off share} 160 -1000 0 0 0.2 0.2 {}
T {7 units 4/2, 62.5 uA at 0.6 V overdrive,
kit sigma 0.42 % a unit} 240 -740 0 0 0.2 0.2 {}
T {1 LSB trim unit,
same as a unit} 440 -740 0 0 0.2 0.2 {}
T {trim units 0.5/2 on vbn_trim:
4 for 1/2 LSB} 240 -580 0 0 0.2 0.2 {}
T {2 for 1/4 LSB} 440 -580 0 0 0.2 0.2 {}
T {1 for 1/8 LSB} 640 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -900 0 0 {name=MSP0 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l2 sig_type=std_logic lab=sw_p0}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l3 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -900 0 0 {name=MSN0 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l6 sig_type=std_logic lab=sw_n0}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l7 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MU0[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l9 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l10 sig_type=std_logic lab=gu0}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MT0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l13 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l14 sig_type=std_logic lab=gt3}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -540 0 0 {name=MTH0[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l17 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l18 sig_type=std_logic lab=gt2}
C {devices/lab_pin.sym} 220 -510 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -540 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MTQ0[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l21 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 380 -540 0 0 {name=l22 sig_type=std_logic lab=gt1}
C {devices/lab_pin.sym} 420 -510 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -540 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -540 0 0 {name=MTE0 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l25 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l26 sig_type=std_logic lab=gt0}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -540 0 1 {name=l28 sig_type=std_logic lab=vss}
T {U2, line 1} 800 -1060 0 0 0.4 0.4 {}
T {sized as U1} 800 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -900 0 0 {name=MSP1 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -930 0 1 {name=l129 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l130 sig_type=std_logic lab=sw_p1}
C {devices/lab_pin.sym} 860 -870 0 1 {name=l131 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 860 -900 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -900 0 0 {name=MSN1 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -930 0 1 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -900 0 0 {name=l134 sig_type=std_logic lab=sw_n1}
C {devices/lab_pin.sym} 1060 -870 0 1 {name=l135 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 1060 -900 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -700 0 0 {name=MU1[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -730 0 1 {name=l137 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l138 sig_type=std_logic lab=gu1}
C {devices/lab_pin.sym} 860 -670 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -700 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -700 0 0 {name=MT1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -730 0 1 {name=l141 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 1020 -700 0 0 {name=l142 sig_type=std_logic lab=gt7}
C {devices/lab_pin.sym} 1060 -670 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -700 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -540 0 0 {name=MTH1[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -570 0 1 {name=l145 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 820 -540 0 0 {name=l146 sig_type=std_logic lab=gt6}
C {devices/lab_pin.sym} 860 -510 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -540 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -540 0 0 {name=MTQ1[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -570 0 1 {name=l149 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l150 sig_type=std_logic lab=gt5}
C {devices/lab_pin.sym} 1060 -510 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -540 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -540 0 0 {name=MTE1 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l153 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l154 sig_type=std_logic lab=gt4}
C {devices/lab_pin.sym} 1260 -510 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -540 0 1 {name=l156 sig_type=std_logic lab=vss}
T {U3, line 2} 1440 -1060 0 0 0.4 0.4 {}
T {sized as U1} 1440 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -900 0 0 {name=MSP2 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -930 0 1 {name=l257 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1460 -900 0 0 {name=l258 sig_type=std_logic lab=sw_p2}
C {devices/lab_pin.sym} 1500 -870 0 1 {name=l259 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1500 -900 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -900 0 0 {name=MSN2 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -930 0 1 {name=l261 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 -900 0 0 {name=l262 sig_type=std_logic lab=sw_n2}
C {devices/lab_pin.sym} 1700 -870 0 1 {name=l263 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1700 -900 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -700 0 0 {name=MU2[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -730 0 1 {name=l265 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1460 -700 0 0 {name=l266 sig_type=std_logic lab=gu2}
C {devices/lab_pin.sym} 1500 -670 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -700 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -700 0 0 {name=MT2 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -730 0 1 {name=l269 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1660 -700 0 0 {name=l270 sig_type=std_logic lab=gt11}
C {devices/lab_pin.sym} 1700 -670 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -700 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -540 0 0 {name=MTH2[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l273 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1460 -540 0 0 {name=l274 sig_type=std_logic lab=gt10}
C {devices/lab_pin.sym} 1500 -510 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -540 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -540 0 0 {name=MTQ2[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l277 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1660 -540 0 0 {name=l278 sig_type=std_logic lab=gt9}
C {devices/lab_pin.sym} 1700 -510 0 1 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -540 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -540 0 0 {name=MTE2 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -570 0 1 {name=l281 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 1860 -540 0 0 {name=l282 sig_type=std_logic lab=gt8}
C {devices/lab_pin.sym} 1900 -510 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -540 0 1 {name=l284 sig_type=std_logic lab=vss}
T {U4, line 3} 2080 -1060 0 0 0.4 0.4 {}
T {sized as U1} 2080 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -900 0 0 {name=MSP3 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 -930 0 1 {name=l385 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2100 -900 0 0 {name=l386 sig_type=std_logic lab=sw_p3}
C {devices/lab_pin.sym} 2140 -870 0 1 {name=l387 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2140 -900 0 1 {name=l388 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 -900 0 0 {name=MSN3 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 -930 0 1 {name=l389 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2300 -900 0 0 {name=l390 sig_type=std_logic lab=sw_n3}
C {devices/lab_pin.sym} 2340 -870 0 1 {name=l391 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2340 -900 0 1 {name=l392 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -700 0 0 {name=MU3[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -730 0 1 {name=l393 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2100 -700 0 0 {name=l394 sig_type=std_logic lab=gu3}
C {devices/lab_pin.sym} 2140 -670 0 1 {name=l395 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -700 0 1 {name=l396 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -700 0 0 {name=MT3 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -730 0 1 {name=l397 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2300 -700 0 0 {name=l398 sig_type=std_logic lab=gt15}
C {devices/lab_pin.sym} 2340 -670 0 1 {name=l399 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -700 0 1 {name=l400 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -540 0 0 {name=MTH3[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -570 0 1 {name=l401 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2100 -540 0 0 {name=l402 sig_type=std_logic lab=gt14}
C {devices/lab_pin.sym} 2140 -510 0 1 {name=l403 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -540 0 1 {name=l404 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -540 0 0 {name=MTQ3[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -570 0 1 {name=l405 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2300 -540 0 0 {name=l406 sig_type=std_logic lab=gt13}
C {devices/lab_pin.sym} 2340 -510 0 1 {name=l407 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -540 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -540 0 0 {name=MTE3 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -570 0 1 {name=l409 sig_type=std_logic lab=cs3}
C {devices/lab_pin.sym} 2500 -540 0 0 {name=l410 sig_type=std_logic lab=gt12}
C {devices/lab_pin.sym} 2540 -510 0 1 {name=l411 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -540 0 1 {name=l412 sig_type=std_logic lab=vss}
T {U5, line 4} 2720 -1060 0 0 0.4 0.4 {}
T {sized as U1} 2720 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 -900 0 0 {name=MSP4 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 -930 0 1 {name=l513 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2740 -900 0 0 {name=l514 sig_type=std_logic lab=sw_p4}
C {devices/lab_pin.sym} 2780 -870 0 1 {name=l515 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 2780 -900 0 1 {name=l516 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 -900 0 0 {name=MSN4 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -930 0 1 {name=l517 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2940 -900 0 0 {name=l518 sig_type=std_logic lab=sw_n4}
C {devices/lab_pin.sym} 2980 -870 0 1 {name=l519 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 2980 -900 0 1 {name=l520 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -700 0 0 {name=MU4[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -730 0 1 {name=l521 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 2740 -700 0 0 {name=l522 sig_type=std_logic lab=gu4}
C {devices/lab_pin.sym} 2780 -670 0 1 {name=l523 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 -700 0 1 {name=l524 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -700 0 0 {name=MT4 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -730 0 1 {name=l525 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 2940 -700 0 0 {name=l526 sig_type=std_logic lab=gt19}
C {devices/lab_pin.sym} 2980 -670 0 1 {name=l527 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -700 0 1 {name=l528 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -540 0 0 {name=MTH4[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -570 0 1 {name=l529 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 2740 -540 0 0 {name=l530 sig_type=std_logic lab=gt18}
C {devices/lab_pin.sym} 2780 -510 0 1 {name=l531 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 -540 0 1 {name=l532 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -540 0 0 {name=MTQ4[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -570 0 1 {name=l533 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 2940 -540 0 0 {name=l534 sig_type=std_logic lab=gt17}
C {devices/lab_pin.sym} 2980 -510 0 1 {name=l535 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -540 0 1 {name=l536 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -540 0 0 {name=MTE4 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -570 0 1 {name=l537 sig_type=std_logic lab=cs4}
C {devices/lab_pin.sym} 3140 -540 0 0 {name=l538 sig_type=std_logic lab=gt16}
C {devices/lab_pin.sym} 3180 -510 0 1 {name=l539 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 -540 0 1 {name=l540 sig_type=std_logic lab=vss}
T {U6, line 5} 3360 -1060 0 0 0.4 0.4 {}
T {sized as U1} 3360 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -900 0 0 {name=MSP5 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3420 -930 0 1 {name=l641 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3380 -900 0 0 {name=l642 sig_type=std_logic lab=sw_p5}
C {devices/lab_pin.sym} 3420 -870 0 1 {name=l643 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3420 -900 0 1 {name=l644 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -900 0 0 {name=MSN5 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -930 0 1 {name=l645 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l646 sig_type=std_logic lab=sw_n5}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=l647 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=l648 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -700 0 0 {name=MU5[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -730 0 1 {name=l649 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3380 -700 0 0 {name=l650 sig_type=std_logic lab=gu5}
C {devices/lab_pin.sym} 3420 -670 0 1 {name=l651 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -700 0 1 {name=l652 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -700 0 0 {name=MT5 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -730 0 1 {name=l653 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3580 -700 0 0 {name=l654 sig_type=std_logic lab=gt23}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l655 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l656 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -540 0 0 {name=MTH5[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l657 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3380 -540 0 0 {name=l658 sig_type=std_logic lab=gt22}
C {devices/lab_pin.sym} 3420 -510 0 1 {name=l659 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -540 0 1 {name=l660 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -540 0 0 {name=MTQ5[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l661 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3580 -540 0 0 {name=l662 sig_type=std_logic lab=gt21}
C {devices/lab_pin.sym} 3620 -510 0 1 {name=l663 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -540 0 1 {name=l664 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -540 0 0 {name=MTE5 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=l665 sig_type=std_logic lab=cs5}
C {devices/lab_pin.sym} 3780 -540 0 0 {name=l666 sig_type=std_logic lab=gt20}
C {devices/lab_pin.sym} 3820 -510 0 1 {name=l667 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -540 0 1 {name=l668 sig_type=std_logic lab=vss}
T {U7, line 6} 4000 -1060 0 0 0.4 0.4 {}
T {sized as U1} 4000 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 -900 0 0 {name=MSP6 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4060 -930 0 1 {name=l769 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4020 -900 0 0 {name=l770 sig_type=std_logic lab=sw_p6}
C {devices/lab_pin.sym} 4060 -870 0 1 {name=l771 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4060 -900 0 1 {name=l772 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 -900 0 0 {name=MSN6 W=12 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4260 -930 0 1 {name=l773 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4220 -900 0 0 {name=l774 sig_type=std_logic lab=sw_n6}
C {devices/lab_pin.sym} 4260 -870 0 1 {name=l775 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4260 -900 0 1 {name=l776 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -700 0 0 {name=MU6[6:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4060 -730 0 1 {name=l777 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4020 -700 0 0 {name=l778 sig_type=std_logic lab=gu6}
C {devices/lab_pin.sym} 4060 -670 0 1 {name=l779 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4060 -700 0 1 {name=l780 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -700 0 0 {name=MT6 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -730 0 1 {name=l781 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4220 -700 0 0 {name=l782 sig_type=std_logic lab=gt27}
C {devices/lab_pin.sym} 4260 -670 0 1 {name=l783 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4260 -700 0 1 {name=l784 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4040 -540 0 0 {name=MTH6[3:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4060 -570 0 1 {name=l785 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4020 -540 0 0 {name=l786 sig_type=std_logic lab=gt26}
C {devices/lab_pin.sym} 4060 -510 0 1 {name=l787 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4060 -540 0 1 {name=l788 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -540 0 0 {name=MTQ6[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -570 0 1 {name=l789 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4220 -540 0 0 {name=l790 sig_type=std_logic lab=gt25}
C {devices/lab_pin.sym} 4260 -510 0 1 {name=l791 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4260 -540 0 1 {name=l792 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -540 0 0 {name=MTE6 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4460 -570 0 1 {name=l793 sig_type=std_logic lab=cs6}
C {devices/lab_pin.sym} 4420 -540 0 0 {name=l794 sig_type=std_logic lab=gt24}
C {devices/lab_pin.sym} 4460 -510 0 1 {name=l795 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4460 -540 0 1 {name=l796 sig_type=std_logic lab=vss}
T {B4, line 7} 4640 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 -900 0 0 {name=MSP7 W=6 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4700 -930 0 1 {name=l897 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4660 -900 0 0 {name=l898 sig_type=std_logic lab=sw_p7}
C {devices/lab_pin.sym} 4700 -870 0 1 {name=l899 sig_type=std_logic lab=cs7}
C {devices/lab_pin.sym} 4700 -900 0 1 {name=l900 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4880 -900 0 0 {name=MSN7 W=6 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4900 -930 0 1 {name=l901 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4860 -900 0 0 {name=l902 sig_type=std_logic lab=sw_n7}
C {devices/lab_pin.sym} 4900 -870 0 1 {name=l903 sig_type=std_logic lab=cs7}
C {devices/lab_pin.sym} 4900 -900 0 1 {name=l904 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4680 -700 0 0 {name=MU7[3:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -730 0 1 {name=l905 sig_type=std_logic lab=cs7}
C {devices/lab_pin.sym} 4660 -700 0 0 {name=l906 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 4700 -670 0 1 {name=l907 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4700 -700 0 1 {name=l908 sig_type=std_logic lab=vss}
T {B4, B2 and B1 scale units and switch fingers} 4640 -1000 0 0 0.2 0.2 {}
T {B2, line 8} 5280 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5320 -900 0 0 {name=MSP8 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5340 -930 0 1 {name=l909 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5300 -900 0 0 {name=l910 sig_type=std_logic lab=sw_p8}
C {devices/lab_pin.sym} 5340 -870 0 1 {name=l911 sig_type=std_logic lab=cs8}
C {devices/lab_pin.sym} 5340 -900 0 1 {name=l912 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5520 -900 0 0 {name=MSN8 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5540 -930 0 1 {name=l913 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5500 -900 0 0 {name=l914 sig_type=std_logic lab=sw_n8}
C {devices/lab_pin.sym} 5540 -870 0 1 {name=l915 sig_type=std_logic lab=cs8}
C {devices/lab_pin.sym} 5540 -900 0 1 {name=l916 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5320 -700 0 0 {name=MU8[1:0] W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5340 -730 0 1 {name=l917 sig_type=std_logic lab=cs8}
C {devices/lab_pin.sym} 5300 -700 0 0 {name=l918 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 5340 -670 0 1 {name=l919 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5340 -700 0 1 {name=l920 sig_type=std_logic lab=vss}
T {B1, line 9} 5920 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5960 -900 0 0 {name=MSP9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5980 -930 0 1 {name=l921 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5940 -900 0 0 {name=l922 sig_type=std_logic lab=sw_p9}
C {devices/lab_pin.sym} 5980 -870 0 1 {name=l923 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 5980 -900 0 1 {name=l924 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6160 -900 0 0 {name=MSN9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6180 -930 0 1 {name=l925 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 6140 -900 0 0 {name=l926 sig_type=std_logic lab=sw_n9}
C {devices/lab_pin.sym} 6180 -870 0 1 {name=l927 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 6180 -900 0 1 {name=l928 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5960 -700 0 0 {name=MU9 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5980 -730 0 1 {name=l929 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 5940 -700 0 0 {name=l930 sig_type=std_logic lab=vbn_cs}
C {devices/lab_pin.sym} 5980 -670 0 1 {name=l931 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5980 -700 0 1 {name=l932 sig_type=std_logic lab=vss}
T {dummy pair: the gate load of one more B1 pair, so the B1 driver
sees the B2 load. Drain and source sit on cs9, so it carries no current.} 5920 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5960 -540 0 0 {name=MDP9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5980 -570 0 1 {name=l933 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 5940 -540 0 0 {name=l934 sig_type=std_logic lab=sw_p9}
C {devices/lab_pin.sym} 5980 -510 0 1 {name=l935 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 5980 -540 0 1 {name=l936 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6160 -540 0 0 {name=MDN9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6180 -570 0 1 {name=l937 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 6140 -540 0 0 {name=l938 sig_type=std_logic lab=sw_n9}
C {devices/lab_pin.sym} 6180 -510 0 1 {name=l939 sig_type=std_logic lab=cs9}
C {devices/lab_pin.sym} 6180 -540 0 1 {name=l940 sig_type=std_logic lab=vss}
T {E, reference LSB} 6560 -1060 0 0 0.4 0.4 {}
T {one unit, off outside calibration} 6560 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 -900 0 0 {name=MSPE W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6620 -930 0 1 {name=l941 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 6580 -900 0 0 {name=l942 sig_type=std_logic lab=swe_p}
C {devices/lab_pin.sym} 6620 -870 0 1 {name=l943 sig_type=std_logic lab=cse}
C {devices/lab_pin.sym} 6620 -900 0 1 {name=l944 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6800 -900 0 0 {name=MSNE W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6820 -930 0 1 {name=l945 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 6780 -900 0 0 {name=l946 sig_type=std_logic lab=swe_n}
C {devices/lab_pin.sym} 6820 -870 0 1 {name=l947 sig_type=std_logic lab=cse}
C {devices/lab_pin.sym} 6820 -900 0 1 {name=l948 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -700 0 0 {name=MUE W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6620 -730 0 1 {name=l949 sig_type=std_logic lab=cse}
C {devices/lab_pin.sym} 6580 -700 0 0 {name=l950 sig_type=std_logic lab=ge}
C {devices/lab_pin.sym} 6620 -670 0 1 {name=l951 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6620 -700 0 1 {name=l952 sig_type=std_logic lab=vss}
T {half trim unit: two trim units in series, about 1/16 LSB on the reference side,
so each search rounds to the nearest code} 6760 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -700 0 0 {name=MEH1 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -730 0 1 {name=l2001 sig_type=std_logic lab=cse}
C {devices/lab_pin.sym} 6780 -700 0 0 {name=l2002 sig_type=std_logic lab=geh}
C {devices/lab_pin.sym} 6820 -670 0 1 {name=l2003 sig_type=std_logic lab=eh}
C {devices/lab_pin.sym} 6820 -700 0 1 {name=l2004 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -540 0 0 {name=MEH0 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6820 -570 0 1 {name=l2005 sig_type=std_logic lab=eh}
C {devices/lab_pin.sym} 6780 -540 0 0 {name=l2006 sig_type=std_logic lab=geh}
C {devices/lab_pin.sym} 6820 -510 0 1 {name=l2007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6820 -540 0 1 {name=l2008 sig_type=std_logic lab=vss}
