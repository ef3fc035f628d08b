* helper bias bench that stops before its noise figure
.include corner.inc
.include params.inc
.csparam vs_c={vs}

ib 0 gd dc {ids}
vs s 0 dc {vs}
xm gd gd s 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

.control
set numdgt=10
op
let vgs_tied = v(gd) - vs_c
let gm_op = @n.xm.nsg13_lv_nmos[gm]
let gds_op = @n.xm.nsg13_lv_nmos[gds]
let gmb_op = @n.xm.nsg13_lv_nmos[gmb]
let sid_op = @n.xm.nsg13_lv_nmos[sid]
let id_held = 0
print vgs_tied gm_op gds_op gmb_op sid_op id_held
.endc
.end
