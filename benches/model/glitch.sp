lpf model glitch
* ---------------------------------------------------------------------------
* glitch.sp  charge into VINT held across a range change
* ---------------------------------------------------------------------------
* The filter's blocks are wired as in lpf_filter with VINT, INP and the OTA's
* sense of OUT held at the input level, and RANGE or SLOW changes with a
* 1 us edge through 10 kOhm as in the func benches. The current into VINT,
* less its settled value in the new range, integrates to the charge that
* the change leaves on the node. Each change runs at the func benches' level
* for it.

.include ../../spice/lpf_top.spice

.param lev=0.55 rfrom=1 rto=0 sfrom=0 sto=0

* Currents into VINT are a few pA, so abstol drops from 1 pA to 1 fA. With
* the default, single points of a VINT sweep stopped 0.5 pA off their line.
.options abstol=1e-15

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge with 5 kOhm source, sense and VINT held
vinp   insrc  0    dc {lev}
rin    insrc  inp  5k
vinn   inn    0    dc {lev}
vint   vint   0    dc {lev}

* range pins, 10 kOhm, edges at 0.5 ms
vrng   rsrc   0    pwl(0 {rfrom*vdd} 0.5m {rfrom*vdd} 0.501m {rto*vdd})
rrng   rsrc   range 10k
vslw   ssrc   0    pwl(0 {sfrom*vdd} 0.5m {sfrom*vdd} 0.501m {sto*vdd})
rslw   ssrc   slow 10k

xdut   vdd 0 inp out out inn ibias range slow vint lpf_filter

* converter input
cload  out    0    10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vint) v(range) v(slow)

* RANGE high to low at 0.70 V and low to high at 0.40 V, SLOW high to low
* and low to high at 0.70 V
let k = 0
foreach change high_low_070 low_high_040 slow_low_070 low_slow_070
  let level = 0.70 - 0.30 * (k eq 1)
  let from = k eq 0
  let to = k eq 1
  let slow_from = k eq 2
  let slow_to = k eq 3
  alterparam lev = $&level
  alterparam rfrom = $&from
  alterparam rto = $&to
  alterparam sfrom = $&slow_from
  alterparam sto = $&slow_to
  reset

  * Gear integration, because the trapezoidal rule rings on the held
  * source's current by 7 pA for the whole record. The fast part of the
  * current decays in about 100 us, and steps of 100 us misread its charge
  * by 10 %, so steps are held to 10 us.
  option method=gear
  tran 1u 20.5m 0 10u
  let iout = i(vint)
  let on_range = k lt 2
  let vrange = on_range * v(range) + (1 - on_range) * v(slow)
  wrdata glitch_{$change}.dat iout vrange
  destroy all
  let k = k + 1
end
.endc

.end
