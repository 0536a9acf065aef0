lpf stab bench
* ---------------------------------------------------------------------------
* stab.sp  buffer and filter loop phase margins
* ---------------------------------------------------------------------------
* The filter's wiring is used with OUT split into three: the buffer's own
* input (outb) and the OTA's input (outc) each hang off OUT through a 0 V
* probe. A probe drives a gate, so voltage injection there measures the
* loop gain exactly. The phase at unity gain is taken in (-360, 0] degrees,
* so a loop past -180 degrees reads as a negative margin.

.include ../spice/lpf_top.spice

.param inlev=040 rsel=0 ssel=0 probe_buf=0 probe_lpf=0

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge, 5 kOhm source
vin    insrc  0    dc {inlev*10m}
rin    insrc  in   5k

* range pins, 10 kOhm
vrng   rsrc   0    dc {rsel*vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc {ssel*vdd}
rslw   ssrc   slow 10k

xdut   vdd 0 in out outb outc ibias range slow vint lpf_filter

* probes
vpbuf  outb   out  dc 0 ac {probe_buf}
vplpf  outc   out  dc 0 ac {probe_lpf}

* converter input
cload  out    0    10p

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback, which can't settle it.
.nodeset v(vint)={inlev*10m} v(out)={inlev*10m}

.control
set num_threads=1
foreach lev 040 070

  * buffer as a follower into 10 pF
  alterparam inlev = $lev
  alterparam rsel = 1
  alterparam probe_buf = 1
  alterparam probe_lpf = 0
  reset
  ac dec 40 1 10meg
  let loop = -v(out) / v(outb)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * ph(loop)
  meas ac f_unity when loop_mag = 1 fall = 1
  meas ac deg_unity find loop_deg at = f_unity
  if deg_unity > 0
    let deg_unity = deg_unity - 360
  end
  let buf_pm_deg = 180 + deg_unity
  print buf_pm_deg

  * filter loop, each range
  foreach range 0 1
    alterparam rsel = $range
    alterparam probe_buf = 0
    alterparam probe_lpf = 1
    reset
    ac dec 40 0.01 1meg
    let loop = -v(out) / v(outc)
    let loop_mag = mag(loop)
    let loop_deg = 180 / pi * ph(loop)
    meas ac f_unity when loop_mag = 1 fall = 1
    meas ac deg_unity find loop_deg at = f_unity
    if deg_unity > 0
      let deg_unity = deg_unity - 360
    end
    let lpf_pm_deg = 180 + deg_unity
    print lpf_pm_deg
  end

  * filter loop, 1 Hz range, a figure of its own
  alterparam rsel = 0
  alterparam ssel = 1
  reset
  ac dec 40 0.001 1meg
  let loop = -v(out) / v(outc)
  let loop_mag = mag(loop)
  let loop_deg = 180 / pi * ph(loop)
  meas ac f_unity when loop_mag = 1 fall = 1
  meas ac deg_unity find loop_deg at = f_unity
  if deg_unity > 0
    let deg_unity = deg_unity - 360
  end
  let lpf_pm_slow_deg = 180 + deg_unity
  print lpf_pm_slow_deg
  alterparam ssel = 0
end
.endc

.end
