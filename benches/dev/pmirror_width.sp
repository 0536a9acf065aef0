pmirror width run
* ---------------------------------------------------------------------------
* pmirror_width.sp  pfet_01v8 mirror, one wide device against units
* ---------------------------------------------------------------------------
* A W = 2 um, L = 8 um diode feeds mirror outputs of eight times its width,
* each drain held at 0.6 V, and each output prints its current over eight
* times the diode's. The kit's pfet_01v8 is binned by W with an edge at
* W = 7 um, so w7lo and w7hi straddle that edge. Separate diodes at the
* same current per um print how much more V_SG each width needs than W = 2.

.lib /opt/pdk/sky130A/libs.tech/combined/continuous/sky130.lib.spice tt
.temp 27
.option gmin=1e-15 reltol=1e-4

.param idiode=50n

* device with the junction areas of the kit's xschem symbol
.subckt pdev d g s b w=2 l=8 nf=1
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
+ ad={int((nf+1)/2)*w/nf*0.29} as={int((nf+2)/2)*w/nf*0.29}
+ pd={2*int((nf+1)/2)*(w/nf+0.29)} ps={2*int((nf+2)/2)*(w/nf+0.29)}
.ends pdev

* device with no junction areas
.subckt pbare d g s b w=2 l=8 nf=1
xm d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
.ends pbare

vsup   vdd  0    1.8
idio   g    0    {idiode}
xdio   g    g    vdd  vdd  pdev w=2

* one W = 16 um device
vw16   dw16 d0   0
xw16   dw16 g    vdd  vdd  pdev w=16

* eight W = 2 um units
vu2    du2  d0   0
xu2a   du2  g    vdd  vdd  pdev w=2
xu2b   du2  g    vdd  vdd  pdev w=2
xu2c   du2  g    vdd  vdd  pdev w=2
xu2d   du2  g    vdd  vdd  pdev w=2
xu2e   du2  g    vdd  vdd  pdev w=2
xu2f   du2  g    vdd  vdd  pdev w=2
xu2g   du2  g    vdd  vdd  pdev w=2
xu2h   du2  g    vdd  vdd  pdev w=2

* four W = 4 um units
vu4    du4  d0   0
xu4a   du4  g    vdd  vdd  pdev w=4
xu4b   du4  g    vdd  vdd  pdev w=4
xu4c   du4  g    vdd  vdd  pdev w=4
xu4d   du4  g    vdd  vdd  pdev w=4

* one W = 16 um device in eight fingers
vnf8   dnf8 d0   0
xnf8   dnf8 g    vdd  vdd  pdev w=16 nf=8

* one W = 16 um device, no junction areas
vbare  dbar d0   0
xbare  dbar g    vdd  vdd  pbare w=16

* bin edge, scaled to 16 um of width
vw7lo  dw7l d0   0
xw7lo  dw7l g    vdd  vdd  pdev w=6.99
vw7hi  dw7h d0   0
xw7hi  dw7h g    vdd  vdd  pdev w=7.01

vdrain d0   0    0.6

* diodes at the same current per um
idw4   gw4  0    {2*idiode}
xdw4   gw4  gw4  vdd  vdd  pdev w=4
idw7   gw7  0    {3.505*idiode}
xdw7   gw7  gw7  vdd  vdd  pdev w=7.01
idw16  gw16 0    {8*idiode}
xdw16  gw16 gw16 vdd  vdd  pdev w=16

.control
set num_threads=1
foreach current 5n 50n 500n
  alterparam idiode = $current
  reset
  op
  let nominal = 8 * $current
  echo "diode current $current"
  let w16_ratio = i(vw16) / nominal
  let units2_ratio = i(vu2) / nominal
  let units4_ratio = i(vu4) / nominal
  let nf8_ratio = i(vnf8) / nominal
  let bare_ratio = i(vbare) / nominal
  let w7lo_ratio = i(vw7lo) * 16 / 6.99 / nominal
  let w7hi_ratio = i(vw7hi) * 16 / 7.01 / nominal
  let vsg_mv = (1.8 - v(g)) * 1000
  let dvsg4_mv = (v(g) - v(gw4)) * 1000
  let dvsg7_mv = (v(g) - v(gw7)) * 1000
  let dvsg16_mv = (v(g) - v(gw16)) * 1000
  let gm_id = @m.xdio.xm.msky130_fd_pr__pfet_01v8[gm] / $current
  print vsg_mv gm_id w16_ratio units2_ratio units4_ratio nf8_ratio bare_ratio
  print w7lo_ratio w7hi_ratio dvsg4_mv dvsg7_mv dvsg16_mv
  let vth2_mv = @m.xdio.xm.msky130_fd_pr__pfet_01v8[vth] * 1000
  let vth16_mv = @m.xdw16.xm.msky130_fd_pr__pfet_01v8[vth] * 1000
  print vth2_mv vth16_mv
end
.endc

.end
