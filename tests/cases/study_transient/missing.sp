* core transient that prints only part of its figures
.include corner.inc
.include params.inc
vdd sup 0 dc {vdd}
rload sup 0 1k
.control
set numdgt=10
op
let idd_op = -i(vdd)
let frequency = 24e9
let gate_amplitude = 0.5
print idd_op frequency gate_amplitude
.endc
.end
