cml_op: operating points of the unit mux and latch

.include design/spice/wire_loads.spice
.include design/spice/cml_latch.spice

* vdd and vss
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* bias generator and CML bias
iref vdd iref 100u
rref vdd iref 1meg
cref vdd iref 0.2p
xbias iref vbn_cs vbn_trim vbn vbn_cmp vdd vss bias_gen
xcmlbias vbn_cmp cml_rep cml_rep vbn vdd vss cml_bias
.nodeset v(vbn_cs)=1.1 v(vbn_trim)=1.1 v(vbn)=0.95 v(vbn_cmp)=0.9
+ v(iref)=1.15 v(xbias.nbias)=0.85 v(xbias.pbias)=0.85 v(xbias.pcas)=0.65
+ v(cml_rep)=0.8 v(xcmlbias.gate)=0.75 v(xcmlbias.load)=0.95 v(xcmlbias.tail)=0.15

* in four 10 ns phases the mux passes a, b, a, b and the latch tracks, holds, tracks, holds while d moves
Vsel_p sel_cp 0 PWL(0 {vdd} 9.9n {vdd} 10n 0 19.9n 0 20n {vdd} 29.9n {vdd} 30n 0)
Vsel_n sel_cn 0 PWL(0 0 9.9n 0 10n {vdd} 19.9n {vdd} 20n 0 29.9n 0 30n {vdd})
Va_p a_cp 0 PWL(0 {vdd} 19.9n {vdd} 20n 0)
Va_n a_cn 0 PWL(0 0 19.9n 0 20n {vdd})
Vd_p d_cp 0 PWL(0 {vdd} 14.9n {vdd} 15n 0 34.9n 0 35n {vdd})
Vd_n d_cn 0 PWL(0 0 14.9n 0 15n {vdd} 34.9n {vdd} 35n 0)

* unit buffer input drivers
xdrv_s sel_cp sel_cn s_p s_n vbn vdd vss cml_buf
xdrv_a a_cp a_cn a_p a_n vbn vdd vss cml_buf
xdrv_b a_cn a_cp b_p b_n vbn vdd vss cml_buf
xdrv_d d_cp d_cn d_p d_n vbn vdd vss cml_buf

* cells under test
xmux a_p a_n b_p b_n s_p s_n mux_p mux_n vbn vdd vss cml_mux
xlat d_p d_n s_p s_n lat_p lat_n vbn vdd vss cml_latch
xload_mux mux_p mux_n load_mux_p load_mux_n vbn vdd vss cml_buf
xload_lat lat_p lat_n load_lat_p load_lat_n vbn vdd vss cml_buf

