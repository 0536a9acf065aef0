lpf noise bench
* ---------------------------------------------------------------------------
* noise.sp  output noise, low and 1 Hz ranges, 0.1 Hz to 1 kHz
* ---------------------------------------------------------------------------

.include ../spice/lpf_top.spice

.param ssel=0 iscale=1

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias*iscale}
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

* shot noise of the leakage at OL and VINT
* The kit gives junction and off-channel current no shot noise. Each F source
* copies the noise current of a shorted 1 Ohm resistor, 4kT/R, into its node,
* and the control section sets its gain so that the density is 2qI. The
* resistors sit on their own nodes, so the copies add no DC current and no
* conductance to OL or VINT.
rshol  nshol  0    1
vshol  nshol  0    0
fshol  0      xdut.xfilter.xpmir.ol  vshol 0
rshvi  nshvi  0    1
vshvi  nshvi  0    0
fshvi  0      xdut.vint              vshvi 0

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback, which can't settle it.
.nodeset v(xdut.vint)=0.55 v(out)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Mirror devices ----
* ngspice ends a device name at its first '[' in @dev[param], so the
* mirror's array units (XMDL[0] and so on) are read from show's table with
* sed. id is the channel current and ibd the drain junction's. units lists
* lpf_pmir's cascode units a side.
set pmir    = m.xdut.xfilter.xpmir
set units   = ( 0 1 )
set scales  = ( 1.05 0.95 1 )
set stems   = ( noise noise_slow )

let k = 0
foreach rname low slow
  alterparam ssel = $&k

  * ---- Operating points ----
  * The signal is the part of each side's current that scales with IBIAS,
  * from IBIAS 5 % up and 5 % down. Leakage of junctions and off columns
  * does not follow the bias. The nominal point comes last.
  set left   = ( )
  set right  = ( )
  foreach scale $scales
    alterparam iscale = $scale
    reset
    op

    show {$pmir}.xmdl[0].msky130_fd_pr__pfet_01v8 : id ibd > pmir_diode.txt
    show {$pmir}.xmor[0].msky130_fd_pr__pfet_01v8 : id ibd >> pmir_diode.txt
    echo > pmir_left.txt
    echo > pmir_right.txt
    foreach unit $units
      show {$pmir}.xmcl[$unit].msky130_fd_pr__nfet_01v8 : id ibd >> pmir_left.txt
      show {$pmir}.xmcr[$unit].msky130_fd_pr__nfet_01v8 : id ibd >> pmir_right.txt
    end

    set diode_junction = ( `sed -n "s/^ *ibd  *//p" pmir_diode.txt` )
    let left_id = 0
    foreach value `sed -n "s/^ *id  *//p" pmir_left.txt`
      let left_id = left_id + $value
    end
    let left_junction = 0
    foreach value `sed -n "s/^ *ibd  *//p" pmir_left.txt`
      let left_junction = left_junction + abs($value)
    end
    let right_id = 0
    foreach value `sed -n "s/^ *id  *//p" pmir_right.txt`
      let right_id = right_id + $value
    end
    let right_junction = 0
    foreach value `sed -n "s/^ *ibd  *//p" pmir_right.txt`
      let right_junction = right_junction + abs($value)
    end
    set left   = ( $left "$&left_id" )
    set right  = ( $right "$&right_id" )
  end

  * ---- Leakage at each node ----
  * Each leakage current that reaches a node counts with its magnitude: the
  * cascodes' channel current less the signal (the core's leakage at OLC or
  * VCR and the cascodes' source junctions), the cascodes' drain junctions
  * and the drain junction of the stack's unit on the node. The stacks' inner
  * junctions are left out.
  let span          = $scales[1] - $scales[2]
  let signal_left   = ($left[1] - $left[2]) / span
  let signal_right  = ($right[1] - $right[2]) / span
  let leak_ol       = $left[3] - signal_left + left_junction + abs($diode_junction[1])
  let leak_vint     = $right[3] - signal_right + right_junction + abs($diode_junction[2])
  let leak_ol_{$rname}_pa   = leak_ol * 1e12
  let leak_vint_{$rname}_pa = leak_vint * 1e12
  print leak_ol_{$rname}_pa
  print leak_vint_{$rname}_pa

  * 2qI from 4kT/R of the 1 Ohm resistors, at the run's temperature
  let kt = boltz * (@rshol[temp] - kelvin)
  let gain_ol   = sqrt(echarge * leak_ol * (leak_ol gt 0) / (2 * kt))
  let gain_vint = sqrt(echarge * leak_vint * (leak_vint gt 0) / (2 * kt))
  let position  = k + 1
  set gain_ol   = "$&gain_ol"
  set gain_vint = "$&gain_vint"
  set stem      = $stems[$&position]
  destroy all

  * ---- Output noise ----
  noise v(out) vin dec 50 0.1 1k
  setplot noise1
  wrdata {$stem}_plain.dat onoise_spectrum
  destroy all

  alter fshol gain = $gain_ol
  alter fshvi gain = $gain_vint
  noise v(out) vin dec 50 0.1 1k
  setplot noise1
  wrdata {$stem}.dat onoise_spectrum
  destroy all
  let k = k + 1
end
.endc

.end
