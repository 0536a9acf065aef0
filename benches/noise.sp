lpf noise bench
* ---------------------------------------------------------------------------
* noise.sp  output noise, low and 1 Hz ranges, 0.1 Hz to 1 kHz
* ---------------------------------------------------------------------------

.include ../spice/lpf_top.spice

.param ssel=0

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge at mid-span, 5 kOhm source
vin    insrc  0    dc 0.55 ac 1
rin    insrc  in   5k

* range pins, RANGE low, 10 kOhm
vrng   rsrc   0    dc 0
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
set wr_singlescale
set wr_vecnames

* low range
noise v(out) vin dec 50 0.1 1k
setplot noise1
wrdata noise.dat onoise_spectrum

* 1 Hz range
alterparam ssel = 1
reset
noise v(out) vin dec 50 0.1 1k
setplot noise3
wrdata noise_slow.dat onoise_spectrum
.endc

.end
