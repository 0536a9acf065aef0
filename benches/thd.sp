lpf thd bench
* ---------------------------------------------------------------------------
* thd.sp  distortion of a 300 mVpp, 20 Hz sine, high range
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

* bridge, 0.40 V to 0.70 V, 5 kOhm source
vin    insrc  0    dc 0.55 sin(0.55 0.15 20)
rin    insrc  in   5k

* range pins, RANGE high and SLOW low, 10 kOhm
vrng   rsrc   0    dc {vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc 0
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* converter input
cload  out    0    10p

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback, which can't settle it.
.nodeset v(xdut.vint)=0.55 v(out)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one period to settle, five to analyse
save v(out)
tran 20u 300m 0 20u
wrdata thd.dat v(out)
.endc

.end
