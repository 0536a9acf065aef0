lpf offset bench
* ---------------------------------------------------------------------------
* offset.sp  input-to-output offset of each range
* ---------------------------------------------------------------------------

.include ../spice/lpf_top.spice

.param rsel=0 ssel=0 iscale=1

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias*iscale}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge at mid-span, 5 kOhm source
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

* low range
alterparam rsel = 0
alterparam ssel = 0
reset
op
let offset_low_mv = (v(out) - v(in)) * 1000
let sys_offset_mv = abs(offset_low_mv)
print offset_low_mv
print sys_offset_mv

* high range
alterparam rsel = 1
reset
op
let offset_high_mv = (v(out) - v(in)) * 1000
let sys_offset_mv = abs(offset_high_mv)
print offset_high_mv
print sys_offset_mv

* 1 Hz range, RANGE left high to show that SLOW overrides it
alterparam ssel = 1
reset
op
let offset_slow_mv = (v(out) - v(in)) * 1000
let sys_offset_slow_mv = abs(offset_slow_mv)
print offset_slow_mv
print sys_offset_slow_mv

* ---- Mirror current, 1 Hz range ----
* ngspice ends a device name at its first '[' in @dev[param], so the
* mirror's array units (XMDL[0] and so on) are read from show's table with
* sed. id is the channel current, ibd and ibs the junctions'. The signal is
* the part of the mirror's current that scales with IBIAS, from IBIAS 5 % up
* and 5 % down after the nominal point. Leakage of junctions and off columns
* does not follow the bias. Under mismatch the pair's imbalance current, which
* the loop sets against the two sides' difference, does not follow it either,
* so a sample's rest holds it too. units lists lpf_pmir's cascode units.
set pmir    = m.xdut.xfilter.xpmir
set units   = ( 0 1 )
set scales  = ( 1 1.05 0.95 )
set mirror  = ( )
foreach scale $scales
  if $scale ne 1
    alterparam iscale = $scale
    reset
    op
  end

  show {$pmir}.xmdl[0].msky130_fd_pr__pfet_01v8 : id ibd > pmir_diode.txt
  echo > pmir_left.txt
  foreach unit $units
    show {$pmir}.xmcl[$unit].msky130_fd_pr__nfet_01v8 : id ibd ibs >> pmir_left.txt
  end
  set diode = ( `sed -n "s/^ *id  *//p" pmir_diode.txt` )
  set mirror = ( $mirror $diode[1] )
  if $scale eq 1
    set diode_junction = ( `sed -n "s/^ *ibd  *//p" pmir_diode.txt` )
    let cascode_id = 0
    foreach value `sed -n "s/^ *id  *//p" pmir_left.txt`
      let cascode_id = cascode_id + $value
    end
    let cascode_junction = 0
    foreach value `sed -n "s/^ *ib[ds]  *//p" pmir_left.txt`
      let cascode_junction = cascode_junction + abs($value)
    end
    let source_junction = 0
    foreach value `sed -n "s/^ *ibs  *//p" pmir_left.txt`
      let source_junction = source_junction + abs($value)
    end
    set cascode_id       = "$&cascode_id"
    set cascode_junction = "$&cascode_junction"
    set source_junction  = "$&source_junction"
  end
end

* The rest splits into the core's current at OLC that is not signal (idle
* columns and column junctions), the cascodes' junctions, and less the
* diode unit's drain junction, which feeds OL from its n-well.
let mirror_slow_pa        = $mirror[1] * 1e12
let mirror_signal_slow_pa = ($mirror[2] - $mirror[3]) / ($scales[2] - $scales[3]) * 1e12
let mirror_leak_slow_pa   = mirror_slow_pa - mirror_signal_slow_pa
let leak_core_slow_pa     = ($cascode_id - $source_junction) * 1e12 - mirror_signal_slow_pa
let leak_cascode_slow_pa  = $cascode_junction * 1e12
let leak_diode_slow_pa    = abs($diode_junction[1]) * 1e12
print mirror_slow_pa
print mirror_signal_slow_pa
print mirror_leak_slow_pa
print leak_core_slow_pa
print leak_cascode_slow_pa
print leak_diode_slow_pa
.endc

.end