* currents and vdsat come from replicas on copies of each drawn device's terminal voltages,
* because the extracted cell's devices have no names that a probe can reach
erd_ma1 rd_ma1 0 mux_n 0 1
erg_ma1 rg_ma1 0 a_p 0 1
ers_ma1 rs_ma1 0 xmux.src_a 0 1
xr_ma1 rd_ma1 rg_ma1 rs_ma1 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_ma2 rd_ma2 0 mux_p 0 1
erg_ma2 rg_ma2 0 a_n 0 1
ers_ma2 rs_ma2 0 xmux.src_a 0 1
xr_ma2 rd_ma2 rg_ma2 rs_ma2 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_mb1 rd_mb1 0 mux_n 0 1
erg_mb1 rg_mb1 0 b_p 0 1
ers_mb1 rs_mb1 0 xmux.src_b 0 1
xr_mb1 rd_mb1 rg_mb1 rs_mb1 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_mb2 rd_mb2 0 mux_p 0 1
erg_mb2 rg_mb2 0 b_n 0 1
ers_mb2 rs_mb2 0 xmux.src_b 0 1
xr_mb2 rd_mb2 rg_mb2 rs_mb2 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_ms1 rd_ms1 0 xmux.src_a 0 1
erg_ms1 rg_ms1 0 s_p 0 1
ers_ms1 rs_ms1 0 xmux.tail 0 1
xr_ms1 rd_ms1 rg_ms1 rs_ms1 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_ms2 rd_ms2 0 xmux.src_b 0 1
erg_ms2 rg_ms2 0 s_n 0 1
ers_ms2 rs_ms2 0 xmux.tail 0 1
xr_ms2 rd_ms2 rg_ms2 rs_ms2 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_mt rd_mt 0 xmux.tail 0 1
erg_mt rg_mt 0 vbn 0 1
ers_mt rs_mt 0 0 0 1
xr_mt rd_mt rg_mt rs_mt 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
erd_la1 rd_la1 0 lat_n 0 1
erg_la1 rg_la1 0 d_p 0 1
ers_la1 rs_la1 0 xlat.xmux.src_a 0 1
xr_la1 rd_la1 rg_la1 rs_la1 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_la2 rd_la2 0 lat_p 0 1
erg_la2 rg_la2 0 d_n 0 1
ers_la2 rs_la2 0 xlat.xmux.src_a 0 1
xr_la2 rd_la2 rg_la2 rs_la2 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_lb1 rd_lb1 0 lat_n 0 1
erg_lb1 rg_lb1 0 lat_p 0 1
ers_lb1 rs_lb1 0 xlat.xmux.src_b 0 1
xr_lb1 rd_lb1 rg_lb1 rs_lb1 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_lb2 rd_lb2 0 lat_p 0 1
erg_lb2 rg_lb2 0 lat_n 0 1
ers_lb2 rs_lb2 0 xlat.xmux.src_b 0 1
xr_lb2 rd_lb2 rg_lb2 rs_lb2 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=4 ad=1.015 as=1.522 pd=8.16 ps=12.24
erd_ls1 rd_ls1 0 xlat.xmux.src_a 0 1
erg_ls1 rg_ls1 0 s_p 0 1
ers_ls1 rs_ls1 0 xlat.xmux.tail 0 1
xr_ls1 rd_ls1 rg_ls1 rs_ls1 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_ls2 rd_ls2 0 xlat.xmux.src_b 0 1
erg_ls2 rg_ls2 0 s_n 0 1
ers_ls2 rs_ls2 0 xlat.xmux.tail 0 1
xr_ls2 rd_ls2 rg_ls2 rs_ls2 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
erd_lt rd_lt 0 xlat.xmux.tail 0 1
erg_lt rg_lt 0 vbn 0 1
ers_lt rs_lt 0 0 0 1
xr_lt rd_lt rg_lt rs_lt 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
erd_bt rd_bt 0 xload_mux.tail 0 1
erg_bt rg_bt 0 vbn 0 1
ers_bt rs_bt 0 0 0 1
xr_bt rd_bt rg_bt rs_bt 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2

save v(mux_p) v(mux_n) v(lat_p) v(lat_n) v(xload_mux.tail)
save v(xmux.tail) v(xmux.src_a) v(xmux.src_b)
save @m.xr_ma1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr_ma2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr_mb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr_mb2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr_ms1.msky130_fd_pr__nfet_01v8[id] @m.xr_ms2.msky130_fd_pr__nfet_01v8[id]
save v(xlat.xmux.tail) v(xlat.xmux.src_a) v(xlat.xmux.src_b)
save @m.xr_la1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr_la2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr_lb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xr_lb2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xr_ls1.msky130_fd_pr__nfet_01v8[id] @m.xr_ls2.msky130_fd_pr__nfet_01v8[id]
save @m.xr_mt.msky130_fd_pr__nfet_01v8[id] @m.xr_mt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xr_lt.msky130_fd_pr__nfet_01v8[id] @m.xr_lt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xr_bt.msky130_fd_pr__nfet_01v8[id] @m.xr_bt.msky130_fd_pr__nfet_01v8[vdsat]
tran 20p 40n
linearize

