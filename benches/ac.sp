lpf ac bench
* ---------------------------------------------------------------------------
* ac.sp  corner frequency of each range at three inputs
* ---------------------------------------------------------------------------

.include ../spice/lpf_top.spice

.param inlev=055 rsel=0 ssel=0

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge, 5 kOhm source
vin    insrc  0    dc {inlev*10m} ac 1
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
.nodeset v(xdut.vint)={inlev*10m} v(out)={inlev*10m}

* 1e14 Ohm from every node to ground, ten times the configuration's shunt,
* because one mismatch sample at ss_cold, -40 C had no operating point in the
* 1 Hz range with 1e15 Ohm and fell back to the unsettled transient. It adds
* at most 20 fA to a node, about 0.05 mV at VINT in the 1 Hz range.
.option rshunt=1e14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* RANGE and SLOW of the low, high and slow ranges
let k = 0
foreach rname low high slow
  let rs = k eq 1
  let ss = k eq 2
  foreach lev 040 055 070
    alterparam rsel = $&rs
    alterparam ssel = $&ss
    alterparam inlev = $lev
    reset
    ac dec 40 1m 10k
    let g = mag(v(out)/v(insrc))
    wrdata ac_{$rname}_{$lev}.dat g
  end
  let k = k + 1
end
.endc

.end
