* helper device: gate tied to drain in DC at a forced current, the same tie held at a voltage, and drain noise
.include corner.inc
.include params.inc
.csparam vs_c={vs} f_noise_c={f_noise}

* gate and drain on one node, the current forced into it
ib 0 gd dc {ids}
vs s 0 dc {vs}
xm gd gd s 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

* gate and drain on one node held at vhold
vhold h 0 dc {vhold}
vsh sh 0 dc {vs}
xh h h sh 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

* gate and drain held apart at the tied point; hsense turns the drain current into volts (1 V per A)
vgn gn 0 dc 0.8 ac 1
vdn dn 0 dc 0.8
vsn sn 0 dc {vs}
xn dn gn sn 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
hsense sense 0 vdn 1

.control
set numdgt=10
op
let vgs_tied = v(gd) - vs_c
let gm_op = @n.xm.nsg13_lv_nmos[gm]
let gds_op = @n.xm.nsg13_lv_nmos[gds]
let gmb_op = @n.xm.nsg13_lv_nmos[gmb]
let sid_op = @n.xm.nsg13_lv_nmos[sid]
let id_held = -i(vhold)
let vgate = v(gd)
print vgs_tied gm_op gds_op gmb_op sid_op id_held

alter vgn dc = vgate
alter vdn dc = vgate
noise v(sense) vgn lin 1 $&f_noise_c $&f_noise_c
let in_noise = onoise_spectrum
print in_noise
.endc
.end
