lpf noise bench
* ---------------------------------------------------------------------------
* noise.sp  output noise, low range, 0.1 Hz to 1 kHz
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

* bridge at mid-span, 5 kOhm source
vin    insrc  0    dc 0.55 ac 1
rin    insrc  in   5k

* range pin low, 10 kOhm
vrng   rsrc   0    dc 0
rrng   rsrc   range 10k

xdut   vdd 0 in out ibias range lpf_top

* converter input
cload  out    0    10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 50 0.1 1k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
