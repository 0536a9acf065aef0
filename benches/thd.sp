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
save v(out)
tran 20u 300m 0 20u
wrdata thd.dat v(out)
.endc

.end
