lpf func bench
* ---------------------------------------------------------------------------
* func.sp  power-up, input steps and range changes
* ---------------------------------------------------------------------------
* Each settled window of post_func.py starts at least ten time constants of
* the settling range after its step at ss_cold (23 ms in the high range,
* 230 ms in the low range), so no window reads a settling tail.

.include ../spice/lpf_top.spice

* supplies and reference ramp up together in 1 ms
vsup   vdd    0    pwl(0 0 1m {vdd})
vref   vref   0    pwl(0 0 1m {vdd})

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref pwl(0 0 1m {ibias})
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge steps, 100 us edges, 5 kOhm source
* high range: 0.55, 0.40, 0.70; low range: 0.70, 0.55, 0.40; high again at 0.40
vin    insrc  0    pwl(0 0.55 55m 0.55 55.1m 0.40 85m 0.40 85.1m 0.70
+                      355m 0.70 355.1m 0.55 595m 0.55 595.1m 0.40)
rin    insrc  in   5k

* range pin: high from power-up, low at 115 ms, high at 835 ms, 1 us edges
vrng   rsrc   0    pwl(0 0 1m {vdd} 115m {vdd} 115.001m 0 835m 0 835.001m {vdd})
rrng   rsrc   range 10k

* SLOW low, 10 kOhm
vslw   ssrc   0    dc 0
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in)
tran 20u 865m 0 200u
wrdata func.dat v(out) v(in)
.endc

.end
