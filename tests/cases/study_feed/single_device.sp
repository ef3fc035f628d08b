* core device alone: gate-source voltage for a drain current at a fixed source, drain at vdd
.include corner.inc
.include params.inc
.csparam vs_c={vs} ids_c={ids}

vg g 0 dc 0.8
vd d 0 dc {vdd}
vs s 0 dc {vs}
xm d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0

.control
set numdgt=10
dc vg 0 1.6 0.5m
meas dc vg_single find v(g) when i(vd)=-$&ids_c
let vgs_single = vg_single - vs_c
print vgs_single
.endc
.end
