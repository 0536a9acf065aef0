lpf droop bench
* ---------------------------------------------------------------------------
* droop.sp  core transconductance at the top of the input span
* ---------------------------------------------------------------------------
* Two copies of the core sit between their own bias, mirror and buffer in the
* high range, with VINT held at the input level, at IN of 0.55 V and 0.70 V.
* The current into VINT is the core's output current, so its ratio is the
* droop of the transconductance that a tail out of saturation would cause.

.include ../build/xschem/lpf_bias.spice
.include ../build/xschem/lpf_core.spice
.include ../build/xschem/lpf_pmir.spice
.include ../build/xschem/lpf_buf.spice

* ---- Supplies ----
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* ---- IBIAS of each copy, 1 GOhm reference and 10 kOhm feed ----
irefm  vref   nrefm {ibias}
rrefom nrefm  vref  1g
rrefm  nrefm  ibm   10k
crefm  ibm    0     1p
ireft  vref   nreft {ibias}
rrefot nreft  vref  1g
rreft  nreft  ibt   10k
creft  ibt    0     1p

* ---- Inputs, 1 V differential ac, 5 kOhm source ----
vinpm  inpm0  0    dc 0.55 ac 0.5
vinnm  innm0  0    dc 0.55 ac 0.5 180
rinpm  inpm0  inpm 5k
rinnm  innm0  innm 5k
vinpt  inpt0  0    dc 0.70 ac 0.5
vinnt  innt0  0    dc 0.70 ac 0.5 180
rinpt  inpt0  inpt 5k
rinnt  innt0  innt 5k

* ---- Core at 0.55 V and at 0.70 V, high range ----
xbiasm vdd 0 ibm tailm ibom                          lpf_bias
xcorem 0 tailm inpm innm dlm drm dlm drm olm vintm   lpf_core
xpmirm vdd olm vintm                                 lpf_pmir
xbufm  vdd 0 vintm outm outm ibom                    lpf_buf
vintm  vintm  0    dc 0.55

xbiast vdd 0 ibt tailt ibot                          lpf_bias
xcoret 0 tailt inpt innt dlt drt dlt drt olt vintt   lpf_core
xpmirt vdd olt vintt                                 lpf_pmir
xbuft  vdd 0 vintt outt outt ibot                    lpf_buf
vintt  vintt  0    dc 0.70

* ---- Loads as in lpf_top ----
cw_tailm tailm 0 5f
cw_tailt tailt 0 5f
cw_outm  outm  0 10p
cw_outt  outt  0 10p

.control
set num_threads=1
op
let tail_vsd_mv = (v(vdd) - v(tailt)) * 1000
print tail_vsd_mv
ac lin 1 0.1 0.1
let gm_droop = mag(i(vintt)) / mag(i(vintm))
print gm_droop
.endc

.end
