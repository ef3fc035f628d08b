* cmim: cap_cmim and cap_rfcmim of one size, impedance at the study frequency and at a low frequency
.include corner.inc
.include params.inc
.csparam f_c={f} f_low_c={f_low}

* bottom plate (MINUS) grounded; the rfcmim also driven from its bottom plate to show the substrate path
vk pk 0 dc 0 ac 1
xk pk 0 cap_cmim w={wc} l={lc}
vrt prt 0 dc 0 ac 1
xrt prt 0 0 cap_rfcmim w={wc} l={lc} wfeed={wfeed}
vrb prb 0 dc 0 ac 1
xrb 0 prb 0 cap_rfcmim w={wc} l={lc} wfeed={wfeed}

.control
set numdgt=10
ac lin 1 $&f_low_c $&f_low_c
let cmim_c_low = imag(-i(vk))/(2*pi*f_low_c)
let rfcmim_c_low = imag(-i(vrt))/(2*pi*f_low_c)
print cmim_c_low rfcmim_c_low

ac lin 1 $&f_c $&f_c
let zk = -1/i(vk)
let zrt = -1/i(vrt)
let zrb = -1/i(vrb)
let cmim_re = real(zk)
let cmim_im = imag(zk)
let rfcmim_top_re = real(zrt)
let rfcmim_top_im = imag(zrt)
let rfcmim_bottom_re = real(zrb)
let rfcmim_bottom_im = imag(zrb)
print cmim_re cmim_im rfcmim_top_re rfcmim_top_im rfcmim_bottom_re rfcmim_bottom_im
.endc
.end
