* inversion-mode varactor: fundamental of the gate current under a sinusoidal swing, one copy per vtune point
.include corner.inc
.include params.inc
.csparam f_c={f} amplitude_c={amplitude} npoints_c={npoints} steps_c={steps} cycles_c={cycles} kept_c={kept}

* Gate swung about vgate from its own source, vtune on drain and source, body at ground.
* Unused points are left out by .if, but vt0 to vt24 must all be set.
vt0 t0 0 dc {vt0}
vg0 g0 0 dc {vgate} sin({vgate} {amplitude} {f})
x0 t0 g0 t0 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.if (npoints > 1)
vt1 t1 0 dc {vt1}
vg1 g1 0 dc {vgate} sin({vgate} {amplitude} {f})
x1 t1 g1 t1 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 2)
vt2 t2 0 dc {vt2}
vg2 g2 0 dc {vgate} sin({vgate} {amplitude} {f})
x2 t2 g2 t2 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 3)
vt3 t3 0 dc {vt3}
vg3 g3 0 dc {vgate} sin({vgate} {amplitude} {f})
x3 t3 g3 t3 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 4)
vt4 t4 0 dc {vt4}
vg4 g4 0 dc {vgate} sin({vgate} {amplitude} {f})
x4 t4 g4 t4 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 5)
vt5 t5 0 dc {vt5}
vg5 g5 0 dc {vgate} sin({vgate} {amplitude} {f})
x5 t5 g5 t5 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 6)
vt6 t6 0 dc {vt6}
vg6 g6 0 dc {vgate} sin({vgate} {amplitude} {f})
x6 t6 g6 t6 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 7)
vt7 t7 0 dc {vt7}
vg7 g7 0 dc {vgate} sin({vgate} {amplitude} {f})
x7 t7 g7 t7 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 8)
vt8 t8 0 dc {vt8}
vg8 g8 0 dc {vgate} sin({vgate} {amplitude} {f})
x8 t8 g8 t8 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 9)
vt9 t9 0 dc {vt9}
vg9 g9 0 dc {vgate} sin({vgate} {amplitude} {f})
x9 t9 g9 t9 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 10)
vt10 t10 0 dc {vt10}
vg10 g10 0 dc {vgate} sin({vgate} {amplitude} {f})
x10 t10 g10 t10 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 11)
vt11 t11 0 dc {vt11}
vg11 g11 0 dc {vgate} sin({vgate} {amplitude} {f})
x11 t11 g11 t11 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 12)
vt12 t12 0 dc {vt12}
vg12 g12 0 dc {vgate} sin({vgate} {amplitude} {f})
x12 t12 g12 t12 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 13)
vt13 t13 0 dc {vt13}
vg13 g13 0 dc {vgate} sin({vgate} {amplitude} {f})
x13 t13 g13 t13 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 14)
vt14 t14 0 dc {vt14}
vg14 g14 0 dc {vgate} sin({vgate} {amplitude} {f})
x14 t14 g14 t14 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 15)
vt15 t15 0 dc {vt15}
vg15 g15 0 dc {vgate} sin({vgate} {amplitude} {f})
x15 t15 g15 t15 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 16)
vt16 t16 0 dc {vt16}
vg16 g16 0 dc {vgate} sin({vgate} {amplitude} {f})
x16 t16 g16 t16 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 17)
vt17 t17 0 dc {vt17}
vg17 g17 0 dc {vgate} sin({vgate} {amplitude} {f})
x17 t17 g17 t17 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 18)
vt18 t18 0 dc {vt18}
vg18 g18 0 dc {vgate} sin({vgate} {amplitude} {f})
x18 t18 g18 t18 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 19)
vt19 t19 0 dc {vt19}
vg19 g19 0 dc {vgate} sin({vgate} {amplitude} {f})
x19 t19 g19 t19 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 20)
vt20 t20 0 dc {vt20}
vg20 g20 0 dc {vgate} sin({vgate} {amplitude} {f})
x20 t20 g20 t20 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 21)
vt21 t21 0 dc {vt21}
vg21 g21 0 dc {vgate} sin({vgate} {amplitude} {f})
x21 t21 g21 t21 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 22)
vt22 t22 0 dc {vt22}
vg22 g22 0 dc {vgate} sin({vgate} {amplitude} {f})
x22 t22 g22 t22 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 23)
vt23 t23 0 dc {vt23}
vg23 g23 0 dc {vgate} sin({vgate} {amplitude} {f})
x23 t23 g23 t23 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif
.if (npoints > 24)
vt24 t24 0 dc {vt24}
vg24 g24 0 dc {vgate} sin({vgate} {amplitude} {f})
x24 t24 g24 t24 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}
.endif

.control
set numdgt=10
let period = 1/f_c
let tstep = period/steps_c
let tstop = cycles_c*period
tran $&tstep $&tstop 0 $&tstep

* resample on the fixed step, then Fourier sums over the last whole cycles
linearize
let phase = 2*pi*f_c*time
let first = (cycles_c - kept_c)*steps_c
let last = cycles_c*steps_c - 1
let k = 0
while k < npoints_c
  let current = -i(vg$&k)
  let quadrature = current*cos(phase)
  let inphase = current*sin(phase)
  let cos_part$&k = 2*mean(quadrature[first,last])
  let sin_part$&k = 2*mean(inphase[first,last])
  print cos_part$&k sin_part$&k
  let k = k + 1
end
let samples = length(time)
print samples
.endc
.end
