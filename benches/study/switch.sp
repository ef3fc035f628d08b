* switch: sg13_lv_nmos between two cmims and with its source grounded, on and off, rfmode 0 and 1
.include corner.inc
.include params.inc
.csparam f_c={f}

* every drive, gate and bias node is an ideal source, so the copies below do not load each other
vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac 0.5 180
vgon gon 0 dc {vdd}
vgoff goff 0 dc 0
vbon bon 0 dc 0
vboff boff 0 dc {vdd}

* a copy with its gate through -rgo cancels the model's RGO, which sits in series with the gate;
* each copy has its own resistor, because a shared one would carry the gate currents of both
rflgon gon gflon {-rgo}
rflgoff goff gfloff {-rgo}
rgrgon gon ggron {-rgo}
rgrgoff goff ggroff {-rgo}

* the current probes sit at the switch pins, so the bias resistors are not part of the figure
.subckt floating p n g bias rf=0
xcp p d cap_cmim w={wc} l={lc}
xcn n s cap_cmim w={wc} l={lc}
xrd d bias 0 rppd w={wb} l={lb}
xrs s bias 0 rppd w={wb} l={lb}
vd d dd 0
vs s ss 0
xm dd g ss 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}
.ends

.subckt grounded p g bias rf=0
xcp p d cap_cmim w={wc} l={lc}
xrd d bias 0 rppd w={wb} l={lb}
vd d dd 0
xm dd g 0 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}
.ends

xfl0on p n gon bon floating rf=0
xfl0off p n goff boff floating rf=0
xfl1on p n gon bon floating rf=1
xfl1off p n goff boff floating rf=1
xflgon p n gflon bon floating rf=1
xflgoff p n gfloff boff floating rf=1

xgr0on p gon bon grounded rf=0
xgr0off p goff boff grounded rf=0
xgr1on p gon bon grounded rf=1
xgr1off p goff boff grounded rf=1
xgrgon p ggron bon grounded rf=1
xgrgoff p ggroff boff grounded rf=1

* gate input of an on switch with drain and source held, to show the -rgo copy removes exactly rgo
vgi1 gi1 0 dc {vdd} ac 1
xgi1 0 gi1 0 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode=1
vgig gig 0 dc {vdd} ac 1
rgig gig gig2 {-rgo}
xgig 0 gig2 0 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode=1

.control
set numdgt=10
op
let vd_on = v(xfl0on.d)
let vd_off = v(xfl0off.d)
print vd_on vd_off

ac lin 1 $&f_c $&f_c

* floating: differential impedance from the mean of the drain and source currents
let zfl0on = (v(xfl0on.d) - v(xfl0on.s)) / ((i(v.xfl0on.vd) - i(v.xfl0on.vs))/2)
let zfl0off = (v(xfl0off.d) - v(xfl0off.s)) / ((i(v.xfl0off.vd) - i(v.xfl0off.vs))/2)
let zfl1on = (v(xfl1on.d) - v(xfl1on.s)) / ((i(v.xfl1on.vd) - i(v.xfl1on.vs))/2)
let zfl1off = (v(xfl1off.d) - v(xfl1off.s)) / ((i(v.xfl1off.vd) - i(v.xfl1off.vs))/2)
let zflgon = (v(xflgon.d) - v(xflgon.s)) / ((i(v.xflgon.vd) - i(v.xflgon.vs))/2)
let zflgoff = (v(xflgoff.d) - v(xflgoff.s)) / ((i(v.xflgoff.vd) - i(v.xflgoff.vs))/2)

* grounded: drain to ground
let zgr0on = v(xgr0on.d) / i(v.xgr0on.vd)
let zgr0off = v(xgr0off.d) / i(v.xgr0off.vd)
let zgr1on = v(xgr1on.d) / i(v.xgr1on.vd)
let zgr1off = v(xgr1off.d) / i(v.xgr1off.vd)
let zgrgon = v(xgrgon.d) / i(v.xgrgon.vd)
let zgrgoff = v(xgrgoff.d) / i(v.xgrgoff.vd)

let fl_rf0_on_re = real(zfl0on)
let fl_rf0_on_im = imag(zfl0on)
let fl_rf0_off_re = real(zfl0off)
let fl_rf0_off_im = imag(zfl0off)
let fl_rf1_on_re = real(zfl1on)
let fl_rf1_on_im = imag(zfl1on)
let fl_rf1_off_re = real(zfl1off)
let fl_rf1_off_im = imag(zfl1off)
let fl_norgo_on_re = real(zflgon)
let fl_norgo_on_im = imag(zflgon)
let fl_norgo_off_re = real(zflgoff)
let fl_norgo_off_im = imag(zflgoff)
print fl_rf0_on_re fl_rf0_on_im fl_rf0_off_re fl_rf0_off_im
print fl_rf1_on_re fl_rf1_on_im fl_rf1_off_re fl_rf1_off_im
print fl_norgo_on_re fl_norgo_on_im fl_norgo_off_re fl_norgo_off_im

let gr_rf0_on_re = real(zgr0on)
let gr_rf0_on_im = imag(zgr0on)
let gr_rf0_off_re = real(zgr0off)
let gr_rf0_off_im = imag(zgr0off)
let gr_rf1_on_re = real(zgr1on)
let gr_rf1_on_im = imag(zgr1on)
let gr_rf1_off_re = real(zgr1off)
let gr_rf1_off_im = imag(zgr1off)
let gr_norgo_on_re = real(zgrgon)
let gr_norgo_on_im = imag(zgrgon)
let gr_norgo_off_re = real(zgrgoff)
let gr_norgo_off_im = imag(zgrgoff)
print gr_rf0_on_re gr_rf0_on_im gr_rf0_off_re gr_rf0_off_im
print gr_rf1_on_re gr_rf1_on_im gr_rf1_off_re gr_rf1_off_im
print gr_norgo_on_re gr_norgo_on_im gr_norgo_off_re gr_norgo_off_im

let gate_rf1_re = real(-1/i(vgi1))
let gate_norgo_re = real(-1/i(vgig))
print gate_rf1_re gate_norgo_re
.endc
.end
