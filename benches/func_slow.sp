lpf func_slow bench
* ---------------------------------------------------------------------------
* func_slow.sp  1 Hz range steps and changes of SLOW
* ---------------------------------------------------------------------------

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
vin    insrc  0    pwl(0 0.40 100m 0.40 100.1m 0.55 2.55 0.55 2.5501 0.70)
rin    insrc  in   5k

* RANGE low, high from 7.8 s while SLOW holds the 1 Hz range, 10 kOhm
vrng   rsrc   0    pwl(0 0 7.8 0 7.800001 {vdd})
rrng   rsrc   range 10k

* SLOW falls at 5.0 s and 7.95 s and rises at 5.3 s and 8.02 s, 10 kOhm
vslw   ssrc   0    pwl(0 {vdd} 5.0 {vdd} 5.000001 0 5.3 0 5.300001 {vdd}
+                      7.95 {vdd} 7.950001 0 8.02 0 8.020001 {vdd})
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

* VINT and OUT start at the input level
.nodeset v(xdut.vint)=0.40 v(out)=0.40

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in)
tran 2m 10.52 0
wrdata func_slow.dat v(out) v(in)
.endc

.end
