lpf pair bench
* ---------------------------------------------------------------------------
* pair.sp  input pair inversion coefficient
* ---------------------------------------------------------------------------
* The core sits between its own bias, mirror, range switch and buffer in the
* high range, with VINT held at the input level. DL and DR are held by 0 V
* probes at 0.40 V, near their own level, so the diode arrays carry a fixed
* current and the change in each probe's current is the pair's own
* small-signal drain current. A 0 V probe in TAIL gives the pair's current.
* The reference runs at IBIAS times wscale: at 1 it gives the operating
* point, at 0.01 the weak-inversion plateau of gm/ID, and a sweep upward finds
* the specific current, where gm/ID is 0.618 of the plateau (IC = 1 in the
* EKV sense).

.include ../build/xschem/lpf_bias.spice
.include ../build/xschem/lpf_core.spice
.include ../build/xschem/lpf_pmir.spice
.include ../build/xschem/lpf_rsw.spice
.include ../build/xschem/lpf_buf.spice

.param wscale=1

* ---- Supplies ----
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* ---- IBIAS, 1 GOhm reference and 10 kOhm feed ----
* The swept reference keeps its leakage at the same fraction of its current.
iref   vref   nref {ibias*wscale}
rrefo  nref   vref {1g/wscale}
rref   nref   ib   10k
cref   ib     0    1p

* ---- Inputs at 0.55 V, 1 V differential ac, 5 kOhm source ----
vinp   inp0   0    dc 0.55 ac 0.5
vinn   inn0   0    dc 0.55 ac 0.5 180
rinp   inp0   inp  5k
rinn   inn0   inn  5k

* ---- Range pins, RANGE high and SLOW low, 10 kOhm ----
vrng   rsrc   0    dc {vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc 0
rslw   ssrc   slow 10k

* ---- Pair in its core ----
xbias  vdd 0 ib tail ibo vcn                              lpf_bias
vtail  tail   tailc dc 0
xcore  0 tailc inp inn dl dr sl sr gxl gxr ol vcr vdd rs rf         lpf_core
xpmir  vdd 0 vcn ol vcr vint gxr slb                      lpf_pmir
xrsw   vdd 0 range slow dl dr sl sr gxl gxr slb rs rf           lpf_rsw
xbuf   vdd 0 vint out out ibo                             lpf_buf
vint   vint   0    dc 0.55
vdl    dl     0    dc 0.40
vdr    dr     0    dc 0.40

* ---- Loads as in lpf_top ----
cw_tail tail  0    5f
cw_out  out   0    10p

.control
set num_threads=1

* ---- Operating point ----
op
let id = abs(i(vtail)) / 2
set id_op = "$&id"
let pair_id_na = id * 1e9
print pair_id_na
ac lin 1 0.1 0.1
let gm_id = mag(i(vdr) - i(vdl)) / $id_op
let pair_gm_id = gm_id
print pair_gm_id
set gm_id_op = "$&gm_id"

* ---- Plateau of gm/ID, a hundredth of the current ----
alterparam wscale = 0.01
reset
op
let id = abs(i(vtail)) / 2
set id_weak = "$&id"
ac lin 1 0.1 0.1
let gm_id = mag(i(vdr) - i(vdl)) / $id_weak
set gm_id_weak = "$&gm_id"
* The EKV reading of the local gm/ID is printed beside pair_ic only. It reads
* several times higher on this kit, because gm/ID already falls 5 % within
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
    let id = abs(i(vtail)) / 2
    set id_now = "$&id"
    ac lin 1 0.1 0.1
    let ratio = mag(i(vdr) - i(vdl)) / $id_now / $gm_id_weak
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
