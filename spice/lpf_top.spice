* ---------------------------------------------------------------------------
* lpf_top.spice  lpf top cell, leaf blocks and wire loads
* ---------------------------------------------------------------------------

.subckt lpf_top VDD VSS IN OUT IBIAS RANGE

* blocks
xbias  VDD VSS IBIAS TAIL IB                      lpf_bias
xcore  VSS TAIL IN OUT DL DR GXL GXR OL VINT      lpf_core
xpmir  VDD OL VINT                                lpf_pmir
xrsw   VDD VSS RANGE DL DR GXL GXR                lpf_rsw
xcap   VINT VSS                                   lpf_cap
xbuf   VDD VSS VINT OUT OUT IB                    lpf_buf

* estimated wire loads
* Plain capacitors stand for wiring not drawn yet. Each comes off a block
* once that block is drawn and extracted.
cw_tail  TAIL  VSS  15f
cw_ib    IB    VSS  10f
cw_dl    DL    VSS  20f
cw_dr    DR    VSS  20f
cw_gxl   GXL   VSS  30f
cw_gxr   GXR   VSS  30f
cw_ol    OL    VSS  15f
cw_vint  VINT  VSS  30f
cw_out   OUT   VSS  40f
cw_in    IN    VSS  20f
cw_range RANGE VSS  10f

.ends lpf_top
