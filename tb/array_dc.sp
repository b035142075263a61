array_dc: dac_array and bias_gen operating points, cell currents and trim

vsup vdd 0 {vdd}

* reference current
iref vdd iref 100u
rref vdd iref 1meg
cref vdd iref 0.2p
vmbias vdd vddb 0
xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vddb 0 bias_gen
xcmlbias vbn_cmp cml_rep cml_rep vbn_cml vddb 0 cml_bias

* bias node guesses, so that no op needs gmin stepping
.nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn_cml)=0.9 v(vbn_cmp)=0.9
+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65
+ v(cml_rep)=0.8 v(xcmlbias.gate)=0.75 v(xcmlbias.load)=0.95 v(xcmlbias.tail)=0.15

* gate switches and array
vmgates vdd vddg 0
xgates vdd vdd vdd vdd vdd vdd vdd en_x
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13
+ trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ vbn_cs vbn_trim gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13
+ gt14 gt15 gt16 gt17 gt18 gt19 gt20 gt21 gt22 gt23 gt24 gt25 gt26 gt27 ge geh vddg 0 gate_switch
xdut outp outn sw_p0 sw_n0 sw_p1 sw_n1 sw_p2 sw_n2 sw_p3 sw_n3 sw_p4 sw_n4 sw_p5 sw_n5
+ sw_p6 sw_n6 sw_p7 sw_n7 sw_p8 sw_n8 sw_p9 sw_n9 swe_p swe_n gu0 gu1 gu2 gu3 gu4 gu5 gu6
+ gt0 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13
+ gt14 gt15 gt16 gt17 gt18 gt19 gt20 gt21 gt22 gt23 gt24 gt25 gt26 gt27 ge geh vbn_cs 0 dac_array

* vdsat comes from replicas on copies of each array device's terminal voltages, because the
* extracted array's devices have no names that a probe can reach
erd_sw0 rd_sw0 0 outp 0 1
erg_sw0 rg_sw0 0 sw_p0 0 1
ers_sw0 rs_sw0 0 xdut.cs0 0 1
xr_sw0 rd_sw0 rg_sw0 rs_sw0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw1 rd_sw1 0 outp 0 1
erg_sw1 rg_sw1 0 sw_p1 0 1
ers_sw1 rs_sw1 0 xdut.cs1 0 1
xr_sw1 rd_sw1 rg_sw1 rs_sw1 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw2 rd_sw2 0 outp 0 1
erg_sw2 rg_sw2 0 sw_p2 0 1
ers_sw2 rs_sw2 0 xdut.cs2 0 1
xr_sw2 rd_sw2 rg_sw2 rs_sw2 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw3 rd_sw3 0 outp 0 1
erg_sw3 rg_sw3 0 sw_p3 0 1
ers_sw3 rs_sw3 0 xdut.cs3 0 1
xr_sw3 rd_sw3 rg_sw3 rs_sw3 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw4 rd_sw4 0 outp 0 1
erg_sw4 rg_sw4 0 sw_p4 0 1
ers_sw4 rs_sw4 0 xdut.cs4 0 1
xr_sw4 rd_sw4 rg_sw4 rs_sw4 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw5 rd_sw5 0 outp 0 1
erg_sw5 rg_sw5 0 sw_p5 0 1
ers_sw5 rs_sw5 0 xdut.cs5 0 1
xr_sw5 rd_sw5 rg_sw5 rs_sw5 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw6 rd_sw6 0 outp 0 1
erg_sw6 rg_sw6 0 sw_p6 0 1
ers_sw6 rs_sw6 0 xdut.cs6 0 1
xr_sw6 rd_sw6 rg_sw6 rs_sw6 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_sw7 rd_sw7 0 outp 0 1
erg_sw7 rg_sw7 0 sw_p7 0 1
ers_sw7 rs_sw7 0 xdut.cs7 0 1
xr_sw7 rd_sw7 rg_sw7 rs_sw7 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
erd_sw8 rd_sw8 0 outp 0 1
erg_sw8 rg_sw8 0 sw_p8 0 1
ers_sw8 rs_sw8 0 xdut.cs8 0 1
xr_sw8 rd_sw8 rg_sw8 rs_sw8 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
erd_sw9 rd_sw9 0 outp 0 1
erg_sw9 rg_sw9 0 sw_p9 0 1
ers_sw9 rs_sw9 0 xdut.cs9 0 1
xr_sw9 rd_sw9 rg_sw9 rs_sw9 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
erd_src0 rd_src0 0 xdut.cs0 0 1
erg_src0 rg_src0 0 gu0 0 1
xr_src0 rd_src0 rg_src0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src1 rd_src1 0 xdut.cs1 0 1
erg_src1 rg_src1 0 gu1 0 1
xr_src1 rd_src1 rg_src1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src2 rd_src2 0 xdut.cs2 0 1
erg_src2 rg_src2 0 gu2 0 1
xr_src2 rd_src2 rg_src2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src3 rd_src3 0 xdut.cs3 0 1
erg_src3 rg_src3 0 gu3 0 1
xr_src3 rd_src3 rg_src3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src4 rd_src4 0 xdut.cs4 0 1
erg_src4 rg_src4 0 gu4 0 1
xr_src4 rd_src4 rg_src4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src5 rd_src5 0 xdut.cs5 0 1
erg_src5 rg_src5 0 gu5 0 1
xr_src5 rd_src5 rg_src5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src6 rd_src6 0 xdut.cs6 0 1
erg_src6 rg_src6 0 gu6 0 1
xr_src6 rd_src6 rg_src6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src7 rd_src7 0 xdut.cs7 0 1
erg_src7 rg_src7 0 vbn_cs 0 1
xr_src7 rd_src7 rg_src7 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src8 rd_src8 0 xdut.cs8 0 1
erg_src8 rg_src8 0 vbn_cs 0 1
xr_src8 rd_src8 rg_src8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_src9 rd_src9 0 xdut.cs9 0 1
erg_src9 rg_src9 0 vbn_cs 0 1
xr_src9 rd_src9 rg_src9 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_trim0 rd_trim0 0 xdut.cs0 0 1
erg_trim0 rg_trim0 0 gt3 0 1
xr_trim0 rd_trim0 rg_trim0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
erd_frac0 rd_frac0 0 xdut.cs0 0 1
erg_frac0 rg_frac0 0 gt0 0 1
xr_frac0 rd_frac0 rg_frac0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 100 ohm, 1 pF loads
vmp vdd loadp 0
vmn vdd loadn 0
xrp loadp outp sky130_fd_pr__res_generic_po W=20 L=41.5
xrn loadn outn sky130_fd_pr__res_generic_po W=20 L=41.5
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36

