* inversion-mode varactor: small-signal gate admittance at one frequency, one copy per grid point
.include corner.inc
.include params.inc
.csparam f_c={f} npoints_c={npoints}

* Each point has its own gate and vtune sources, body at ground.
* a: rfmode=0, b: rfmode=1, h: rfmode=1 as two halves of ng/2 fingers, which halves RGO
* because RGO is fixed per instance. Unused points are left out by .if, but ngspice
* still substitutes their parameters, so vg0 to vg24 and vt0 to vt24 must all be set.
vt0 t0 0 dc {vt0}
va0 a0 0 dc {vg0} ac 1
xa0 t0 a0 t0 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb0 b0 0 dc {vg0} ac 1
xb0 t0 b0 t0 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh0 h0 0 dc {vg0} ac 1
xh0a t0 h0 t0 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh0b t0 h0 t0 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.if (npoints > 1)
vt1 t1 0 dc {vt1}
va1 a1 0 dc {vg1} ac 1
xa1 t1 a1 t1 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb1 b1 0 dc {vg1} ac 1
xb1 t1 b1 t1 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh1 h1 0 dc {vg1} ac 1
xh1a t1 h1 t1 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh1b t1 h1 t1 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 2)
vt2 t2 0 dc {vt2}
va2 a2 0 dc {vg2} ac 1
xa2 t2 a2 t2 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb2 b2 0 dc {vg2} ac 1
xb2 t2 b2 t2 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh2 h2 0 dc {vg2} ac 1
xh2a t2 h2 t2 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh2b t2 h2 t2 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 3)
vt3 t3 0 dc {vt3}
va3 a3 0 dc {vg3} ac 1
xa3 t3 a3 t3 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb3 b3 0 dc {vg3} ac 1
xb3 t3 b3 t3 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh3 h3 0 dc {vg3} ac 1
xh3a t3 h3 t3 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh3b t3 h3 t3 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 4)
vt4 t4 0 dc {vt4}
va4 a4 0 dc {vg4} ac 1
xa4 t4 a4 t4 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb4 b4 0 dc {vg4} ac 1
xb4 t4 b4 t4 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh4 h4 0 dc {vg4} ac 1
xh4a t4 h4 t4 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh4b t4 h4 t4 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 5)
vt5 t5 0 dc {vt5}
va5 a5 0 dc {vg5} ac 1
xa5 t5 a5 t5 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb5 b5 0 dc {vg5} ac 1
xb5 t5 b5 t5 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh5 h5 0 dc {vg5} ac 1
xh5a t5 h5 t5 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh5b t5 h5 t5 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 6)
vt6 t6 0 dc {vt6}
va6 a6 0 dc {vg6} ac 1
xa6 t6 a6 t6 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb6 b6 0 dc {vg6} ac 1
xb6 t6 b6 t6 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh6 h6 0 dc {vg6} ac 1
xh6a t6 h6 t6 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh6b t6 h6 t6 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 7)
vt7 t7 0 dc {vt7}
va7 a7 0 dc {vg7} ac 1
xa7 t7 a7 t7 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb7 b7 0 dc {vg7} ac 1
xb7 t7 b7 t7 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh7 h7 0 dc {vg7} ac 1
xh7a t7 h7 t7 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh7b t7 h7 t7 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 8)
vt8 t8 0 dc {vt8}
va8 a8 0 dc {vg8} ac 1
xa8 t8 a8 t8 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb8 b8 0 dc {vg8} ac 1
xb8 t8 b8 t8 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh8 h8 0 dc {vg8} ac 1
xh8a t8 h8 t8 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh8b t8 h8 t8 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 9)
vt9 t9 0 dc {vt9}
va9 a9 0 dc {vg9} ac 1
xa9 t9 a9 t9 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb9 b9 0 dc {vg9} ac 1
xb9 t9 b9 t9 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh9 h9 0 dc {vg9} ac 1
xh9a t9 h9 t9 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh9b t9 h9 t9 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 10)
vt10 t10 0 dc {vt10}
va10 a10 0 dc {vg10} ac 1
xa10 t10 a10 t10 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb10 b10 0 dc {vg10} ac 1
xb10 t10 b10 t10 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh10 h10 0 dc {vg10} ac 1
xh10a t10 h10 t10 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh10b t10 h10 t10 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 11)
vt11 t11 0 dc {vt11}
va11 a11 0 dc {vg11} ac 1
xa11 t11 a11 t11 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb11 b11 0 dc {vg11} ac 1
xb11 t11 b11 t11 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh11 h11 0 dc {vg11} ac 1
xh11a t11 h11 t11 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh11b t11 h11 t11 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 12)
vt12 t12 0 dc {vt12}
va12 a12 0 dc {vg12} ac 1
xa12 t12 a12 t12 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb12 b12 0 dc {vg12} ac 1
xb12 t12 b12 t12 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh12 h12 0 dc {vg12} ac 1
xh12a t12 h12 t12 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh12b t12 h12 t12 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 13)
vt13 t13 0 dc {vt13}
va13 a13 0 dc {vg13} ac 1
xa13 t13 a13 t13 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb13 b13 0 dc {vg13} ac 1
xb13 t13 b13 t13 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh13 h13 0 dc {vg13} ac 1
xh13a t13 h13 t13 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh13b t13 h13 t13 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 14)
vt14 t14 0 dc {vt14}
va14 a14 0 dc {vg14} ac 1
xa14 t14 a14 t14 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb14 b14 0 dc {vg14} ac 1
xb14 t14 b14 t14 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh14 h14 0 dc {vg14} ac 1
xh14a t14 h14 t14 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh14b t14 h14 t14 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 15)
vt15 t15 0 dc {vt15}
va15 a15 0 dc {vg15} ac 1
xa15 t15 a15 t15 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb15 b15 0 dc {vg15} ac 1
xb15 t15 b15 t15 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh15 h15 0 dc {vg15} ac 1
xh15a t15 h15 t15 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh15b t15 h15 t15 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 16)
vt16 t16 0 dc {vt16}
va16 a16 0 dc {vg16} ac 1
xa16 t16 a16 t16 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb16 b16 0 dc {vg16} ac 1
xb16 t16 b16 t16 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh16 h16 0 dc {vg16} ac 1
xh16a t16 h16 t16 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh16b t16 h16 t16 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 17)
vt17 t17 0 dc {vt17}
va17 a17 0 dc {vg17} ac 1
xa17 t17 a17 t17 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb17 b17 0 dc {vg17} ac 1
xb17 t17 b17 t17 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh17 h17 0 dc {vg17} ac 1
xh17a t17 h17 t17 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh17b t17 h17 t17 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 18)
vt18 t18 0 dc {vt18}
va18 a18 0 dc {vg18} ac 1
xa18 t18 a18 t18 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb18 b18 0 dc {vg18} ac 1
xb18 t18 b18 t18 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh18 h18 0 dc {vg18} ac 1
xh18a t18 h18 t18 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh18b t18 h18 t18 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 19)
vt19 t19 0 dc {vt19}
va19 a19 0 dc {vg19} ac 1
xa19 t19 a19 t19 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb19 b19 0 dc {vg19} ac 1
xb19 t19 b19 t19 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh19 h19 0 dc {vg19} ac 1
xh19a t19 h19 t19 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh19b t19 h19 t19 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 20)
vt20 t20 0 dc {vt20}
va20 a20 0 dc {vg20} ac 1
xa20 t20 a20 t20 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb20 b20 0 dc {vg20} ac 1
xb20 t20 b20 t20 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh20 h20 0 dc {vg20} ac 1
xh20a t20 h20 t20 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh20b t20 h20 t20 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 21)
vt21 t21 0 dc {vt21}
va21 a21 0 dc {vg21} ac 1
xa21 t21 a21 t21 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb21 b21 0 dc {vg21} ac 1
xb21 t21 b21 t21 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh21 h21 0 dc {vg21} ac 1
xh21a t21 h21 t21 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh21b t21 h21 t21 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 22)
vt22 t22 0 dc {vt22}
va22 a22 0 dc {vg22} ac 1
xa22 t22 a22 t22 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb22 b22 0 dc {vg22} ac 1
xb22 t22 b22 t22 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh22 h22 0 dc {vg22} ac 1
xh22a t22 h22 t22 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh22b t22 h22 t22 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 23)
vt23 t23 0 dc {vt23}
va23 a23 0 dc {vg23} ac 1
xa23 t23 a23 t23 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb23 b23 0 dc {vg23} ac 1
xb23 t23 b23 t23 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh23 h23 0 dc {vg23} ac 1
xh23a t23 h23 t23 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh23b t23 h23 t23 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif
.if (npoints > 24)
vt24 t24 0 dc {vt24}
va24 a24 0 dc {vg24} ac 1
xa24 t24 a24 t24 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=0
vb24 b24 0 dc {vg24} ac 1
xb24 t24 b24 t24 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode=1
vh24 h24 0 dc {vg24} ac 1
xh24a t24 h24 t24 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
xh24b t24 h24 t24 0 sg13_lv_nmos w={w/2} l={l} ng={ng/2} rfmode=1
.endif

.control
set numdgt=10
ac lin 1 $&f_c $&f_c
let k = 0
while k < npoints_c
  let ya_re$&k = real(-i(va$&k))
  let ya_im$&k = imag(-i(va$&k))
  let yb_re$&k = real(-i(vb$&k))
  let yb_im$&k = imag(-i(vb$&k))
  let yh_re$&k = real(-i(vh$&k))
  let yh_im$&k = imag(-i(vh$&k))
  print ya_re$&k ya_im$&k yb_re$&k yb_im$&k yh_re$&k yh_im$&k
  let k = k + 1
end
.endc
.end
