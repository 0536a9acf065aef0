lpf model small signal
* ---------------------------------------------------------------------------
* small.sp  capacitance on VINT and the OTA's lag, both ranges
* ---------------------------------------------------------------------------
* The filter's blocks are wired as in lpf_filter at an input level of 0.55 V.
* The admittance of VINT, held with INP and the sense of OUT fixed, gives
* C_INT with every load on the node. The current into VINT held, driven from
* INP, gives the phase of the OTA's transconductance.

.include ../../spice/lpf_top.spice

.param rsel=0 ssel=0 drive_int=1 drive_inp=0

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
vinp   insrc  0    dc 0.55 ac {drive_inp}
rin    insrc  inp  5k
vinn   inn    0    dc 0.55
vint   vint   0    dc 0.55 ac {drive_int}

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

* RANGE and SLOW of the low, high and slow ranges, with sweeps that hold each corner
let k = 0
foreach rname low high slow
  let rs = k eq 1
  let ss = k eq 2
  alterparam rsel = $&rs
  alterparam ssel = $&ss

  * capacitance on VINT
  alterparam drive_int = 1
  alterparam drive_inp = 0
  reset
  op
  ac dec 20 0.1 1k
  let cint = imag(-i(vint)) / (2 * pi * real(frequency))
  wrdata cint_{$rname}.dat cint

  * transconductance from INP
  alterparam drive_int = 0
  alterparam drive_inp = 1
  reset
  op
  ac dec 20 0.1 1k
  let gm = i(vint) / v(inp)
  let gmre = real(gm)
  let gmim = imag(gm)
  wrdata lag_{$rname}.dat gmre gmim
  let k = k + 1
end
.endc

.end
