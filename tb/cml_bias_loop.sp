cml_bias_loop: loop gain of the CML bias, opened between its replica and its amplifier's input

.include design/spice/wire_loads.spice

vdd vdd 0 {vdd}

* reference current
iref vdd iref 100u
rref vdd iref 1meg
cref vdd iref 0.2p
xbias iref vbn_cs vbn_trim vbn_cml vbn_cmp vdd 0 bias_gen
.nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn_cml)=0.95 v(vbn_cmp)=0.9
+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65
+ v(rep)=0.8 v(sense)=0.8 v(xcmlbias.gate)=0.75 v(xcmlbias.load)=0.95 v(xcmlbias.tail)=0.15

* the loop is broken where the level above ties sense to rep, with a series voltage and then a
* shunt current injected there and combined into the loop gain
xcmlbias vbn_cmp rep sense vbn_cml vdd 0 cml_bias
xw_cml vbn_cml 0 wire_met2 length=800
vinj sense rep dc 0 ac 1
iinj 0 sense dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
echo "rep_v = $&v(rep)"
echo "vbn_cml_v = $&v(vbn_cml)"
ac dec 40 1k 10g
wrdata loop_voltage.txt v(rep) v(sense)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
wrdata loop_current.txt i(vinj)
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
