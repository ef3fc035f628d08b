* core transient with a mistyped device and a cut-off measurement
.include corner.inc
.include params.inc
vct ct 0 dc {vct}
vdd dp 0 dc {vdd}
rs sp 0 100
xmp dp ct sp 0 sg13_lv_nmoss w={w_core} l={l_core} ng={ng_core} rfmode={rfmode}
.control
set numdgt=10
tran 1p 100p
meas tran gate_max max v(ct) from=
print gate_max
.endc
.end
