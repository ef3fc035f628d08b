* source feed: DC stack of the core device over Le and a current source, a current source alone, and Le to ground
.include corner.inc
.include params.inc
.csparam ids_c={ids} vtail_a_c={vtail_a} vtail_b_c={vtail_b} vdd_c={vdd} half_c={0.4*vdd} top_c={0.5*vdd}

* drains at vdd (the DC drop of Ld is left out), bodies at ground
* (a) Le with its series resistance, then the current source
vcta cta 0 dc 0.9
vda da 0 dc {vdd}
xca da cta sa 0 sg13_lv_nmos w={w_core} l={l_core} ng={ng_core} rfmode={rfmode}
rlea sa ta {r_le}
vgta gta 0 dc 0.6
xta ta gta 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}

* (b) the current source straight at the source
vctb ctb 0 dc 0.9
vdb db 0 dc {vdd}
xcb db ctb sb 0 sg13_lv_nmos w={w_core} l={l_core} ng={ng_core} rfmode={rfmode}
vgtb gtb 0 dc 0.6
xtb sb gtb 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}

* (c) Le to ground, centre tap fixed
vctc ctc 0 dc 0.9
vdc dc 0 dc {vdd}
xcc dc ctc sc 0 sg13_lv_nmos w={w_core} l={l_core} ng={ng_core} rfmode={rfmode}
rlec sc 0 {r_le}

* one current source per stack with its drain held, for the gate voltage and the 5 % point
vgra gra 0 dc 0.6
vdra dra 0 dc {vtail_a}
xra dra gra 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}
vgrb grb 0 dc 0.6
vdrb drb 0 dc {vtail_b}
xrb drb grb 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}

.control
set numdgt=10

* current-source gate for ids at the drain voltage the replica holds
dc vgra 0 1.6 1m
meas dc vg_tail_a find v(gra) when i(vdra)=-$&ids_c
alter vgta dc = vg_tail_a
alter vgra dc = vg_tail_a
dc vgrb 0 1.6 1m
meas dc vg_tail_b find v(grb) when i(vdrb)=-$&ids_c
alter vgtb dc = vg_tail_b
alter vgrb dc = vg_tail_b

* 5 % point: the drain voltage where the current falls 5 % below the saturated
* line through 0.4 vdd and 0.5 vdd, so that output conductance is not counted as loss
dc vdra 0 $&vdd_c 0.5m
meas dc isat_half_a find i(vdra) at=$&half_c
meas dc isat_top_a find i(vdra) at=$&top_c
let line_a = isat_top_a + (isat_top_a - isat_half_a)/(top_c - half_c)*(v(dra) - top_c)
let ratio_a = i(vdra)/line_a
meas dc vds5_a find v(dra) when ratio_a=0.95 cross=1
dc vdrb 0 $&vdd_c 0.5m
meas dc isat_half_b find i(vdrb) at=$&half_c
meas dc isat_top_b find i(vdrb) at=$&top_c
let line_b = isat_top_b + (isat_top_b - isat_half_b)/(top_c - half_c)*(v(drb) - top_c)
let ratio_b = i(vdrb)/line_b
meas dc vds5_b find v(drb) when ratio_b=0.95 cross=1

* centre tap: the replica's job in (a) and (b), the current in (c)
dc vcta 0 2 1m
meas dc vct_a find v(cta) when v(ta)=$&vtail_a_c
alter vcta dc = vct_a
dc vctb 0 2 1m
meas dc vct_b find v(ctb) when v(sb)=$&vtail_b_c
alter vctb dc = vct_b
dc vctc 0 2 1m
meas dc vct_c find v(ctc) when i(vdc)=-$&ids_c
alter vctc dc = vct_c

op
let vs_a = v(sa)
let vds_tail_a = v(ta)
let id_a = -i(vda)
let vth_a = @n.xca.nsg13_lv_nmos[vth]
let gm_a = @n.xca.nsg13_lv_nmos[gm]
let gmb_a = @n.xca.nsg13_lv_nmos[gmb]
let gds_a = @n.xca.nsg13_lv_nmos[gds]
let vdsat_a = @n.xta.nsg13_lv_nmos[vdss]
print vs_a vds_tail_a id_a vth_a gm_a gmb_a gds_a vdsat_a

let vs_b = v(sb)
let id_b = -i(vdb)
let vth_b = @n.xcb.nsg13_lv_nmos[vth]
let gm_b = @n.xcb.nsg13_lv_nmos[gm]
let gmb_b = @n.xcb.nsg13_lv_nmos[gmb]
let gds_b = @n.xcb.nsg13_lv_nmos[gds]
let vdsat_b = @n.xtb.nsg13_lv_nmos[vdss]
print vs_b id_b vth_b gm_b gmb_b gds_b vdsat_b

let vs_c = v(sc)
let id_c = -i(vdc)
let vth_c = @n.xcc.nsg13_lv_nmos[vth]
let gm_c = @n.xcc.nsg13_lv_nmos[gm]
let gmb_c = @n.xcc.nsg13_lv_nmos[gmb]
let gds_c = @n.xcc.nsg13_lv_nmos[gds]
print vs_c id_c vth_c gm_c gmb_c gds_c
.endc
.end
