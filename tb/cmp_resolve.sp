* cal_cmp resolving 1/16 LSB after 1 LSB of the other sign, both input orders, at the calibration bias

vsup vdd 0 {vdd}

* shared clock and cal_busy
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vbusy busy_src 0 {vdd}

* extra cell current +1, -1/16, -1, +1/16 LSB twice, each decided a cycle after its rising edge
* (1 LSB is 6.25 mV in 100 ohm). The first value holds from the start, so the op sees no tie.
.param lsb = 62.5u
.param fine = {lsb / 16}
.param cell = 0.5m
iextra_src 0 extra pwl(0 {lsb} 5n {lsb} 5.2n {lsb} 25n {lsb} 25.2n {-fine} 45n {-fine} 45.2n {-lsb}
+ 65n {-lsb} 65.2n {fine} 85n {fine} 85.2n {lsb} 105n {lsb} 105.2n {-fine} 125n {-fine} 125.2n {-lsb}
+ 145n {-lsb} 145.2n {fine})
* the pwl current into 1 ohm hands its value to both orders' B sources as a voltage
rextra extra 0 1

* inputs as in calibration, the extra current on inp in order a and on inn in order b
xrp_a vdd inp_a sky130_fd_pr__res_generic_po w=20 l=41.5
xrn_a vdd inn_a sky130_fd_pr__res_generic_po w=20 l=41.5
xcp_a inp_a 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn_a inn_a 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
bcp_a inp_a 0 i = {cell} + v(extra)
icn_a inn_a 0 {cell}
xclk_a clk_src 0 0 vdd vdd clk_a sky130_fd_sc_hd__buf_1
xbusy_a busy_src 0 0 vdd vdd busy_a sky130_fd_sc_hd__buf_1
ibias_a vdd vbn_a 50u
xdiode_a vbn_a vbn_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa inp_a inn_a clk_a busy_a cmp_a vbn_a vdd 0 cal_cmp
xlogic_a cmp_a 0 0 vdd vdd read_a sky130_fd_sc_hd__buf_1

xrp_b vdd inp_b sky130_fd_pr__res_generic_po w=20 l=41.5
xrn_b vdd inn_b sky130_fd_pr__res_generic_po w=20 l=41.5
xcp_b inp_b 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn_b inn_b 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
icp_b inp_b 0 {cell}
bcn_b inn_b 0 i = {cell} + v(extra)
xclk_b clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_1
xbusy_b busy_src 0 0 vdd vdd busy_b sky130_fd_sc_hd__buf_1
ibias_b vdd vbn_b 50u
xdiode_b vbn_b vbn_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb inp_b inn_b clk_b busy_b cmp_b vbn_b vdd 0 cal_cmp
xlogic_b cmp_b 0 0 vdd vdd read_b sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(clk_a) v(clk_b) v(cmp_a) v(cmp_b) v(read_a) v(read_b)
tran 20p 170n

meas tran supply find v(vdd) at=1n
let half = supply / 2

* cmp is high when inp carries more current, so order a wants it high after a positive extra
* current and order b low. Step k is read at rising edge k + 2, and the odd steps are the small ones.
let sign = vector(8) * 0
let sign[0] = 1
let sign[1] = -1
let sign[2] = -1
let sign[3] = 1
let sign[4] = 1
let sign[5] = -1
let sign[6] = -1
let sign[7] = 1
let worst = supply
let pin_worst = supply
let large_worst = supply
let wrong = 0
let small = 1
let step = 0
while step < 8
  let edge = step + 2
  let wanted = sign[step]
  meas tran at_a when v(clk_a)=$&half rise=$&edge
  meas tran read_level_a find v(read_a) at=$&at_a
  meas tran pin_level_a find v(cmp_a) at=$&at_a
  meas tran at_b when v(clk_b)=$&half rise=$&edge
  meas tran read_level_b find v(read_b) at=$&at_b
  meas tran pin_level_b find v(cmp_b) at=$&at_b
  let read_margin_a = (read_level_a - half) * wanted
  let read_margin_b = (half - read_level_b) * wanted
  let pin_margin_a = (pin_level_a - half) * wanted
  let pin_margin_b = (half - pin_level_b) * wanted
  let least = read_margin_a
  if read_margin_b < least
    let least = read_margin_b
  end
  let pin_least = pin_margin_a
  if pin_margin_b < pin_least
    let pin_least = pin_margin_b
  end
  if least < 0
    let wrong = wrong + 1
    echo "wrong decision at step $&step"
  end
  let small = 1 - small
  if small = 1
    if least < worst
      let worst = least
    end
    if pin_least < pin_worst
      let pin_worst = pin_least
    end
  else
    if least < large_worst
      let large_worst = least
    end
  end
  let step = step + 1
end

echo "margin_v = $&worst"
echo "pin_margin_v = $&pin_worst"
echo "large_margin_v = $&large_worst"
echo "wrong_decisions = $&wrong"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc

.end
