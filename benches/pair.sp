lpf pair bench
* ---------------------------------------------------------------------------
* pair.sp  input pair inversion level and transconductance droop
* ---------------------------------------------------------------------------
* The core sits between its own bias, mirror and buffer three times, with
* VINT held at the input level. In copy w the divider inputs DL and DR are
* held at ac ground through 1 F, so the current in each 0 V probe is the
* pair's own small-signal drain current, and a 0 V probe in TAIL gives the
* pair's current. Copy w runs from IBIAS times wscale: at 1 it gives the
* operating point, at 0.01 the weak-inversion plateau of gm/ID, and a sweep
* upward finds the specific current, where gm/ID is 0.618 of the plateau
* (IC = 1 in the EKV sense). Copies m and t read the core's output current
* in the high range at IN of 0.55 V and 0.70 V.

.include ../build/xschem/lpf_bias.spice
.include ../build/xschem/lpf_core.spice
.include ../build/xschem/lpf_pmir.spice
.include ../build/xschem/lpf_buf.spice

.param wscale=1

* ---- Supplies ----
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* ---- IBIAS of each copy, 1 GOhm reference and 10 kOhm feed ----
* The swept reference keeps its leakage at the same fraction of its current.
irefw  vref   nrefw {ibias*wscale}
rrefow nrefw  vref  {1g/wscale}
rrefw  nrefw  ibw   10k
crefw  ibw    0     1p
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

* ---- Pair, IN at 0.55 V ----
xbiasw vdd 0 ibw tailw ibow                          lpf_bias
vtailw tailw  tailcw dc 0
xcorew 0 tailcw inpm innm dlw drw dlw drw olw vintw  lpf_core
xpmirw vdd olw vintw                                 lpf_pmir
xbufw  vdd 0 vintw outw outw ibow                    lpf_buf
vintw  vintw  0    dc 0.55
cdlw   dlw    pdlw 1
cdrw   drw    pdrw 1
vpdlw  pdlw   0    dc 0
vpdrw  pdrw   0    dc 0

* ---- Core transconductance, high range, IN at 0.55 V and 0.70 V ----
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
cw_tailw tailw 0 15f
cw_tailm tailm 0 15f
cw_tailt tailt 0 15f
cw_outw  outw  0 10p
cw_outm  outm  0 10p
cw_outt  outt  0 10p

.control
set num_threads=1

* ---- Operating point ----
op
let tail_vsd_mv = (v(vdd) - v(tailt)) * 1000
print tail_vsd_mv
let id = abs(i(vtailw)) / 2
set id_op = "$&id"
let pair_id_na = id * 1e9
print pair_id_na

ac lin 1 0.1 0.1
let gm_droop = mag(i(vintt)) / mag(i(vintm))
print gm_droop
let gm_id = mag(i(vpdrw) - i(vpdlw)) / $id_op
let pair_gm_id = gm_id
print pair_gm_id
set gm_id_op = "$&gm_id"

* ---- Plateau of gm/ID, a hundredth of the current ----
alterparam wscale = 0.01
reset
op
let id = abs(i(vtailw)) / 2
set id_weak = "$&id"
ac lin 1 0.1 0.1
let gm_id = mag(i(vpdrw) - i(vpdlw)) / $id_weak
set gm_id_weak = "$&gm_id"
* The EKV reading of the local gm/ID is printed beside pair_ic only. It reads
* about ten times higher on this kit, because gm/ID already falls 5 % within
* weak inversion, between 50 pA and 5 nA a side.
let g = $gm_id_op / $gm_id_weak
let pair_ic_local = ((2 / g - 1)^2 - 1) / 4
print pair_ic_local

* ---- Specific current, where gm/ID falls to 0.618 of its plateau ----
set ratio_last = 1
set id_last = $id_weak
set id_spec = 0
foreach scale 0.3 1 2 3 5 10 20 30 50 100 200 300 500
  if $id_spec = 0
    alterparam wscale = $scale
    reset
    op
    let id = abs(i(vtailw)) / 2
    set id_now = "$&id"
    ac lin 1 0.1 0.1
    let ratio = mag(i(vpdrw) - i(vpdlw)) / $id_now / $gm_id_weak
    if ratio < 0.618
      let x = ($ratio_last - 0.618) / ($ratio_last - ratio)
      let ispec = exp(ln($id_last) + x * (ln($id_now) - ln($id_last)))
      set id_spec = "$&ispec"
    end
    set ratio_last = "$&ratio"
    set id_last = $id_now
  end
end
if $id_spec > 0
  let pair_ic = $id_op / $id_spec
  print pair_ic
end
.endc

.end
