* differential Colpitts core: start from a kick, settle, and measure the last cycles
.include corner.inc
.include params.inc
.csparam tstep_c={1/(f0*steps)} tstop_c={cycles/f0} probe_c={(cycles-4.5)/f0} span_c={window+1.5}
.csparam rises_c={window+1} vds5_c={vds5}

* primary: the two halves of the coil, gate p to the tap and on to gate n, coupled as drawn;
* the tap is fed from vct through r_tap, and the tank capacitor sits across the coil
vct vctx 0 dc {vct}
rtap vctx ct {r_tap}
lpp gp xpp {l_coil}
rpp xpp ct {r_coil}
rpn ct xpn {r_coil}
lpn xpn gn {l_coil}
kp lpp lpn {k_coil}
ctank gp gn {c_tank/2}
* a short differential current pulse starts the oscillation
ikick gn gp pulse(0 {kick} {1/f0} {0.1/f0} {0.1/f0} {0.2/f0} {cycles/f0})

* gate resistor: the rf model's RGO out, the drawn gate in
rgp gp gip {r_gate}
rgn gn gin {r_gate}

* C1 gate to source, C2 source to ground, each with a cmim's loss
c1p gp c1xp {c1}
r1p c1xp sp {r_mim}
c1n gn c1xn {c1}
r1n c1xn sn {r_mim}
c2p sp c2xp {c2}
r2p c2xp 0 {r_mim}
c2n sn c2xn {c2}
r2n c2xn 0 {r_mim}

* drain spiral, tap at the supply, coupled as drawn, and the driver's input
vdd sup 0 dc {vdd}
ldp dp xdp {l_drain}
rdp xdp sup {r_drain}
rdn sup xdn {r_drain}
ldn xdn dn {l_drain}
kd ldp ldn {k_drain}
cdp dp 0 {c_drain}
cdn dn 0 {c_drain}

xmp dp gip sp 0 sg13_lv_nmos w={w_core} l={l_core} ng={ng_core} rfmode={rfmode}
xmn dn gin sn 0 sg13_lv_nmos w={w_core} l={l_core} ng={ng_core} rfmode={rfmode}

* Le: the DC resistance in series, the rest of its 24 GHz loss as a parallel resistor
rlep sp xlp {r_le_dc}
llep xlp tp {l_le}
rlpp xlp tp {r_le_parallel}
rlen sn xln {r_le_dc}
llen xln tn {l_le}
rlpn xln tn {r_le_parallel}

* feed: a current source with a cmim on its drain, or Le straight to ground
.if (tail == 1)
xcmp tp 0 cap_cmim w={w_cmim} l={l_cmim}
vmtp tp mp 0
xtp mp vgt 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode=0
xcmn tn 0 cap_cmim w={w_cmim} l={l_cmim}
vmtn tn mn 0
xtn mn vgt 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode=0
vgt vgt 0 dc {vg_tail}
.else
vmtp tp 0 0
vmtn tn 0 0
.endif

.control
set numdgt=10
op
let idd_op = -i(vdd)
let itail_p_op = i(vmtp)
let itail_n_op = i(vmtn)
let vs_op = v(sp)
print idd_op itail_p_op itail_n_op vs_op

tran $&tstep_c $&tstop_c 0 $&tstep_c
let vdiff = v(gp) - v(gn)
let vdrain = v(dp) - v(dn)
let vcommon = (v(gp) + v(gn))/2

* a whole number of periods at the end, from rising zero crossings; the window
* before it tells whether amplitude and current have settled
meas tran probe_a when vdiff=0 rise=1 td=$&probe_c
meas tran probe_b when vdiff=0 rise=2 td=$&probe_c
let late_start = tstop_c - span_c*(probe_b - probe_a)
meas tran t_first when vdiff=0 rise=1 td=$&late_start
meas tran t_last when vdiff=0 rise=$&rises_c td=$&late_start
let periods = rises_c - 1
let frequency = periods/(t_last - t_first)
let t_early = 2*t_first - t_last
print t_first t_last frequency

meas tran gate_max max vdiff from=$&t_first to=$&t_last
meas tran gate_min min vdiff from=$&t_first to=$&t_last
meas tran gate_early_max max vdiff from=$&t_early to=$&t_first
meas tran gate_early_min min vdiff from=$&t_early to=$&t_first
meas tran drain_max max vdrain from=$&t_first to=$&t_last
meas tran drain_min min vdrain from=$&t_first to=$&t_last
meas tran common_max max vcommon from=$&t_first to=$&t_last
meas tran common_min min vcommon from=$&t_first to=$&t_last
let gate_amplitude = (gate_max - gate_min)/2
let gate_early_amplitude = (gate_early_max - gate_early_min)/2
let drain_amplitude = (drain_max - drain_min)/2
let common_amplitude = (common_max - common_min)/2
print gate_amplitude gate_early_amplitude drain_amplitude common_amplitude

let supply = -i(vdd)
meas tran idd_avg avg supply from=$&t_first to=$&t_last
meas tran idd_early avg supply from=$&t_early to=$&t_first
meas tran ict_avg avg i(vct) from=$&t_first to=$&t_last
print idd_avg idd_early ict_avg

* stress at the coil's node, in front of the drawn gate; body at ground
foreach side p n
  let vgs_$side = v(g$side) - v(s$side)
  let vgd_$side = v(g$side) - v(d$side)
  let vds_$side = v(d$side) - v(s$side)
  let vsb_$side = v(s$side)
  let vdb_$side = v(d$side)
  let vgb_$side = v(g$side)
  let below_$side = v(t$side) lt vds5_c
  meas tran itail_$side avg i(vmt$side) from=$&t_first to=$&t_last
  meas tran vtail_min_$side min v(t$side) from=$&t_first to=$&t_last
  meas tran vtail_avg_$side avg v(t$side) from=$&t_first to=$&t_last
  meas tran below_share_$side avg below_$side from=$&t_first to=$&t_last
  meas tran vgs_max_$side max vgs_$side from=$&t_first to=$&t_last
  meas tran vgs_min_$side min vgs_$side from=$&t_first to=$&t_last
  meas tran vgd_max_$side max vgd_$side from=$&t_first to=$&t_last
  meas tran vgd_min_$side min vgd_$side from=$&t_first to=$&t_last
  meas tran vds_max_$side max vds_$side from=$&t_first to=$&t_last
  meas tran vds_min_$side min vds_$side from=$&t_first to=$&t_last
  meas tran vsb_max_$side max vsb_$side from=$&t_first to=$&t_last
  meas tran vsb_min_$side min vsb_$side from=$&t_first to=$&t_last
  meas tran vdb_max_$side max vdb_$side from=$&t_first to=$&t_last
  meas tran vdb_min_$side min vdb_$side from=$&t_first to=$&t_last
  meas tran vgb_max_$side max vgb_$side from=$&t_first to=$&t_last
  meas tran vgb_min_$side min vgb_$side from=$&t_first to=$&t_last
  print itail_$side vtail_min_$side vtail_avg_$side below_share_$side
  print vgs_max_$side vgs_min_$side vgd_max_$side vgd_min_$side vds_max_$side vds_min_$side
  print vsb_max_$side vsb_min_$side vdb_max_$side vdb_min_$side vgb_max_$side vgb_min_$side
end
.endc
.end
