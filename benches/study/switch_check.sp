* switch check: the switch's impedances from its Y matrix with ideal sources, and its DC on resistance
.include corner.inc
.include params.inc
.csparam f_c={f} vdd_c={vdd}

* on: pins at 0 V, gate at vdd; off: pins at vdd, gate at 0
vgon gon 0 dc {vdd}
vgoff goff 0 dc 0

vdond don 0 dc 0 ac 1
vsond son 0 dc 0
xmond don gon son 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}
vdons dos 0 dc 0
vsons sos 0 dc 0 ac 1
xmons dos gon sos 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}

vdoffd dfd 0 dc {vdd} ac 1
vsoffd sfd 0 dc {vdd}
xmoffd dfd goff sfd 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}
vdoffs dfs 0 dc {vdd}
vsoffs sfs 0 dc {vdd} ac 1
xmoffs dfs goff sfs 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}

* grounded: drain driven, source at ground
vgrond gron 0 dc 0 ac 1
xmgron gron gon 0 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}
vgroffd grof 0 dc {vdd} ac 1
xmgroff grof goff 0 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}

* DC: 1 mV split across the on channel
vddc ddc 0 dc 0.5m
vsdc sdc 0 dc -0.5m
xmdc ddc gon sdc 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} rfmode={rf}

.control
set numdgt=10
op
let ron_dc = 1m/(-i(vddc))
print ron_dc

ac lin 1 $&f_c $&f_c
let ydd_on = -i(vdond)
let ysd_on = -i(vsond)
let yds_on = -i(vdons)
let yss_on = -i(vsons)
let ydd_off = -i(vdoffd)
let ysd_off = -i(vsoffd)
let yds_off = -i(vdoffs)
let yss_off = -i(vsoffs)
let zon = 4/(ydd_on - yds_on - ysd_on + yss_on)
let zoff = 4/(ydd_off - yds_off - ysd_off + yss_off)
let y_on_re = real(zon)
let y_on_im = imag(zon)
let y_off_re = real(zoff)
let y_off_im = imag(zoff)
let zgon = -1/i(vgrond)
let zgoff = -1/i(vgroffd)
let y_gr_on_re = real(zgon)
let y_gr_on_im = imag(zgon)
let y_gr_off_re = real(zgoff)
let y_gr_off_im = imag(zgoff)
print y_on_re y_on_im y_off_re y_off_im
print y_gr_on_re y_gr_on_im y_gr_off_re y_gr_off_im
.endc
.end
