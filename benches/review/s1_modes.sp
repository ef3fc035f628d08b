* two coupled resonators of the second review, case S1
.param twopi=6.283185307 lpri=100p lsec=100p kc=0.4 qt=15
.param fpri=27.9g fsec=29g
.param cpri={1/(twopi*twopi*fpri*fpri*lpri)} csec={1/(twopi*twopi*fsec*fsec*lsec)}

* coil loss in series, Q = qt at each resonator's own frequency
iser 0 p dc 0 ac 1
l1 p m1 {lpri}
r1 m1 0 {twopi*fpri*lpri/qt}
c1 p 0 {cpri}
l2 s m2 {lsec}
r2 m2 0 {twopi*fsec*lsec/qt}
c2 s 0 {csec}
k12 l1 l2 {kc}

* the same tank with its loss in parallel
ipar 0 pp dc 0 ac 1
l3 pp 0 {lpri}
r3 pp 0 {qt*twopi*fpri*lpri}
c3 pp 0 {cpri}
l4 ss 0 {lsec}
r4 ss 0 {qt*twopi*fsec*lsec}
c4 ss 0 {csec}
k34 l3 l4 {kc}

.control
set noaskquit
ac lin 30001 15g 45g
let zs = mag(v(p))
let zp = mag(v(pp))
meas ac zs_low max zs from=15g to=30g
meas ac fs_low max_at zs from=15g to=30g
meas ac zs_high max zs from=30g to=45g
meas ac fs_high max_at zs from=30g to=45g
meas ac zp_low max zp from=15g to=30g
meas ac zp_high max zp from=30g to=45g
let ratio_series = zs_high / zs_low
let ratio_parallel = zp_high / zp_low
echo s1_f_low_hz = "$&fs_low"
echo s1_f_high_hz = "$&fs_high"
echo s1_rp_ratio_series_loss = "$&ratio_series"
echo s1_rp_ratio_parallel_loss = "$&ratio_parallel"
quit
.endc
.end
