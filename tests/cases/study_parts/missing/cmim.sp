* cmim bench that leaves out one of its figures
.include corner.inc
.include params.inc
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
op
echo cmim_c_low = 1e-14
echo rfcmim_c_low = 1e-14
echo cmim_re = 0.055
echo cmim_im = -88
echo rfcmim_top_re = 0.4
echo rfcmim_top_im = -88
echo rfcmim_bottom_re = 0.4
.endc
.end
