array_mc: unit mismatch from the current of every cell flipped alone

vsup vdd 0 {vdd}

* reference current
iref vdd iref 100u
rref vdd iref 1meg
cref vdd iref 0.2p
vmbias vdd vddb 0
xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vddb 0 bias_gen

* bias node guesses, so that no op needs gmin stepping
.nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn_cml)=0.9 v(vbn_cmp)=0.9
+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65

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
vstx stx 0 1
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

* lines to outn, E on
op
let dnow = i(vmp) - i(vmn)
set dbase = "$&dnow"

* each line alone to outp
foreach k 0 1 2 3 4 5 6 7 8 9 10
  alter vstp$k dc = 0
  alter vstn$k dc = -0.4
  op
  let cur = (i(vmp) - i(vmn) - $dbase) / 2
  set cur$k = "$&cur"
  alter vstp$k dc = -0.4
  alter vstn$k dc = 0
end

* E is left out of the unit sigma, because it also carries the reference's half trim unit
let cells = vector(10)
let units = vector(10)
let cells[0] = $cur0
let cells[1] = $cur1
let cells[2] = $cur2
let cells[3] = $cur3
let cells[4] = $cur4
let cells[5] = $cur5
let cells[6] = $cur6
let cells[7] = $cur7
let cells[8] = $cur8
let cells[9] = $cur9
let units[0] = 8
let units[1] = 8
let units[2] = 8
let units[3] = 8
let units[4] = 8
let units[5] = 8
let units[6] = 8
let units[7] = 4
let units[8] = 2
let units[9] = 1
let unit = mean(cells) * 10 / 63
let dev = (cells / (units * unit) - 1) * sqrt(units) * 100
let unitua = unit * 1e6
let rms = sqrt(mean(dev * dev))
echo "unit_ua = $&unitua"
echo "unit_dev_rms_pct = $&rms"
let d0 = dev[0]
echo "dev_u1_pct = $&d0"
let d1 = dev[1]
echo "dev_u2_pct = $&d1"
let d2 = dev[2]
echo "dev_u3_pct = $&d2"
let d3 = dev[3]
echo "dev_u4_pct = $&d3"
let d4 = dev[4]
echo "dev_u5_pct = $&d4"
let d5 = dev[5]
echo "dev_u6_pct = $&d5"
let d6 = dev[6]
echo "dev_u7_pct = $&d6"
let d7 = dev[7]
echo "dev_b4_pct = $&d7"
let d8 = dev[8]
echo "dev_b2_pct = $&d8"
let d9 = dev[9]
echo "dev_b1_pct = $&d9"
let eref = ($cur10 / unit - 1) * 100
echo "e_ref_vs_unit_pct = $&eref"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc

.end
