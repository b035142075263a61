* cal_cmp with zero and with small inputs at the calibration bias

vsup vdd 0 {vdd}

* shared clock and cal_busy
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vbusy busy_src 0 {vdd}

* inputs as in calibration

* zero input
xrp_zero vdd inp_zero sky130_fd_pr__res_generic_po w=20 l=41.5
xrn_zero vdd inn_zero sky130_fd_pr__res_generic_po w=20 l=41.5
xcp_zero inp_zero 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn_zero inn_zero 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
icp_zero inp_zero 0 0.5m
icn_zero inn_zero 0 0.5m
xclk_zero clk_src 0 0 vdd vdd clk_zero sky130_fd_sc_hd__buf_1
xbusy_zero busy_src 0 0 vdd vdd busy_zero sky130_fd_sc_hd__buf_1
ibias_zero vdd vbn_zero 50u
xdiode_zero vbn_zero vbn_zero 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vamm_zero vdd vdd_zero 0
xzero inp_zero inn_zero clk_zero busy_zero cmp_zero vbn_zero vdd_zero 0 cal_cmp
xlogic_zero cmp_zero 0 0 vdd vdd cmp_zero_logic sky130_fd_sc_hd__buf_1

* the zero-input latch starts balanced, as after an exact tie, with the last decision low
.nodeset v(xzero.dp)=0.9 v(xzero.dm)=0.9 v(xzero.q)=0

* v(inn) - v(inp) of +6.25, -0.2, -6.25, +0.2 mV twice, each decided a cycle after its rising edge,
* so that every small step follows a large opposite one
vstep step_small vdd pwl(0 0 5n 0 5.2n 6.25m 25n 6.25m 25.2n -0.2m 45n -0.2m 45.2n -6.25m
+ 65n -6.25m 65.2n 0.2m 85n 0.2m 85.2n 6.25m 105n 6.25m 105.2n -0.2m 125n -0.2m 125.2n -6.25m
+ 145n -6.25m 145.2n 0.2m)
xrp_small vdd inp_small sky130_fd_pr__res_generic_po w=20 l=41.5
xrn_small step_small inn_small sky130_fd_pr__res_generic_po w=20 l=41.5
xcp_small inp_small 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn_small inn_small 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
icp_small inp_small 0 0.5m
icn_small inn_small 0 0.5m
xclk_small clk_src 0 0 vdd vdd clk_small sky130_fd_sc_hd__buf_1
xbusy_small busy_src 0 0 vdd vdd busy_small sky130_fd_sc_hd__buf_1
ibias_small vdd vbn_small 50u
xdiode_small vbn_small vbn_small 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmall inp_small inn_small clk_small busy_small cmp_small vbn_small vdd 0 cal_cmp
xlogic_small cmp_small 0 0 vdd vdd cmp_small_logic sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(clk_zero) v(clk_small) v(cmp_zero) v(cmp_small) v(xzero.dp) v(xzero.dm) i(vamm_zero)
tran 20p 186n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* the operating point holds the zero-input latch balanced, as a tie that never resolves
let tie_split = abs(v(xzero.dp)[0] - v(xzero.dm)[0])
let tie_margin = abs(v(cmp_zero)[0] - half)
let tie_level = v(xzero.dp)[0]

* read at clk_cal rises, small cases on odd steps
let worst = supply
let small_worst = supply
let expected = vector(8) * 0
let expected[0] = 1
let expected[3] = 1
let expected[4] = 1
let expected[7] = 1
let small = 1
let edge = 1
while edge < 10
  meas tran at_zero when v(clk_zero)=$&half rise=$&edge
  meas tran level_zero find v(cmp_zero) at=$&at_zero
  let margin = abs(level_zero - half)
  if margin < worst
    let worst = margin
  end
  if edge > 1
    meas tran at_small when v(clk_small)=$&half rise=$&edge
    meas tran level_small find v(cmp_small) at=$&at_small
    let wanted = expected[edge - 2]
    let signed = (level_small - half) * (2 * wanted - 1)
    let small = 1 - small
    * the small cases set the margin, and a wrong decision on a large input enters it too
    if small = 1 | signed < 0
      if signed < small_worst
        let small_worst = signed
      end
    end
    if signed < 0
      echo "wrong decision at edge $&edge"
    end
  end
  let edge = edge + 1
end
let small_ok = 0
if small_worst > 0
  let small_ok = 1
end

meas tran idd_zero avg i(vamm_zero) from=25n to=185n
let current_ma = idd_zero * 1e3

echo "level_margin_v = $&worst"
echo "tie_split_v = $&tie_split"
echo "tie_latch_v = $&tie_level"
echo "tie_margin_v = $&tie_margin"
echo "small_ok = $&small_ok"
echo "small_margin_v = $&small_worst"
echo "cmp_current_ma = $&current_ma"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc

.end
