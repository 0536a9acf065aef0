* ---------------------------------------------------------------------------
* lpf_top.spice  lpf top cell, block wiring and wire loads
* ---------------------------------------------------------------------------

* ---- Filter wiring ----
* OUT_BUF is the buffer's sense of OUT and OUT_OTA the OTA's. The top cell
* joins both to OUT. The stab bench keeps them apart to break each loop.
.subckt lpf_filter VDD VSS IN OUT OUT_BUF OUT_OTA IBIAS RANGE

* blocks
xbias  VDD VSS IBIAS TAIL IB                      lpf_bias
xcore  VSS TAIL IN OUT_OTA DL DR GXL GXR OL VINT  lpf_core
xpmir  VDD OL VINT                                lpf_pmir
xrsw   VDD VSS RANGE DL DR GXL GXR                lpf_rsw
xcap   VINT VSS                                   lpf_cap
xbuf   VDD VSS VINT OUT_BUF OUT IB                lpf_buf

* estimated wire loads, nets of lpf_core
* Every load here is an estimate, because no block is drawn yet. These seven
* nets run mostly inside lpf_core, so their loads come off once the
* extracted core is in place. Their runs to the other blocks stay estimated.
cw_tail  TAIL  VSS  15f
cw_dl    DL    VSS  20f
cw_dr    DR    VSS  20f
cw_gxl   GXL   VSS  30f
cw_gxr   GXR   VSS  30f
cw_ol    OL    VSS  15f
cw_vint  VINT  VSS  30f

* estimated wire loads, between blocks and pins
* These stay when the core is drawn.
cw_ib    IB    VSS  10f
cw_out   OUT   VSS  40f
cw_in    IN    VSS  20f
cw_range RANGE VSS  10f

.ends lpf_filter

* ---- Top cell ----
.subckt lpf_top VDD VSS IN OUT IBIAS RANGE
xfilter VDD VSS IN OUT OUT OUT IBIAS RANGE lpf_filter
.ends lpf_top
