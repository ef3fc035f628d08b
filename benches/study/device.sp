* core device: bias for a drain current at a fixed source and drain voltage, then its Y matrix
.include corner.inc
.include params.inc
.csparam vs_c={vs} ids_c={ids} f_low_c={f_low} f_first_c={f_first} f_last_c={f_last} points_c={points}

* body at ground; one copy per driven terminal, each terminal held by a source
* rgate in front of each gate; a negative value takes the rf model's own gate resistance out
vg0 g0 0 dc 0.8
vd0 d0 0 dc {vd}
vs0 s0 0 dc {vs}
rg0 g0 gi0 {rgate}
xm0 d0 gi0 s0 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

vgg gg 0 dc 0.8 ac 1
vdg dg 0 dc {vd}
vsg sg 0 dc {vs}
rgg gg gig {rgate}
xmg dg gig sg 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

vgd gd 0 dc 0.8
vdd dd 0 dc {vd} ac 1
vsd sd 0 dc {vs}
rgd gd gid {rgate}
xmd dd gid sd 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

vgs gs 0 dc 0.8
vds ds 0 dc {vd}
vss ss 0 dc {vs} ac 1
rgs gs gis {rgate}
xms ds gis ss 0 sg13_lv_nmos w={w} l={l} ng={ng} rfmode={rfmode}

.control
set numdgt=10
* gate voltage for the drain current
dc vg0 0 1.4 0.5m
meas dc vg_bias find v(g0) when i(vd0)=-$&ids_c
let vgate = vg_bias
alter vg0 dc = vgate
alter vgg dc = vgate
alter vgd dc = vgate
alter vgs dc = vgate
let vgs_bias = vgate - vs_c
print vgs_bias
op
let id_bias = -i(vd0)
print id_bias

* Y at a low frequency for G, then on the study grid from f_first to f_last
ac lin 1 $&f_low_c $&f_low_c
let l_gg = -i(vgg)
let l_gd = -i(vgd)
let l_gs = -i(vgs)
let l_dg = -i(vdg)
let l_dd = -i(vdd)
let l_ds = -i(vds)
let l_sg = -i(vsg)
let l_sd = -i(vsd)
let l_ss = -i(vss)
let lgg_re = real(l_gg)
let lgg_im = imag(l_gg)
let lgd_re = real(l_gd)
let lgd_im = imag(l_gd)
let lgs_re = real(l_gs)
let lgs_im = imag(l_gs)
let ldg_re = real(l_dg)
let ldg_im = imag(l_dg)
let ldd_re = real(l_dd)
let ldd_im = imag(l_dd)
let lds_re = real(l_ds)
let lds_im = imag(l_ds)
let lsg_re = real(l_sg)
let lsg_im = imag(l_sg)
let lsd_re = real(l_sd)
let lsd_im = imag(l_sd)
let lss_re = real(l_ss)
let lss_im = imag(l_ss)
print lgg_re lgg_im lgd_re lgd_im lgs_re lgs_im
print ldg_re ldg_im ldd_re ldd_im lds_re lds_im
print lsg_re lsg_im lsd_re lsd_im lss_re lss_im

ac lin $&points_c $&f_first_c $&f_last_c
let gg_re = real(-i(vgg))
let gg_im = imag(-i(vgg))
let gd_re = real(-i(vgd))
let gd_im = imag(-i(vgd))
let gs_re = real(-i(vgs))
let gs_im = imag(-i(vgs))
let dg_re = real(-i(vdg))
let dg_im = imag(-i(vdg))
let dd_re = real(-i(vdd))
let dd_im = imag(-i(vdd))
let ds_re = real(-i(vds))
let ds_im = imag(-i(vds))
let sg_re = real(-i(vsg))
let sg_im = imag(-i(vsg))
let sd_re = real(-i(vsd))
let sd_im = imag(-i(vsd))
let ss_re = real(-i(vss))
let ss_im = imag(-i(vss))
let index = 0
while index < points_c
  let re = gg_re[index]
  let im = gg_im[index]
  echo "ygg_re_$&index = $&re"
  echo "ygg_im_$&index = $&im"
  let re = gd_re[index]
  let im = gd_im[index]
  echo "ygd_re_$&index = $&re"
  echo "ygd_im_$&index = $&im"
  let re = gs_re[index]
  let im = gs_im[index]
  echo "ygs_re_$&index = $&re"
  echo "ygs_im_$&index = $&im"
  let re = dg_re[index]
  let im = dg_im[index]
  echo "ydg_re_$&index = $&re"
  echo "ydg_im_$&index = $&im"
  let re = dd_re[index]
  let im = dd_im[index]
  echo "ydd_re_$&index = $&re"
  echo "ydd_im_$&index = $&im"
  let re = ds_re[index]
  let im = ds_im[index]
  echo "yds_re_$&index = $&re"
  echo "yds_im_$&index = $&im"
  let re = sg_re[index]
  let im = sg_im[index]
  echo "ysg_re_$&index = $&re"
  echo "ysg_im_$&index = $&im"
  let re = sd_re[index]
  let im = sd_im[index]
  echo "ysd_re_$&index = $&re"
  echo "ysd_im_$&index = $&im"
  let re = ss_re[index]
  let im = ss_im[index]
  echo "yss_re_$&index = $&re"
  echo "yss_im_$&index = $&im"
  let index = index + 1
end
.endc
.end