* gates at vdd plus state
egp0 sw_p0 vdd stp0 0 1
egn0 sw_n0 vdd stn0 0 1
egp1 sw_p1 vdd stp1 0 1
egn1 sw_n1 vdd stn1 0 1
egp2 sw_p2 vdd stp2 0 1
egn2 sw_n2 vdd stn2 0 1
egp3 sw_p3 vdd stp3 0 1
egn3 sw_n3 vdd stn3 0 1
egp4 sw_p4 vdd stp4 0 1
egn4 sw_n4 vdd stn4 0 1
egp5 sw_p5 vdd stp5 0 1
egn5 sw_n5 vdd stn5 0 1
egp6 sw_p6 vdd stp6 0 1
egn6 sw_n6 vdd stn6 0 1
egp7 sw_p7 vdd stp7 0 1
egn7 sw_n7 vdd stn7 0 1
egp8 sw_p8 vdd stp8 0 1
egn8 sw_n8 vdd stn8 0 1
egp9 sw_p9 vdd stp9 0 1
egn9 sw_n9 vdd stn9 0 1
egp10 swe_p vdd stp10 0 1
egn10 swe_n vdd stn10 0 1
vstp0 stp0 0 -0.4
vstn0 stn0 0 0
vstp1 stp1 0 -0.4
vstn1 stn1 0 0
vstp2 stp2 0 -0.4
vstn2 stn2 0 0
vstp3 stp3 0 -0.4
vstn3 stn3 0 0
vstp4 stp4 0 -0.4
vstn4 stn4 0 0
vstp5 stp5 0 -0.4
vstn5 stn5 0 0
vstp6 stp6 0 -0.4
vstn6 stn6 0 0
vstp7 stp7 0 -0.4
vstn7 stn7 0 0
vstp8 stp8 0 -0.4
vstn8 stn8 0 0
vstp9 stp9 0 -0.4
vstn9 stn9 0 0
vstp10 stp10 0 -0.4
vstn10 stn10 0 0

