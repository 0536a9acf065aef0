lpf model noise
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise of the OTA and of the buffer
* ---------------------------------------------------------------------------
* The filter's blocks are wired as in lpf_filter at an input level of 0.55 V,
* with VINT and the OTA's sense of OUT held. The OTA's noise is its current
* into VINT, read through a noiseless 1 Ohm transresistance and referred to
* INP. The buffer's is OUT referred to VINT.

.include ../../spice/lpf_top.spice

.param rsel=0 ssel=0

* Currents into VINT are a few pA, so abstol drops from 1 pA to 1 fA. With
* the default, single points of a VINT sweep stopped 0.5 pA off their line.
.options abstol=1e-15

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge with 5 kOhm source, sense and VINT held
vinp   insrc  0    dc 0.55 ac 1
rin    insrc  inp  5k
vinn   inn    0    dc 0.55
vint   vint   0    dc 0.55 ac 1

* current into VINT as a voltage
hsense isense 0    vint 1

* range pins, 10 kOhm
vrng   rsrc   0    dc {rsel*vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc {ssel*vdd}
rslw   ssrc   slow 10k

xdut   vdd 0 inp out out inn ibias range slow vint lpf_filter

* converter input
cload  out    0    10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OTA, each range
let k = 0
foreach rname low high slow
  let rs = k eq 1
  let ss = k eq 2
  alterparam rsel = $&rs
  alterparam ssel = $&ss
  reset
  op
  noise v(isense) vinp dec 20 0.01 10k
  setplot noise1
  let inoise = inoise_spectrum
  wrdata noise_ota_{$rname}.dat inoise
  destroy all
  let k = k + 1
end

* buffer, high range
alterparam rsel = 1
alterparam ssel = 0
reset
op
noise v(out) vint dec 20 0.01 10k
setplot noise1
let inoise = inoise_spectrum
wrdata noise_buf.dat inoise
.endc

.end