* tail margins from model vdsat
let tail_mux = @m.xr_mt.msky130_fd_pr__nfet_01v8[id]
let margin_mux = v(xmux.tail) - @m.xr_mt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_lat = @m.xr_lt.msky130_fd_pr__nfet_01v8[id]
let margin_lat = v(xlat.xmux.tail) - @m.xr_lt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_buf = @m.xr_bt.msky130_fd_pr__nfet_01v8[id]
let margin_buf = v(xload_mux.tail) - @m.xr_bt.msky130_fd_pr__nfet_01v8[vdsat]

* the smaller current of each stacked pair is its off device
let share_mux = max2(max2(min2(abs(@m.xr_ma1.msky130_fd_pr__nfet_01v8_lvt[id]), abs(@m.xr_ma2.msky130_fd_pr__nfet_01v8_lvt[id])), min2(abs(@m.xr_mb1.msky130_fd_pr__nfet_01v8_lvt[id]), abs(@m.xr_mb2.msky130_fd_pr__nfet_01v8_lvt[id]))), min2(abs(@m.xr_ms1.msky130_fd_pr__nfet_01v8[id]), abs(@m.xr_ms2.msky130_fd_pr__nfet_01v8[id]))) / tail_mux
let select_mux = min2(v(xmux.src_a), v(xmux.src_b)) - v(xmux.tail)
let share_lat = max2(max2(min2(abs(@m.xr_la1.msky130_fd_pr__nfet_01v8_lvt[id]), abs(@m.xr_la2.msky130_fd_pr__nfet_01v8_lvt[id])), min2(abs(@m.xr_lb1.msky130_fd_pr__nfet_01v8_lvt[id]), abs(@m.xr_lb2.msky130_fd_pr__nfet_01v8_lvt[id]))), min2(abs(@m.xr_ls1.msky130_fd_pr__nfet_01v8[id]), abs(@m.xr_ls2.msky130_fd_pr__nfet_01v8[id]))) / tail_lat
let select_lat = min2(v(xlat.xmux.src_a), v(xlat.xmux.src_b)) - v(xlat.xmux.tail)

* settled phase ends
compose mux_high values 1 0 0 1
compose lat_high values 1 1 0 0
let margin = 1
let buf_margin = 1
let share = 0
let select = 1
let swing = 1
let tail = 1
let errors = 0
let k = 0
while k < 4
  let n = 475 + 500 * k
  let margin = min2(margin, min2(margin_mux[n], margin_lat[n]))
  let buf_margin = min2(buf_margin, margin_buf[n])
  let share = max2(share, max2(share_mux[n], share_lat[n]))
  let select = min2(select, min2(select_mux[n], select_lat[n]))
  let tail = min2(tail, min2(tail_mux[n], tail_lat[n]))
  let out_mux = (v(mux_p)[n] - v(mux_n)[n]) * (2 * mux_high[k] - 1)
  let out_lat = (v(lat_p)[n] - v(lat_n)[n]) * (2 * lat_high[k] - 1)
  let swing = min2(swing, min2(out_mux, out_lat))
  echo "swing_v = $&out_mux"
  echo "swing_v = $&out_lat"
  if out_mux < 0.2
    let errors = errors + 1
  end
  if out_lat < 0.2
    let errors = errors + 1
  end
  let k = k + 1
end

let tail_margin_mv = 1000 * margin
let buf_tail_margin_mv = 1000 * buf_margin
let off_share_pct = 100 * share
let select_vds_mv = 1000 * select
let tail_ua = 1e6 * tail
echo "tail_margin_mv = $&tail_margin_mv"
echo "off_share_pct = $&off_share_pct"
echo "buf_tail_margin_mv = $&buf_tail_margin_mv"
echo "select_vds_mv = $&select_vds_mv"
echo "tail_ua = $&tail_ua"
echo "swing_min_v = $&swing"
echo "level_errors = $&errors"
shell python3 $ROOT/tb/ngspice_cpu.py
.endc
.end
