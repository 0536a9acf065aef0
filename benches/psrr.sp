lpf psrr bench
* ---------------------------------------------------------------------------
* psrr.sp  50 Hz supply ripple at OUT in each range
* ---------------------------------------------------------------------------
* Each range starts from its operating point with the ripple already on VDD.
* The post script fits the 50 Hz tone over the last five periods of each
* record, after 0.3 s of settling in the low and high ranges and 1.1 s in the
* 1 Hz range, about seven time constants of each loop.

.include ../spice/lpf_top.spice

.param rsel=0 ssel=0

* supplies, 10 mV of 50 Hz ripple on VDD
vsup   vdd    0    dc {vdd} sin({vdd} 10m 50)
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge at 0.55 V, 5 kOhm source
vin    insrc  0    dc 0.55
rin    insrc  in   5k

* range pins, 10 kOhm
vrng   rsrc   0    dc {rsel*vdd}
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
save v(out) v(vdd)

* RANGE and SLOW of the low, high and slow ranges
let k = 0
foreach rname low high slow
  let rs = k eq 1
  let ss = k eq 2
  alterparam rsel = $&rs
  alterparam ssel = $&ss
  reset
  if k eq 2
    tran 100u 1.2 0 100u
  else
    tran 100u 0.4 0 100u
  end
  wrdata psrr_{$rname}.dat v(out) v(vdd)
  let k = k + 1
end
.endc

.end
