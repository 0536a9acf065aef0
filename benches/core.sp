lpf core bench
* ---------------------------------------------------------------------------
* core.sp  core transconductance, high range against low
* ---------------------------------------------------------------------------
* The core sits between its own bias, mirror and buffer, twice: once with
* the switched gate lines on the divider gate lines (high range), once with
* them on VSS (low range). VINT is held at the input level, so the current
* into it is the core's output current alone.

.include ../build/xschem/lpf_bias.spice
.include ../build/xschem/lpf_pmir.spice
.include ../build/xschem/lpf_buf.spice

.param inlev=055

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS of each copy, 1 GOhm reference and 10 kOhm feed
irefh  vref   nrefh {ibias}
rrefoh nrefh  vref  1g
rrefh  nrefh  ibh   10k
crefh  ibh    0     1p
irefl  vref   nrefl {ibias}
rrefol nrefl  vref  1g
rrefl  nrefl  ibl   10k
crefl  ibl    0     1p

* inputs, differential ac on INP
vinp   inp    0    dc {inlev*10m} ac 1
vinn   inn    0    dc {inlev*10m}

* high range
xbiash vdd 0 ibh tailh ibufh                        lpf_bias
xcoreh 0 tailh inp inn dlh drh dlh drh olh vinth    lpf_core
xpmirh vdd olh vinth                                lpf_pmir
vouth  vinth  0    dc {inlev*10m}

* low range
xbiasl vdd 0 ibl taill ibufl                        lpf_bias
xcorel 0 taill inp inn dll drl 0 0 oll vintl        lpf_core
xpmirl vdd oll vintl                                lpf_pmir
voutl  vintl  0    dc {inlev*10m}

* buffers on VINT, loaded as in the filter
xbufh  vdd 0 vinth outh outh ibufh                  lpf_buf
xbufl  vdd 0 vintl outl outl ibufl                  lpf_buf
coh    outh   0    10p
col    outl   0    10p

.control
set num_threads=1
foreach lev 040 055 070
  alterparam inlev = $lev
  reset
  ac lin 1 0.1 0.1
  let gm_high = mag(i(vouth))
  let gm_low = mag(i(voutl))
  let gm_ratio = gm_high / gm_low
  print gm_ratio
end
.endc

.end
