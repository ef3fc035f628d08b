* core device: threshold from the steepest point of sqrt(Id) against Vg, at a fixed source, drain at vdd
.include corner.inc
.include params.inc
.csparam vs_c={vs}

vg g 0 dc 0.8
vd d 0 dc {vdd}
vs s 0 dc {vs}
xm d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0

.control
set numdgt=10
dc vg 0 1.4 1m
let root = sqrt(abs(i(vd)))
let slope = deriv(root)
meas dc slope_max max slope
* an exact match of the maximum can fall between samples, so the first rise past 0.9999 of it is taken
let target = slope_max * 0.9999
meas dc vg_steep find v(g) when slope=$&target rise=1
meas dc root_steep find root at=vg_steep
let vth_extrapolated = vg_steep - root_steep/slope_max - vs_c
print vth_extrapolated
.endc
.end
