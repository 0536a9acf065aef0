lpf model range change
* ---------------------------------------------------------------------------
* range.sp  whole filter across a range change
* ---------------------------------------------------------------------------
* The filter starts at rest at the input level and RANGE changes at 2 ms
* with a 1 us edge through 10 kOhm, as in the func bench. Each direction
* runs at the func bench's level for it.

.include ../../spice/lpf_top.spice

.param lev=0.55 rfrom=1 rto=0

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge, 5 kOhm source
vin    insrc  0    dc {lev}
rin    insrc  in   5k

* range pins, 10 kOhm, RANGE edge at 2 ms
vrng   rsrc   0    pwl(0 {rfrom*vdd} 2m {rfrom*vdd} 2.001m {rto*vdd})
rrng   rsrc   range 10k
vslw   ssrc   0    dc 0
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(range)

* high to low at 0.70 V, low to high at 0.40 V
let k = 0
foreach change high_low_070 low_high_040
  let level = 0.70 - 0.30 * k
  let from = 1 - k
  alterparam lev = $&level
  alterparam rfrom = $&from
  alterparam rto = $&k
  reset

  * Steps are held to 10 us, because the glitch read with the func bench's
  * 200 us steps moves by 5 % with the integration method.
  tran 1u 22.1m 0 10u
  let vout = v(out)
  let vrange = v(range)
  wrdata range_{$change}.dat vout vrange
  destroy all
  let k = k + 1
end
.endc

.end
