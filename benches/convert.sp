lpf converter-load bench
* ---------------------------------------------------------------------------
* convert.sp  OUT into a sampling converter, high and low ranges
* ---------------------------------------------------------------------------
* The next stage samples OUT on 10 pF at 1 kHz, tracking for 100 us through
* 1 kOhm, and resets its capacitor to VSS between samples. Each sample pulls
* OUT down by most of its level, and the loop turns what the pair sees of
* that dip into a shift of OUT. IN sits at the top of the span, where the dip
* is deepest and the tail has least headroom.

.include ../spice/lpf_top.spice

.param rsel=1 ssel=0

* supplies
vsup   vdd    0    {vdd}
vref   vref   0    {vdd}

* IBIAS from a reference with 1 GOhm output resistance
iref   vref   nref {ibias}
rrefo  nref   vref 1g
rref   nref   ibias 10k
cref   ibias  0    1p

* bridge at the top of the span, 5 kOhm source
vin    insrc  0    dc 0.70
rin    insrc  in   5k

* range pins, 10 kOhm
vrng   rsrc   0    dc {rsel*vdd}
rrng   rsrc   range 10k
vslw   ssrc   0    dc {ssel*vdd}
rslw   ssrc   slow 10k

xdut   vdd 0 in out ibias range slow lpf_top

* sampling converter, bench switches of 1 kOhm
* track 0 to 100 us of each 1 ms, reset 200 us to 900 us
vtrk   trk    0    pulse(0 1 0 100n 100n 100u 1m)
vrst   rst    0    pulse(0 1 200u 100n 100n 700u 1m)
strk   out    cs   trk 0 swconv
srst   cs     0    rst 0 swconv
csamp  cs     0    10p
.model swconv sw vt=0.5 vh=0.1 ron=1k roff=1e13

* The integrating node starts at the input level, so that Newton reaches the
* operating point without ngspice's transient fallback.
.nodeset v(xdut.vint)=0.70 v(out)=0.70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high range, 30 samples, about 18 time constants at ss_cold
alterparam rsel = 1
reset
* a reset drops the save list, so it follows each reset
save v(out) v(cs) v(in)
tran 10u 30m 0 20u
wrdata convert_high.dat v(out) v(cs) v(in)

* low range, 120 samples, about 5 time constants at ss_cold
* The held value's shift builds up with the range's time constant from the
* unloaded operating point. In 250-sample runs at tt and ss_cold it lay
* within 0.4 uV of its final value here; ff_hot's 250-sample run timed out.
alterparam rsel = 0
reset
* a reset drops the save list, so it follows each reset
save v(out) v(cs) v(in)
tran 10u 120m 0 20u
wrdata convert_low.dat v(out) v(cs) v(in)
.endc

.end
