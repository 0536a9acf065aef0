* ---------------------------------------------------------------------------
* lpf_top.spice  lpf top cell, block wiring and wire loads
* ---------------------------------------------------------------------------

* ---- Filter wiring ----
* OUT_BUF is the buffer's sense of OUT and OUT_OTA the OTA's. The top cell
* joins both to OUT. The stab bench keeps them apart to break each loop.
* The OTA senses OUT through the feedback low-pass on FB.
* VINT is a port so that the model bench can hold the integrating node.
.subckt lpf_filter VDD VSS IN OUT OUT_BUF OUT_OTA IBIAS RANGE SLOW VINT

* blocks
xbias  VDD VSS IBIAS TAIL IB VCN                        lpf_bias
xcore  VSS TAIL IN FB DL DR SL SR GXL GXR OLC VCR VDD RS RF lpf_core
xpmir  VDD VSS VCN OLC VCR VINT GXR SLOW_BUF            lpf_pmir
xrsw   VDD VSS RANGE SLOW DL DR SL SR GXL GXR SLOW_BUF RS RF lpf_rsw
xcap   VINT VSS                                         lpf_cap
xbuf   VDD VSS VINT OUT_BUF OUT IB                      lpf_buf
xfbf   OUT_OTA FB VSS                                   lpf_fbf

* estimated wire loads, core ports to their blocks
* The core is drawn and extracted, so its own tracks and spines are in its
* netlist and their earlier estimates are gone. Each load below is the run
* from a port of the drawn core to the next block. The bias sits above the
* pair, the mirror and range switch at the core's left end beside DL, GXL
* and OL, and the capacitor and buffer at its right end beside VINT, so DR,
* GXR and the core's VINT port (VCR) cross the core's length to the range
* switch and the mirror's cascodes, and VINT crosses back.
cw_tail  TAIL  VSS   5f
cw_dl    DL    VSS   5f
cw_gxl   GXL   VSS   5f
cw_olc   OLC   VSS   5f
cw_dr    DR    VSS  35f
cw_sl    SL    VSS   5f
cw_sr    SR    VSS  35f
cw_gxr   GXR   VSS  35f
cw_vcr   VCR   VSS  35f
cw_vint  VINT  VSS  35f
cw_vcn   VCN   VSS  10f
cw_slowb SLOW_BUF VSS 5f
cw_rs    RS    VSS   5f
cw_rf    RF    VSS   5f
cw_fb    FB    VSS   5f

* estimated wire loads, between blocks and pins
cw_ib    IB    VSS  10f
cw_out   OUT   VSS  40f
cw_in    IN    VSS  20f
cw_range RANGE VSS  10f
cw_slow  SLOW  VSS  10f

.ends lpf_filter

* ---- Top cell ----
.subckt lpf_top VDD VSS IN OUT IBIAS RANGE SLOW
xfilter VDD VSS IN OUT OUT OUT IBIAS RANGE SLOW VINT lpf_filter
.ends lpf_top
