* one side of the Colpitts core: admittance into the gate, kit device, ideal passives
.include corner.inc
.include params.inc
.csparam f1_c={f1} f2_c={f2} f3_c={f3} f4_c={f4}

* the gate is driven through the drawn gate's resistance; the source current is the admittance
vg g 0 dc {vg} ac 1
rgate g gi {rg}
c1 g c1x {c1}
r1 c1x s {r1}
c2 s c2x {c2}
r2 c2x 0 {r2}

* feed: Le to a current-source node held at AC ground
le s lex {le}
rle lex t {rle}
itail t 0 dc {ids}
ctail t 0 1u
* keeps the source node defined while the device is off in the first iterations
rtie t 0 1meg

* drain network: Ld from the supply, the cross capacitor as 2 CM to ground per side
vsup sup 0 dc {vdd}
ld sup ldx {ld}
rld ldx d {rld}
cd d 0 {cd}

* split = 4 draws the device as four instances of a quarter each, for the kit's per-instance gate resistance
.if (split == 4)
xma d gi s 0 sg13_lv_nmos w={w/4} l={l} ng={ng/4} rfmode={rfmode}
xmb d gi s 0 sg13_lv_nmos w={w/4} l={l} ng={ng/4} rfmode={rfmode}
xmc d gi s 0 sg13_lv_nmos w={w/4} l={l} ng={ng/4} rfmode={rfmode}
xmd d gi s 0 sg13_lv_nmos w={w/4} l={l} ng={ng/4} rfmode={rfmode}
.else
xm d gi s 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif

.control
set numdgt=10
op
let vs_op = v(s)
let id_op = -i(vsup)
print vs_op id_op
ac lin 1 $&f1_c $&f1_c
let y1_re = real(-i(vg))
let y1_im = imag(-i(vg))
print y1_re y1_im
ac lin 1 $&f2_c $&f2_c
let y2_re = real(-i(vg))
let y2_im = imag(-i(vg))
let vd2_re = real(v(d))
let vd2_im = imag(v(d))
print y2_re y2_im vd2_re vd2_im
ac lin 1 $&f3_c $&f3_c
let y3_re = real(-i(vg))
let y3_im = imag(-i(vg))
print y3_re y3_im
ac lin 1 $&f4_c $&f4_c
let y4_re = real(-i(vg))
let y4_im = imag(-i(vg))
print y4_re y4_im
.endc
.end
