lpf core bench
* ---------------------------------------------------------------------------
* core.sp  core transconductance, high range against low
* ---------------------------------------------------------------------------
* The core sits between its own bias, mirror, range switch and buffer, three
* times: RANGE high, RANGE low, and SLOW high. VINT is held at the input level
* through 5 kOhm, so the current into its source is the core's output current.

.include ../build/xschem/lpf_bias.spice
.include ../build/xschem/lpf_pmir.spice
.include ../build/xschem/lpf_rsw.spice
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
irefs  vref   nrefs {ibias}
rrefos nrefs  vref  1g
rrefs  nrefs  ibs   10k
crefs  ibs    0     1p

* inputs, differential ac on INP, 5 kOhm sources
vinp   inp0   0    dc {inlev*10m} ac 1
vinn   inn0   0    dc {inlev*10m}
rinp   inp0   inp  5k
rinn   inn0   inn  5k

* range pins, 10 kOhm
vhigh  rngh0  0    dc {vdd}
rhigh  rngh0  rngh 10k
vlow   rngl0  0    dc 0
rlow   rngl0  rngl 10k
vslow  slws0  0    dc {vdd}
rslow  slws0  slws 10k
vfast  slwf0  0    dc 0
rfast  slwf0  slwf 10k

* high range
xbiash vdd 0 ibh tailh ibufh vcnh                              lpf_bias
xcoreh 0 tailh inp inn dlh drh slh srh gxlh gxrh olh vcrh vdd rsh rfh      lpf_core
xpmirh vdd 0 vcnh olh vcrh vinth gxrh slbh                   lpf_pmir
xrswh  vdd 0 rngh slwf dlh drh slh srh gxlh gxrh slbh rsh rfh          lpf_rsw
vouth  vinth0 0    dc {inlev*10m}
routh  vinth0 vinth 5k

* low range
xbiasl vdd 0 ibl taill ibufl vcnl                              lpf_bias
xcorel 0 taill inp inn dll drl sll srl gxll gxrl oll vcrl vdd rsl rfl      lpf_core
xpmirl vdd 0 vcnl oll vcrl vintl gxrl slbl                   lpf_pmir
xrswl  vdd 0 rngl slwf dll drl sll srl gxll gxrl slbl rsl rfl          lpf_rsw
voutl  vintl0 0    dc {inlev*10m}
routl  vintl0 vintl 5k

* 1 Hz range
xbiass vdd 0 ibs tails ibufs vcns                              lpf_bias
xcores 0 tails inp inn dls drs sls srs gxls gxrs ols vcrs vdd rss rfs      lpf_core
xpmirs vdd 0 vcns ols vcrs vints gxrs slbs                   lpf_pmir
xrsws  vdd 0 rngl slws dls drs sls srs gxls gxrs slbs rss rfs          lpf_rsw
vouts  vints0 0    dc {inlev*10m}
routs  vints0 vints 5k

* buffers on VINT, loaded as in the filter
xbufh  vdd 0 vinth outh outh ibufh                             lpf_buf
xbufl  vdd 0 vintl outl outl ibufl                             lpf_buf
xbufs  vdd 0 vints outs outs ibufs                             lpf_buf
coh    outh   0    10p
col    outl   0    10p
cos    outs   0    10p

.control
set num_threads=1
foreach lev 040 055 070
  alterparam inlev = $lev
  reset
  ac lin 1 0.1 0.1
  let gm_high = mag(i(vouth))
  let gm_low = mag(i(voutl))
  let gm_slow = mag(i(vouts))
  let gm_ratio = gm_high / gm_low
  print gm_ratio
  let gm_ratio_slow = gm_low / gm_slow
  print gm_ratio_slow
end
.endc

.end
