lpf offset bench
* ---------------------------------------------------------------------------
* offset.sp  input-to-output offset of each range
* ---------------------------------------------------------------------------

.include ../spice/lpf_top.spice

.param rsel=0 ssel=0

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge at mid-span, 5 kOhm source
vin    insrc  0    dc 0.55
rin    insrc  in   5k

* range pins, 10 kOhm
vrng   rsrc   0    dc {rsel*vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc {ssel*vdd}
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback, which can't settle it.
.nodeset v(xdut.vint)=0.55 v(out)=0.55

.control
set num_threads=1

* low range
alterparam rsel = 0
alterparam ssel = 0
reset
op
let offset_low_mv = (v(out) - v(in)) * 1000
let sys_offset_mv = abs(offset_low_mv)
print offset_low_mv
print sys_offset_mv

* high range
alterparam rsel = 1
reset
op
let offset_high_mv = (v(out) - v(in)) * 1000
let sys_offset_mv = abs(offset_high_mv)
print offset_high_mv
print sys_offset_mv

* 1 Hz range, RANGE left high to show that SLOW overrides it
alterparam ssel = 1
reset
op
let offset_slow_mv = (v(out) - v(in)) * 1000
let sys_offset_slow_mv = abs(offset_slow_mv)
print offset_slow_mv
print sys_offset_slow_mv
.endc

.end
