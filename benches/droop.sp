lpf droop bench
* ---------------------------------------------------------------------------
* droop.sp  core transconductance at the top of the input span
* ---------------------------------------------------------------------------
* Three copies of the core sit between their own bias, mirror, range switch
* and buffer in the high range, with VINT held at the input level, at IN of
* 0.55 V, 0.70 V and 0.75 V, the last 50 mV above the input span. The current
* into VINT is the core's output current, so its ratio is the droop of the
* transconductance that a tail out of saturation would cause.

.include ../build/xschem/lpf_bias.spice
.include ../build/xschem/lpf_core.spice
.include ../build/xschem/lpf_pmir.spice
.include ../build/xschem/lpf_rsw.spice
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
irefb  vref   nrefb {ibias}
rrefob nrefb  vref  1g
rrefb  nrefb  ibb   10k
crefb  ibb    0     1p

* ---- Inputs, 1 V differential ac, 5 kOhm source ----
vinpm  inpm0  0    dc 0.55 ac 0.5
vinnm  innm0  0    dc 0.55 ac 0.5 180
rinpm  inpm0  inpm 5k
rinnm  innm0  innm 5k
vinpt  inpt0  0    dc 0.70 ac 0.5
vinnt  innt0  0    dc 0.70 ac 0.5 180
rinpt  inpt0  inpt 5k
rinnt  innt0  innt 5k
vinpb  inpb0  0    dc 0.75 ac 0.5
vinnb  innb0  0    dc 0.75 ac 0.5 180
rinpb  inpb0  inpb 5k
rinnb  innb0  innb 5k

* ---- Range pins of every copy, RANGE high and SLOW low, 10 kOhm ----
vrng   rsrc   0    dc {vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc 0
rslw   ssrc   slow 10k

* ---- Core at 0.55 V, 0.70 V and 0.75 V, high range ----
xbiasm vdd 0 ibm tailm ibom vcnm                               lpf_bias
xcorem 0 tailm inpm innm dlm drm slm srm gxlm gxrm olm vcrm vdd rsm rfm    lpf_core
xpmirm vdd 0 vcnm olm vcrm vintm gxrm slbm                   lpf_pmir
xrswm  vdd 0 range slow dlm drm slm srm gxlm gxrm slbm rsm rfm         lpf_rsw
xbufm  vdd 0 vintm outm outm ibom                              lpf_buf
vintm  vintm  0    dc 0.55

xbiast vdd 0 ibt tailt ibot vcnt                               lpf_bias
xcoret 0 tailt inpt innt dlt drt slt srt gxlt gxrt olt vcrt vdd rst rft    lpf_core
xpmirt vdd 0 vcnt olt vcrt vintt gxrt slbt                   lpf_pmir
xrswt  vdd 0 range slow dlt drt slt srt gxlt gxrt slbt rst rft         lpf_rsw
xbuft  vdd 0 vintt outt outt ibot                              lpf_buf
vintt  vintt  0    dc 0.70

xbiasb vdd 0 ibb tailb ibob vcnb                               lpf_bias
xcoreb 0 tailb inpb innb dlb drb slb srb gxlb gxrb olb vcrb vdd rsb rfb    lpf_core
xpmirb vdd 0 vcnb olb vcrb vintb gxrb slbb                   lpf_pmir
xrswb  vdd 0 range slow dlb drb slb srb gxlb gxrb slbb rsb rfb         lpf_rsw
xbufb  vdd 0 vintb outb outb ibob                              lpf_buf
vintb  vintb  0    dc 0.75

* ---- Loads as in lpf_top ----
cw_tailm tailm 0 5f
cw_tailt tailt 0 5f
cw_tailb tailb 0 5f
cw_outm  outm  0 10p
cw_outt  outt  0 10p
cw_outb  outb  0 10p

.control
set num_threads=1
op
let tail_vsd_mv = (v(vdd) - v(tailt)) * 1000
print tail_vsd_mv
let tail_vsd_075_mv = (v(vdd) - v(tailb)) * 1000
print tail_vsd_075_mv
ac lin 1 0.1 0.1
let gm_droop = mag(i(vintt)) / mag(i(vintm))
print gm_droop
let gm_droop_075 = mag(i(vintb)) / mag(i(vintm))
print gm_droop_075
.endc

.end
