lpf func bench
* ---------------------------------------------------------------------------
* func.sp  power-up, input steps and range changes
* ---------------------------------------------------------------------------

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
+                      195m 0.70 195.1m 0.55 350m 0.55 350.1m 0.40)
rin    insrc  in   5k

* range pin: high from power-up, low at 115 ms, high at 510 ms, 1 us edges
vrng   rsrc   0    pwl(0 0 1m {vdd} 115m {vdd} 115.001m 0 510m 0 510.001m {vdd})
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
tran 20u 535m 0 200u
wrdata func.dat v(out) v(in)

* settled track error, 5 ms windows
let track = v(out) - v(in)
meas tran err_high_055 avg track from=50m to=55m
meas tran err_high_040 avg track from=80m to=85m
meas tran err_high_070 avg track from=110m to=115m
meas tran err_low_070 avg track from=190m to=195m
meas tran err_low_055 avg track from=345m to=350m
meas tran err_low_040 avg track from=505m to=510m
meas tran err_high_040_after avg track from=530m to=535m
let track_err_mv = abs(err_high_055) * 1000
print track_err_mv
let track_err_mv = abs(err_high_040) * 1000
print track_err_mv
let track_err_mv = abs(err_high_070) * 1000
print track_err_mv
let track_err_mv = abs(err_low_070) * 1000
print track_err_mv
let track_err_mv = abs(err_low_055) * 1000
print track_err_mv
let track_err_mv = abs(err_low_040) * 1000
print track_err_mv
let track_err_mv = abs(err_high_040_after) * 1000
print track_err_mv

* range-change glitch, 20 ms after each edge
meas tran before_low avg v(out) from=113m to=115m
meas tran top_low max v(out) from=115m to=135m
meas tran bottom_low min v(out) from=115m to=135m
meas tran before_high avg v(out) from=508m to=510m
meas tran top_high max v(out) from=510m to=530m
meas tran bottom_high min v(out) from=510m to=530m
let rise = top_low - before_low
let fall = before_low - bottom_low
let glitch_mv = (rise + fall + abs(rise - fall)) / 2 * 1000
print glitch_mv
let rise = top_high - before_high
let fall = before_high - bottom_high
let glitch_mv = (rise + fall + abs(rise - fall)) / 2 * 1000
print glitch_mv
.endc

.end
