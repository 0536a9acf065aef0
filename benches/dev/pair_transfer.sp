lpf pair transfer
* ---------------------------------------------------------------------------
* pair_transfer.sp  OTA output current against the pair's drive
* ---------------------------------------------------------------------------
* The OTA's blocks are wired as in lpf_filter, high range, with VINT held at
* 0.55 V and the OTA's sense of OUT at 0.55 V. IN is swept 60 mV either
* side. Each figure is the current at a drive over the slope at zero times
* that drive, so 1 is a linear OTA.

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* OTA blocks
xbias  vdd 0 ibias tail ib vcn                           lpf_bias
xcore  0 tail in sense dl dr sl sr gxl gxr olc vcr vdd rs rf lpf_core
xpmir  vdd 0 vcn olc vcr vint gxr slb                    lpf_pmir
xrsw   vdd 0 range slow dl dr sl sr gxl gxr slb rs rf    lpf_rsw

* drive, sense and output held
vdrive in     0    dc 0.55
vsense sense  0    dc 0.55
vhold  vint   0    dc 0.55
vrng   range  0    dc {vdd}
vslow  slow   0    dc 0

.control
set num_threads=1
dc vdrive 0.49 0.61 1m
let iout = i(vhold)
let drive = v(in) - 0.55
let slope = deriv(iout)
meas dc slope0 find slope at = 0.55
meas dc izero find iout at = 0.55
foreach mv 20 30 40 50
  meas dc iup find iout at = {0.55 + $mv / 1000}
  meas dc idown find iout at = {0.55 - $mv / 1000}
  let ratio_$mv = (iup - idown) / (2 * slope0 * $mv / 1000)
end
let gm_ns = abs(slope0) * 1e9
print gm_ns ratio_20 ratio_30 ratio_40 ratio_50
.endc

.end
