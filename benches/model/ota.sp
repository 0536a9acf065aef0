lpf model ota
* ---------------------------------------------------------------------------
* ota.sp  OTA transfer and output conductance, both ranges
* ---------------------------------------------------------------------------
* The filter's blocks are wired as in lpf_filter with VINT and the OTA's
* sense of OUT held at the input level. The current into VINT is swept
* against INP, and then against VINT with INP at the level.
*
* The transfer is a 2 s transient ramp, not a DC sweep, because DC sweeps of
* the extracted core at -40 C jumped to false solutions (TAIL at 0.49 V,
* 2.6 uA into VINT) at single points. INP follows a sinh of the ramp, so it
* moves 90 mV/s at zero and 0.9 V/s at 300 mV, and the OTA's lag of 290 us
* at most shifts the curve by 26 uV near zero. INP first holds at -300 mV for
* 0.1 s, unrecorded: in the 1 Hz range at ss_cold the operating point there
* read 5.4 nA into VINT, and 0.2 ms later the transient read -8.6 pA.

.include ../../spice/lpf_top.spice

.param lev=0.55 rsel=0 ssel=0 span=0.3 bend=3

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
vx     x      0    dc 0 pwl(0 -1 0.1 -1 2.1 1)
binp   insrc  0    v = lev + span * sinh(bend * v(x)) / sinh(bend)
rin    insrc  inp  5k
vinn   inn    0    dc {lev}
vint   vint   0    dc {lev}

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

* RANGE and SLOW of the low, high and slow ranges
let rsel_low  = 0
let ssel_low  = 0
let rsel_high = 1
let ssel_high = 0
let rsel_slow = 0
let ssel_slow = 1

* The model bench runs each range in an ngspice run of its own, and sets
* this list to that range in its copy of the deck.
set ranges = ( low high slow )

foreach rname $ranges
  let rs = rsel_{$rname}
  let ss = ssel_{$rname}
  foreach lev 040 055 070
    let level = $lev / 100
    alterparam rsel = $&rs
    alterparam ssel = $&ss
    alterparam lev = $&level
    reset

    * transfer, 300 mV either side
    tran 20m 2.1 0.1 20m
    let vid = v(inp) - v(inn)
    let iout = i(vint)
    wrdata ota_{$rname}_{$lev}.dat vid iout

    * output conductance, 50 mV either side
    let from = level - 0.05
    let to = level + 0.05
    dc vint $&from $&to 10m
    let vint = v(vint)
    let iout = i(vint)
    wrdata gout_{$rname}_{$lev}.dat vint iout
  end
end
.endc

.end
