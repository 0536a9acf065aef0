lpf thd probe
* ---------------------------------------------------------------------------
* thd_probe.sp  thd bench with the pair's drive and the tail
* ---------------------------------------------------------------------------

.include ../../spice/lpf_top.spice

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge, 0.40 V to 0.70 V, 5 kOhm source
vin    insrc  0    dc 0.55 sin(0.55 0.15 20)
rin    insrc  in   5k

* range pin high, 10 kOhm
vrng   rsrc   0    dc {vdd}
rrng   rsrc   range 10k

xdut   vdd 0 in out ibias range lpf_top

* converter input
cload  out    0    10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one period to settle, five to analyse
save v(out) v(in) v(vdd) v(xdut.xfilter.tail) @m.xdut.xfilter.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
tran 20u 300m 0 20u
wrdata thd.dat v(out)

* pair drive and tail over the last five periods
let drive = v(in) - v(out)
let headroom = v(vdd) - v(xdut.xfilter.tail)
let tail = @m.xdut.xfilter.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
meas tran drive_max max drive from=50m to=300m
meas tran drive_min min drive from=50m to=300m
meas tran headroom_min min headroom from=50m to=300m
meas tran tail_max max tail from=50m to=300m
meas tran tail_min min tail from=50m to=300m
meas tran tail_mean avg tail from=50m to=300m
let drive_mv = (drive_max - drive_min) / 2 * 1000
let headroom_mv = headroom_min * 1000
let tail_na = tail_mean * 1e9
let tail_swing_pct = (tail_max - tail_min) / tail_mean * 100
print drive_mv headroom_mv tail_na tail_swing_pct
.endc

.end
