* source feed: current-source drain noise, and the current that reaches the core's source through Le
.include corner.inc
.include params.inc
.csparam f_c={f} f_low_c={f_low}

* drain held at its stack voltage, and hsense turns the drain current into volts (1 V per A)
vgn gn 0 dc {vg_tail} ac 1
vdn dn 0 dc {vtail}
xn dn gn 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}
hsense sense 0 vdn 1

* output admittance of the same device
vgy gy 0 dc {vg_tail}
vdy dy 0 dc {vtail} ac 1
xy dy gy 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}

* small-signal path from the current-source drain to the core's source
* vreturn is an AC ground whose DC puts the drain at vtail with ids flowing
iinj 0 t dc 0 ac 1
xcap t 0 cap_cmim w={w_cap} l={l_cap}
vgt gt 0 dc {vg_tail}
xt t gt 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode={rfmode}
lle t le_mid {le}
rle le_mid le_end {r_le}
vle le_end s 0
c2 s 0 {c2}
rcore s ret {1/g_core}
vreturn ret 0 dc {vtail + ids*(r_le + 1/g_core)}

.control
set numdgt=10
op
let id_tail = -i(vdn)
let gm_tail = @n.xn.nsg13_lv_nmos[gm]
let gds_tail = @n.xn.nsg13_lv_nmos[gds]
let rg_tail = @n.xn.nsg13_lv_nmos[rg]
let cgg_tail = @n.xn.nsg13_lv_nmos[cgg]
let sid_tail = @n.xn.nsg13_lv_nmos[sid]
let sfl_tail = @n.xn.nsg13_lv_nmos[sfl]
let vds_path = v(t)
print id_tail gm_tail gds_tail rg_tail cgg_tail sid_tail sfl_tail vds_path

noise v(sense) vgn lin 1 $&f_c $&f_c
let in_rf = onoise_spectrum
print in_rf

noise v(sense) vgn lin 1 $&f_low_c $&f_low_c
let in_low = onoise_spectrum
print in_low

ac lin 1 $&f_c $&f_c
let h_rf = mag(i(vle))
let h_rf_phase = ph(i(vle))
let c_out = imag(-i(vdy))/(2*pi*f_c)
let g_out = real(-i(vdy))
print h_rf h_rf_phase c_out g_out

ac lin 1 $&f_low_c $&f_low_c
let h_low = mag(i(vle))
print h_low
.endc
.end
