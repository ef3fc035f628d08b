* helper pair: two kit devices cross-coupled across a and b, driven in differential mode, per-side admittance
.include corner.inc
.include params.inc
.csparam f_first_c={f_first} f_last_c={f_last}

* a and b at the centre tap's DC level, half a volt of AC each in opposite phase
va a 0 dc {vct} ac 0.5
vb b 0 dc {vct} ac 0.5 180
* each gate through rgate: the drawn gate, less the rf model's own RGO where it is taken out
rga b ga {rgate}
rgb a gb {rgate}
xa a ga cs 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
xb b gb cs 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

* the helper's own tail, and a large capacitor on the common source
itail cs 0 dc {2*ids}
ccs cs 0 1u

.control
set numdgt=10
op
let vs_op = v(cs)
let id_a = -i(va)
let id_b = -i(vb)
print vs_op id_a id_b

* one frequency per analysis, because the vectors of one plot are gone after the next
ac lin 1 $&f_first_c $&f_first_c
let ya1_re = real(-i(va) / 0.5)
let ya1_im = imag(-i(va) / 0.5)
let yb1_re = real(i(vb) / 0.5)
let yb1_im = imag(i(vb) / 0.5)
print ya1_re ya1_im yb1_re yb1_im

ac lin 1 $&f_last_c $&f_last_c
let ya2_re = real(-i(va) / 0.5)
let ya2_im = imag(-i(va) / 0.5)
let yb2_re = real(i(vb) / 0.5)
let yb2_im = imag(i(vb) / 0.5)
print ya2_re ya2_im yb2_re yb2_im
.endc
.end
