lpf func_slow bench
* ---------------------------------------------------------------------------
* func_slow.sp  1 Hz range: input steps and a change into the range
* ---------------------------------------------------------------------------
* The run starts from the operating point in the 1 Hz range at 0.40 V and
* steps through 0.55 V and 0.70 V. At 4.0 s SLOW falls for 200 ms, which
* puts the filter in the low range, and rises again at constant input. Each
* window gives 1.9 s to a 150 mV step and 0.9 s to the range change, which
* settle within 0.1 mV in 1.3 s and 0.5 s at tt.

.include ../spice/lpf_top.spice

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge steps, 100 us edges, 5 kOhm source
vin    insrc  0    pwl(0 0.40 100m 0.40 100.1m 0.55 2.0 0.55 2.0001 0.70)
rin    insrc  in   5k

* RANGE low, 10 kOhm
vrng   rsrc   0    dc 0
rrng   rsrc   range 10k

* SLOW high, low from 4.0 s to 4.2 s, 1 us edges, 10 kOhm
vslw   ssrc   0    pwl(0 {vdd} 4.0 {vdd} 4.000001 0 4.2 0 4.200001 {vdd})
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback, which can't settle it.
.nodeset v(xdut.vint)=0.40 v(out)=0.40

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in)
tran 2m 5.1 0
wrdata func_slow.dat v(out) v(in)
.endc

.end
