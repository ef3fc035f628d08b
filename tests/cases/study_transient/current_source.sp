* one current source of the feed at a fixed gate, its drain current at a drain voltage
.include corner.inc
.include params.inc
vg g 0 dc {vg_tail}
vd d 0 dc {vds}
xm d g 0 0 sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} rfmode=0
.control
set numdgt=10
op
let i_source = -i(vd)
print i_source
.endc
.end
