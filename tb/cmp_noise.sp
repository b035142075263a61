* cal_cmp noise at its calibration bias, an estimate from .noise

vsup vdd 0 {vdd}

* inputs as in calibration
vin vdd loadp dc 0 ac 1
xrloadp loadp inp sky130_fd_pr__res_generic_po w=20 l=41.5
xrloadn vdd inn sky130_fd_pr__res_generic_po w=20 l=41.5
xcfiltp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfiltn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
icellp inp 0 0.5m
icelln inn 0 0.5m

* dc 0 holds clk_cal low so that the latch evaluates what the preamp drives, and the pulse serves the transient
vclk clk_cal 0 dc 0 pulse({vdd} 0 2n 50p 50p 20n 40n)
vbusy cal_busy 0 {vdd}

ibias vdd vbn 50u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut inp inn clk_cal cal_busy cmp vbn vdd 0 cal_cmp

* noiseless bench clamps, open (1 Tohm) in the transient and 1 ohm to vdd in the small-signal runs,
* hold the latch just after its strobe rises (tail on, input pair saturated, outputs precharged)
vhold hold 0 {vdd}
rhold_p xdut.dp hold 1e12 noisy=0
rhold_m xdut.dm hold 1e12 noisy=0

.control
set wr_singlescale
set wr_vecnames

* integration ends when the outputs' common mode is 0.4 V below vdd, where the latch's lvt pfets
* conduct and regeneration takes over
tran 5p 6n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let turn_on = supply - 0.4
let common = (v(xdut.dp) + v(xdut.dm)) / 2
meas tran strobe_at when v(xdut.strb)=$&half rise=1
meas tran integrated_at when common=$&turn_on fall=1
let integration = integrated_at - strobe_at

alter rhold_p = 1
alter rhold_m = 1
op

ac dec 20 1k 100g
let preamp = mag(v(xdut.lp) - v(xdut.lm))
let latch_gain = mag(v(xdut.dp) - v(xdut.dm)) / preamp
meas ac preamp_gain find preamp at=1k
meas ac preamp_f3 when preamp=0.7071*preamp_gain fall=1

* preamp noise at latch input
noise v(xdut.lp, xdut.lm) vin dec 20 1k 100g
setplot noise1
wrdata preamp_onoise.txt onoise_spectrum

* the latch density S is the clamped output noise less the preamp's at the latch input, and T of
* integration passes a band of 1 / (2 T), so sigma = sqrt(S / (2 T)). The cross-coupled pairs
* count too, because the extracted netlist cannot single out the input pair.
noise v(xdut.dp, xdut.dm) vin dec 20 1k 100g
setplot ac1
let latch_density = (noise3.onoise_spectrum^2 - noise1.onoise_spectrum^2 * latch_gain^2) / latch_gain^2
meas ac latch_density_100m find latch_density at=100e6
let latch_sigma = sqrt(latch_density_100m / (2 * tran1.integration))
let integration_ns = tran1.integration * 1e9
echo "integration_ns = $&integration_ns"
echo "latch_sigma_v = $&latch_sigma"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc

.end