* E enable and trim bits
bx en_x 0 v=v(vdd)*v(stx)
vstx stx 0 0
bt0 trim0 0 v=v(vdd)*v(st0)
bt1 trim1 0 v=v(vdd)*v(st1)
bt2 trim2 0 v=v(vdd)*v(st2)
bt3 trim3 0 v=v(vdd)*v(st3)
bt4 trim4 0 v=v(vdd)*v(st4)
bt5 trim5 0 v=v(vdd)*v(st5)
bt6 trim6 0 v=v(vdd)*v(st6)
bt7 trim7 0 v=v(vdd)*v(st7)
bt8 trim8 0 v=v(vdd)*v(st8)
bt9 trim9 0 v=v(vdd)*v(st9)
bt10 trim10 0 v=v(vdd)*v(st10)
bt11 trim11 0 v=v(vdd)*v(st11)
bt12 trim12 0 v=v(vdd)*v(st12)
bt13 trim13 0 v=v(vdd)*v(st13)
bt14 trim14 0 v=v(vdd)*v(st14)
bt15 trim15 0 v=v(vdd)*v(st15)
bt16 trim16 0 v=v(vdd)*v(st16)
bt17 trim17 0 v=v(vdd)*v(st17)
bt18 trim18 0 v=v(vdd)*v(st18)
bt19 trim19 0 v=v(vdd)*v(st19)
bt20 trim20 0 v=v(vdd)*v(st20)
bt21 trim21 0 v=v(vdd)*v(st21)
bt22 trim22 0 v=v(vdd)*v(st22)
bt23 trim23 0 v=v(vdd)*v(st23)
bt24 trim24 0 v=v(vdd)*v(st24)
bt25 trim25 0 v=v(vdd)*v(st25)
bt26 trim26 0 v=v(vdd)*v(st26)
bt27 trim27 0 v=v(vdd)*v(st27)
vst0 st0 0 0
vst1 st1 0 0
vst2 st2 0 0
vst3 st3 0 1
vst4 st4 0 0
vst5 st5 0 0
vst6 st6 0 0
vst7 st7 0 1
vst8 st8 0 0
vst9 st9 0 0
vst10 st10 0 0
vst11 st11 0 1
vst12 st12 0 0
vst13 st13 0 0
vst14 st14 0 0
vst15 st15 0 1
vst16 st16 0 0
vst17 st17 0 0
vst18 st18 0 0
vst19 st19 0 1
vst20 st20 0 0
vst21 st21 0 0
vst22 st22 0 0
vst23 st23 0 1
vst24 st24 0 0
vst25 st25 0 0
vst26 st26 0 0
vst27 st27 0 1

.control
set numdgt = 12

* code 0, nominal trims
op
let dnow = i(vmp) - i(vmn)
set dzero = "$&dnow"
let offpct = i(vmp) / (i(vmp) + i(vmn)) * 100
set offzero = "$&offpct"
echo "sw_off0_pct = $&offpct"
let ibias = i(vmbias) * 1e6
let igates = i(vmgates) * 1e6
echo "idd_bias_ua = $&ibias"
echo "idd_gates_ua = $&igates"
echo "vbn_cs_v = $&v(vbn_cs)"
echo "vbn_trim_v = $&v(vbn_trim)"
echo "vbn_cml_v = $&v(vbn_cml)"
echo "vbn_cmp_v = $&v(vbn_cmp)"
echo "iref_pin_v = $&v(iref)"
echo "replica_drain_v = $&v(xbias.rcs)"

