* estimated wire loads between blocks, used until the level that holds a wire is drawn

* minimum-width line capacitance per um
.param cw_met1 = 0.15f
.param cw_met2 = 0.15f
.param cw_met3 = 0.1f

.subckt wire_met1 a vss length=10
c1 a vss {length * cw_met1}
.ends wire_met1

.subckt wire_met2 a vss length=10
c1 a vss {length * cw_met2}
.ends wire_met2

.subckt wire_met3 a vss length=10
c1 a vss {length * cw_met3}
.ends wire_met3
