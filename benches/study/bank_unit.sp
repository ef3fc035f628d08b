* bank unit: cmim, switch, cmim between the two tank nodes, bias resistors at the switch pins
.include corner.inc
.include params.inc
.csparam f_c={f} vdd_c={vdd}

vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac 0.5 180
vgon gon 0 dc {vdd}
vgoff goff 0 dc 0
vbon bon 0 dc 0
vboff boff 0 dc {vdd}

* r_extra adds the cmim loss that cap_cmim leaves out, on the tank side of each cmim
.subckt unit p n g bias rf=0
vi p p0 0
rxp p0 p1 {r_extra}
xcp p1 d cap_cmim w={wc} l={lc}
rxn n n1 {r_extra}
xcn n1 s cap_cmim w={wc} l={lc}
xrd d bias 0 rppd w={wb} l={lb}
xrs s bias 0 rppd w={wb} l={lb}
xm d g s 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}
.ends

xu0on p n gon bon unit rf=0
xu0off p n goff boff unit rf=0
xu1on p n gon bon unit rf=1
xu1off p n goff boff unit rf=1

* one bias resistor alone, from a switch pin to its ideal bias source, at each bias
vzon zon 0 dc 0 ac 1
xzon zon bon 0 rppd w={wb} l={lb}
vzoff zoff 0 dc {vdd} ac 1
xzoff zoff boff 0 rppd w={wb} l={lb}
vrdc rdc 0 dc {vdd}
xrdc rdc 0 0 rppd w={wb} l={lb}

.control
set numdgt=10
op
let r_bias_dc = -vdd_c/i(vrdc)
print r_bias_dc

ac lin 1 $&f_c $&f_c
let z0on = (v(p) - v(n))/i(v.xu0on.vi)
let z0off = (v(p) - v(n))/i(v.xu0off.vi)
let z1on = (v(p) - v(n))/i(v.xu1on.vi)
let z1off = (v(p) - v(n))/i(v.xu1off.vi)
let zbon = -1/i(vzon)
let zboff = -1/i(vzoff)
let unit_rf0_on_re = real(z0on)
let unit_rf0_on_im = imag(z0on)
let unit_rf0_off_re = real(z0off)
let unit_rf0_off_im = imag(z0off)
let unit_rf1_on_re = real(z1on)
let unit_rf1_on_im = imag(z1on)
let unit_rf1_off_re = real(z1off)
let unit_rf1_off_im = imag(z1off)
let bias_on_re = real(zbon)
let bias_on_im = imag(zbon)
let bias_off_re = real(zboff)
let bias_off_im = imag(zboff)
print unit_rf0_on_re unit_rf0_on_im unit_rf0_off_re unit_rf0_off_im
print unit_rf1_on_re unit_rf1_on_im unit_rf1_off_re unit_rf1_off_im
print bias_on_re bias_on_im bias_off_re bias_off_im
.endc
.end