* saturation margins inside bias_gen
let bm = vector(14)
let bm[0] = @m.xbias.xmnin.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnin.msky130_fd_pr__nfet_01v8[vdsat]
let bm[1] = @m.xbias.xmninc.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmninc.msky130_fd_pr__nfet_01v8[vdsat]
let bm[2] = @m.xbias.xmno.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmno.msky130_fd_pr__nfet_01v8[vdsat]
let bm[3] = @m.xbias.xmnoc.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnoc.msky130_fd_pr__nfet_01v8[vdsat]
let bm[4] = @m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[5] = @m.xbias.xmprc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmprc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[6] = @m.xbias.xmpcs.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpcs.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[7] = @m.xbias.xmpcsc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpcsc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[8] = @m.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmptr.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[9] = @m.xbias.xmptrc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmptrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[10] = @m.xcmlbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcmlbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[11] = @m.xcmlbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xcmlbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[12] = @m.xbias.xmpcmp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpcmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bm[13] = @m.xbias.xmpcmpc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xmpcmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let bmin = vecmin(bm) * 1e3
echo "bias_margin_mv = $&bmin"
let rswm = (@m.xbias.xmrsw.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xmrsw.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
echo "replica_sw_margin_mv = $&rswm"
let icml = @m.xbias.xmcml.msky130_fd_pr__nfet_01v8[id] * 1e6
let icmp = @m.xbias.xmcmp.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "cml_ref_ua = $&icml"
echo "cmp_ref_ua = $&icmp"

* code 63
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vstp$k dc = 0
  alter vstn$k dc = -0.4
end
op
let dnow = i(vmp) - i(vmn)
let lsbnow = (dnow - $dzero) / 126
set lsb = "$&lsbnow"
let lsbua = lsbnow * 1e6
echo "lsb_ua = $&lsbua"
let offpct = i(vmn) / (i(vmp) + i(vmn)) * 100
echo "sw_off63_pct = $&offpct"
if $offzero > offpct
  let offpct = $offzero
end
echo "sw_off_pct = $&offpct"
echo "vcs_fs_v = $&v(xdut.cs0)"
echo "outp_fs_v = $&v(outp)"

* headroom at full scale
let swm = vector(10)
let srcm = vector(10)
let swm[0] = @m.xr_sw0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[1] = @m.xr_sw1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[2] = @m.xr_sw2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[3] = @m.xr_sw3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[4] = @m.xr_sw4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[5] = @m.xr_sw5.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[6] = @m.xr_sw6.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[7] = @m.xr_sw7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[8] = @m.xr_sw8.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let swm[9] = @m.xr_sw9.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let srcm[0] = @m.xr_src0.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src0.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[1] = @m.xr_src1.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src1.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[2] = @m.xr_src2.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src2.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[3] = @m.xr_src3.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src3.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[4] = @m.xr_src4.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src4.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[5] = @m.xr_src5.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src5.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[6] = @m.xr_src6.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src6.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[9] = @m.xr_src9.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src9.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[7] = @m.xr_src7.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src7.msky130_fd_pr__nfet_01v8[vdsat]
let srcm[8] = @m.xr_src8.msky130_fd_pr__nfet_01v8[vds] - @m.xr_src8.msky130_fd_pr__nfet_01v8[vdsat]
let swmin = vecmin(swm) * 1e3
let srcmin = vecmin(srcm) * 1e3
echo "sw_margin_fs_mv = $&swmin"
echo "src_margin_fs_mv = $&srcmin"
set swfs = "$&swmin"
set srcfs = "$&srcmin"

* full scale, c = +7
foreach k 0 1 2 4 5 6 8 9 10 12 13 14 16 17 18 20 21 22 24 25 26
  alter vst$k dc = 1
end
op
let swm0 = (@m.xr_sw0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr_sw0.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
let srcm0 = (@m.xr_trim0.msky130_fd_pr__nfet_01v8[vds] - @m.xr_trim0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let fracm0 = (@m.xr_frac0.msky130_fd_pr__nfet_01v8[vds] - @m.xr_frac0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "sw_margin_fs_trim7_mv = $&swm0"
echo "src_margin_fs_trim7_mv = $&srcm0"
echo "trim_src_margin_fs_trim7_mv = $&fracm0"
echo "outp_fs_trim7_v = $&v(outp)"
let margins = vector(3)
let margins[0] = $srcfs
let margins[1] = srcm0
let margins[2] = fracm0
let srcall = vecmin(margins)
let margins[0] = $swfs
let margins[1] = swm0
let margins[2] = swm0
let swall = vecmin(margins)
echo "src_margin_mv = $&srcall"
echo "sw_margin_mv = $&swall"
foreach k 0 1 2 4 5 6 8 9 10 12 13 14 16 17 18 20 21 22 24 25 26
  alter vst$k dc = 0
end
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vstp$k dc = -0.4
  alter vstn$k dc = 0
end

* unary cells alone at c = -8, 0 and +7, half the change of outp - outn as the line flips
set cm8 = "_cm8_lsb"
set c0 = "_c0_lsb"
set cp7 = "_cp7_lsb"
set stepname = "_step_lsb"
foreach i 0 1 2 3 4 5 6
  let bit = 4 * $i
  let cell = $i + 1
  set cellname = "u$&cell"
  alter vst$&bit dc = 0
  let bit = 4 * $i + 1
  alter vst$&bit dc = 0
  let bit = 4 * $i + 2
  alter vst$&bit dc = 0
  let bit = 4 * $i + 3
  alter vst$&bit dc = 0
  op
  let dbase = i(vmp) - i(vmn)
  set dbase = "$&dbase"
  alter vstp$i dc = 0
  alter vstn$i dc = -0.4
  op
  let cur = (i(vmp) - i(vmn) - $dbase) / 2 / $lsb
  set curm8 = "$&cur"
  echo "$cellname$cm8 = $&cur"
  alter vstp$i dc = -0.4
  alter vstn$i dc = 0

  let bit = 4 * $i + 3
  alter vst$&bit dc = 1
  op
  let dbase = i(vmp) - i(vmn)
  set dbase = "$&dbase"
  alter vstp$i dc = 0
  alter vstn$i dc = -0.4
  op
  let cur = (i(vmp) - i(vmn) - $dbase) / 2 / $lsb
  echo "$cellname$c0 = $&cur"
  set curc0$i = "$&cur"
  alter vstp$i dc = -0.4
  alter vstn$i dc = 0

  let bit = 4 * $i
  alter vst$&bit dc = 1
  let bit = 4 * $i + 1
  alter vst$&bit dc = 1
  let bit = 4 * $i + 2
  alter vst$&bit dc = 1
  op
  let dbase = i(vmp) - i(vmn)
  set dbase = "$&dbase"
  alter vstp$i dc = 0
  alter vstn$i dc = -0.4
  op
  let cur = (i(vmp) - i(vmn) - $dbase) / 2 / $lsb
  echo "$cellname$cp7 = $&cur"
  let step = (cur - $curm8) / 15
  echo "$cellname$stepname = $&step"
  set step$i = "$&step"
  alter vstp$i dc = -0.4
  alter vstn$i dc = 0

  let bit = 4 * $i
  alter vst$&bit dc = 0
  let bit = 4 * $i + 1
  alter vst$&bit dc = 0
  let bit = 4 * $i + 2
  alter vst$&bit dc = 0
end
let steps = vector(7)
let steps[0] = $step0
let steps[1] = $step1
let steps[2] = $step2
let steps[3] = $step3
let steps[4] = $step4
let steps[5] = $step5
let steps[6] = $step6
let stepmean = mean(steps)
let stepmin = vecmin(steps)
let stepmax = vecmax(steps)
echo "trim_step_lsb = $&stepmean"
echo "trim_step_min_lsb = $&stepmin"
echo "trim_step_max_lsb = $&stepmax"

* carry of U1 from c = -1 to c = 0, where the 1 LSB unit replaces the three fractions
alter vst0 dc = 1
alter vst1 dc = 1
alter vst2 dc = 1
alter vst3 dc = 0
op
let dbase = i(vmp) - i(vmn)
set dbase = "$&dbase"
alter vstp0 dc = 0
alter vstn0 dc = -0.4
op
let cur = (i(vmp) - i(vmn) - $dbase) / 2 / $lsb
let carry = $curc00 - cur
echo "u1_cm1_lsb = $&cur"
echo "u1_carry_step_lsb = $&carry"
alter vstp0 dc = -0.4
alter vstn0 dc = 0
alter vst0 dc = 0
alter vst1 dc = 0
alter vst2 dc = 0
alter vst3 dc = 1

* binary cells and E alone
foreach k 7 8 9 10
  if $k = 10
    alter vstx dc = 1
  end
  op
  let dbase = i(vmp) - i(vmn)
  set dbase = "$&dbase"
  alter vstp$k dc = 0
  alter vstn$k dc = -0.4
  op
  let cur = (i(vmp) - i(vmn) - $dbase) / 2 / $lsb
  set cur$k = "$&cur"
  alter vstp$k dc = -0.4
  alter vstn$k dc = 0
end
echo "b4_lsb = $cur7"
echo "b2_lsb = $cur8"
echo "b1_lsb = $cur9"
* E excess, nominally 1/16 LSB
let eexcess = $cur10 - 1
echo "e_ref_excess_lsb = $&eexcess"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc

.end
