lpf idd bench
* ---------------------------------------------------------------------------
* idd.sp  supply current with IBIAS, each range
* ---------------------------------------------------------------------------

.include ../spice/lpf_top.spice

* supplies
* The reference has its own source so that VDD carries the IP's current only.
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

* range low, then high at 20 ms, 1 us edges through 10 kOhm
vrng   rsrc   0    pwl(0 0 20m 0 20.001m {vdd})
rrng   rsrc   range 10k

* 1 Hz range at 40 ms
vslw   ssrc   0    pwl(0 0 40m 0 40.001m {vdd})
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback, which can't settle it.
.nodeset v(xdut.vint)=0.55 v(out)=0.55

.control
set num_threads=1
tran 10u 60m 0 50u
meas tran ivdd_low avg i(vsup) from=15m to=20m
meas tran iref_low avg i(vref) from=15m to=20m
meas tran ivdd_high avg i(vsup) from=35m to=40m
meas tran iref_high avg i(vref) from=35m to=40m
let idd_ua = -(ivdd_low + iref_low) * 1e6
print idd_ua
let idd_ua = -(ivdd_high + iref_high) * 1e6
print idd_ua

* 1 Hz range, a figure of its own
meas tran ivdd_slow avg i(vsup) from=55m to=60m
meas tran iref_slow avg i(vref) from=55m to=60m
let idd_slow_ua = -(ivdd_slow + iref_slow) * 1e6
print idd_slow_ua
.endc

.end
