<!-- ------------------------------------------------------------------------
     design_notes.md  design failures, causes and fixes
     ------------------------------------------------------------------------ -->

# lpf design notes

Each entry records a failure met while designing, with its cause and its fix.
Figures come from schematic runs at tt, 1.8 V, 27 C unless a corner is named.

## 1. Device runs

### 1.1 Input pair inversion level

A run of one pair unit (pfet_01v8, W = 20 um, L = 1 um, source and n-well
together) of the first-cut pair swept V_SG at tt, 27 C and took the specific current where gm/ID falls
to 0.618 of its weak-inversion plateau (IC = 1 in the EKV sense). The plateau is
30.3 per volt, the specific current is 112 nA for the unit (5.6 nA a square),
and the unit's 0.5 nA working current gives an inversion coefficient of about
0.004, with gm/ID at 95 % of the plateau. That pair was in deep weak
inversion. The estimate at the time was that moderate inversion (IC of 0.1 or
more) would raise V_SG by about n UT ln 22, near 80 mV at -40 C, and leave the
tail source out of saturation at ss, 1.62 V, -40 C with IN at 0.70 V. Section
1.5 gives the attempts that followed and the pair now used.

### 1.2 Pair headroom

The same device type at 4.5 nA and W/L 100, source and n-well together, gave
V_SG of 0.806 V at ss, -40 C and 0.794 V at tt, -40 C. The first cut used
W/L 200 a side, so TAIL sat near 1.48 V at ss, 1.62 V, -40 C with IN at
0.70 V.

### 1.3 Tail source

A pfet_01v8 of W = 80 um, L = 4 um mirrored from an equal diode at 10 nA, at ss,
1.62 V, -40 C, gave 9.87 nA with TAIL at 1.20 V and 9.77 nA at 1.50 V, 1 %
over the input span. A W = 40 um, L = 8 um device sits in moderate inversion
and lost 8 % over the same span, so it was not used.

### 1.4 One unit against one column

A diode-connected divider unit (nfet_01v8, W = 0.5 um, L = 4 um) at 0.18 nA
drove the gates of one column of five equal units in series. The table below
gives the unit's current over the column's, with the column's drain at 0.55 V
and, in brackets, at 1.0 V.

| Process | -40 C       | 27 C        | 85 C        |
|---------|-------------|-------------|-------------|
| tt      | 4.73 (4.64) | 4.42 (4.34) | 4.15 (4.09) |
| ss      | 4.79 (4.69) | 4.46 (4.38) | 4.18 (4.11) |
| ff      | 4.68 (4.59) | 4.39 (4.32) | 4.13 (4.07) |

A column of five carries about 1/4.4 of a unit, not 1/5, and the figure falls
12 % from -40 C to 85 C. It scales both ranges alike, so the ratio is kept.

S follows from the tt, 27 C figure. The pair's gm is near 144 nS (5 nA a side
at 28.8 per volt, section 1.1), and a low-range corner of 9.5 Hz on 20 pF needs
1.19 nS, a copy factor of 121. Divided by the column's 4.42 that gives
S = 27.4, rounded to 28. The copy factor is then about 124 in the low range and
12.4 in the high one, which places the corners near 9.8 Hz and 99 Hz. The whole sign-off
run on the schematic gave 9.87 Hz and 100 Hz there, a little above the plan's
aim of 9.5 Hz and 95 Hz. S was kept at 28 because the low-range corner then
spans 7.64 Hz to 12.34 Hz over the corners and temperatures, 27 % above the
lower limit and 30 % below the upper one.

### 1.5 Input pair in moderate inversion

The pair's inversion coefficient is the half-pair current over the specific
current, found in the pair bench where gm/ID falls to 0.618 of its plateau at
a hundredth of the reference. The first-cut pair of ten 20/1 units a side at
5 nA gave 0.0048 there at tt, 27 C, as in section 1.1. The EKV reading of the
local gm/ID against the plateau gave 0.059 for the same pair, because the
kit's gm/ID already falls 5 % between 50 pA and 5 nA a side, so it is printed
(pair_ic_local) but not used for the row. Headroom is judged by gm_droop, the
core's transconductance at IN of 0.70 V over that at 0.55 V at ss_cold. The
first-cut pair gave 0.995 there, with 133 mV across the tail source.

Three pfet_01v8 pairs were tried, each with the tail source (MP1, L = 4 um,
against an 80/4 diode) set to hold fc at tt. The table below gives the pair
bench at tt and at ss_cold and the other benches at ss_cold, from
`signoff sim signoff/lpf.toml BENCH --corner ss_cold` on the schematic with
the first-cut divider (one fixed column, S = 28). Offset sigma is from 30
samples at tt.

| Figure                         | Ten 5/4, MP1 104/4 | Ten 5/2, MP1 88/4 | Ten 2/1, MP1 98/4 |
|--------------------------------|--------------------|-------------------|-------------------|
| Current a side at tt (nA)      | 6.80               | 5.81              | 6.44              |
| Inversion coefficient, tt      | 0.156              | 0.094             | 0.115             |
| gm_droop, ss_cold              | 0.787              | 0.951             | 0.982             |
| Tail V_SD at IN 0.70 V (mV)    | 27                 | 56                | 85                |
| fc_low at tt, 27 C (Hz)        | 9.84               | 9.30              | 9.87              |
| fc_low, ss_cold, -40 C (Hz)    | 5.96 to 7.59       | 6.67 to 7.02      | 7.35 to 7.48      |
| fc_low, ss_cold, 27 C (Hz)     | 8.44               | 7.98              | 8.48              |
| fc_high, ss_cold (Hz)          | 60.1 to 87.2       | 67.2 to 80.6      | 74.0 to 86.2      |
| fc_ratio, ss_cold              | 10.07 to 10.10     | 10.07 to 10.10    | 10.07 to 10.10    |
| THD, ss_cold (%)               | 0.49               | 0.38              | 0.31              |
| Noise, ss_cold (uVrms)         | 45.8               | 44.5              | 46.1              |
| Track error, ss_cold (mV)      | 1.00               | 1.05              | 0.99              |
| Phase margins, buffer and loop | 73.4, 89.0         | 73.5, 89.1        | 73.6, 89.2        |
| Offset sigma at tt, low, high  | 2.83, 1.97         | 2.63, 1.91        | 3.20, 2.69        |

The 5/4 pair leaves 27 mV across the tail, which loses a fifth of its
transconductance at the top of the span, and the low-range corner falls to
5.96 Hz at ss, -40 C with IN at 0.70 V. The 5/2 pair keeps the tail just
saturated but stays below an inversion coefficient of 0.1, and its corner sits
6 % low, because more tail current would take back the droop margin. Units of
1 um length reach the same inversion coefficient at tt with less V_SG at ss,
-40 C than longer units of equal W/L. At W/L 25 a side, ten 2.5/1 units gave
0.104 with 93 mV across the tail, against 0.075 and 43 mV for ten 10/4 units.
The pair of ten 2/1 units is used. Its smaller gate area raises the offset
sigma by about 1 mV in each range.

A level shift was not built. A body-to-VSS nfet_01v8_lvt 4/8 follower at
10 nA drops 0.40 V at ss, -40 C, which leaves its sink at 0 V with IN at
0.40 V. A native nfet_03v3_nvt follower shifts the gates up.

## 2. Failures

### 2.1 High range corner 12 % above Gm / (2 pi C)

The first core used the plan's units (W = 2 um, L = 8 um, P = 10, S = 14). Its
low-range corner was 10.2 Hz, as its transconductance gave, but the high-range
corner was 115 Hz against 103 Hz from Gm / (2 pi C), a ratio of 11.2.

Cause: the transconductance has a pole near 600 Hz in both ranges. Each
column runs at about 40 pA, so each inner node of the series stack has a
conductance near 1.6 nS against several fF of junction and overlap
capacitance, and ten such nodes in series delay the output current by about
0.3 ms. In the low range that pole is 60 times fc, in the high range only 6
times, and the closed loop peaks.

Fix: five units a column of W = 0.5 um, L = 4 um, which cuts the inner
nodes to four and their capacitance about fourfold, and S = 28 to keep the
copy factor. The ratio fell to 10.10 in a run of the core alone. A column of
four W = 1 um units gave 10.25 and a column of five W = 1, L = 8 units 10.32.
The low-range matching cost is about 1 mV of offset sigma on each side, inside
the budget.

### 2.2 Buffer output mirror at half its current

In an early buffer cut, one pfet_01v8 of W = 16 um mirrored from a W = 2 um
diode, both of L = 8 um, gave only 0.52 times its nominal current. The load
and gain stages were rebuilt as instance arrays of the diode's own unit,
which gave the nominal current.

Cause: the kit's pfet_01v8 model raises the threshold with width, and a
mirror of unequal widths copies V_SG, not the current per um. At tt, 27 C
and L = 8 um, a W = 16 um device needs 42 mV more V_SG than a W = 2 um one
at the same 25 nA per um. The diode's gm/ID is 15.5 per volt at 50 nA, so
that step leaves exp(-0.65) = 0.52 of the nominal current.

A device run showed it. A W = 2 um, L = 8 um diode drove outputs of 16 um
in all at tt, 27 C, each drain held at 0.6 V. The table below gives each
output's current over eight times the diode's, at three diode currents
(`make devices` repeats the run).

| Output, 16 um in all                         | 5 nA  | 50 nA | 500 nA |
|----------------------------------------------|-------|-------|--------|
| one W = 16 um device                         | 0.48  | 0.51  | 0.73   |
| eight W = 2 um units                         | 1.00  | 1.00  | 1.00   |
| four W = 4 um units                          | 0.65  | 0.67  | 0.83   |
| one W = 16 um device, nf = 8                 | 0.72  | 0.76  | 0.90   |
| one W = 16 um device, no ad, as, pd, ps      | 0.48  | 0.51  | 0.73   |
| W = 6.99 um, scaled to 16 um                 | 0.51  | 0.55  | 0.76   |
| W = 7.01 um, scaled to 16 um                 | 0.51  | 0.55  | 0.76   |

In the same run, separate diodes of W = 16 um at eight times the current
needed 44 mV, 42 mV and 38 mV more V_SG than the W = 2 um diode. The
model's threshold magnitude was 1018 mV for W = 2 um and 1061 mV for
W = 16 um at every current. Junction areas play no part, and the model's bin edge at W = 7 um moves the
current by less than 0.1 %, so the width dependence is continuous in the
model and not a binning fault. Fingers recover only part of it. The error
is largest in weak inversion and falls to 0.73 at 500 nA, where gm/ID is
7.7 per volt. Every current mirror in the design copies between units of
equal W and L.

### 2.3 Phase margin read as 425 degrees

The first stab bench unwrapped the buffer's loop phase from 1 Hz. Below fc the
filter loop closes around the buffer too, the phase starts near +90 degrees,
and the unwrapped phase at unity gain came out 360 degrees high. The phase at
unity gain is now taken in (-360, 0] degrees, so a loop past -180 degrees reads
as a negative margin and fails.

### 2.4 Low-range noise 72 uVrms at tt

With the first buffer in place the noise bench gave 71.8 uVrms at tt and
74.8 uVrms at ff_hot, against 56 uVrms with a scratch buffer of larger input
devices.

Cause: the OTA senses OUT, so the buffer's own noise reaches OUT high-passed
at fc, and in the low range nearly all of it between 10 Hz and 1 kHz appears
at the output. The buffer's input pair (W = 1 um, L = 4 um) and mirror
(W = 2 um, L = 2 um) were small, and their 1/f noise dominated.

Fix: the pair went to W = 4 um, L = 16 um (same W/L, so the same headroom)
and the mirror to W = 4 um, L = 4 um (same current density). The noise bench
then gave 44.3 uVrms at tt and 48.4 uVrms at ff_hot, and the buffer's phase
margin stayed at 68 degrees or more.

### 2.5 THD at ss_cold nearly twice that at tt

With the first-cut pair (ten 20/1 units a side), the thd bench gave 0.29 %
at tt and 0.50 % at ss_cold. Both meet the 1 % limit, but the rise was not
expected from the pair alone.

Cause: mostly the cap corner. At ss_cold the MIM capacitors are high, which
lowers the high-range corner by 11 % (89.3 Hz against 100.6 Hz with nominal
cap, ac bench, IN at 0.55 V, -40 C), so the pair carries 36.5 mV peak at
20 Hz instead of 32 mV. The third harmonic of a Gm-C stage grows about as
(f/fc) cubed, and 1.13 cubed is 1.43, against 1.41 and 1.39 in the runs
below. The slow, cold pair adds the rest, because its transfer compresses a
little sooner. The tail source is not the cause, although its headroom is
small.

The runs below split the corner. Each is the thd bench in the high range,
with the pair's drive read as half the peak-to-peak of IN less OUT over the
last five periods. The kit moves res and cap together, and the design has
no resistor.

| Process, supply, temperature | Cap     | Pair drive, mV peak | THD, % |
|------------------------------|---------|---------------------|--------|
| tt, 1.8 V, 27 C              | nominal | 31.9                | 0.29   |
| tt, 1.8 V, 27 C              | high    | 36.2                | 0.41   |
| tt, 1.8 V, -40 C             | nominal |                     | 0.32   |
| ss, 1.62 V, -40 C            | nominal | 32.2                | 0.36   |
| ss, 1.62 V, -40 C (ss_cold)  | high    | 36.5                | 0.50   |
| ss, 1.8 V, -40 C             | high    |                     | 0.47   |
| ss, 1.62 V, 27 C             | high    |                     | 0.45   |

A DC run of the OTA alone (high range, VINT and the sense of OUT held at
0.55 V, IN swept) gave a transconductance of 12.4 nS at tt and 12.5 nS at
ss_cold. At 30 mV of drive the output current was 0.945 of the linear
figure at tt and 0.933 at ss_cold, and at 40 mV 0.907 and 0.887. In the
same transient runs the tail carried 10.6 nA at tt and 10.1 nA at ss_cold,
and moved by 0.4 % and 1.3 % over the sine, with at least 136 mV across the
tail source at ss_cold. Raising the supply to 1.8 V at ss_cold lowered THD
only from 0.50 % to 0.47 %. The pair of section 1.5, with more tail current
and a larger overdrive, gave 0.31 % at ss_cold.

The runs are repeated with `signoff sim benches/dev/thd_cause.toml
thd_probe pair_transfer --schematic --corner tt,tt_cap_high,ss_cold_cap_nom,ss_cold`,
and the rows without drive come from the thd bench with `--at`.

### 2.6 Range ratio under mismatch

One column of five 0.5/4 units has a current sigma near 4 %, so the first
cut's single fixed column a side gave the ratio a sigma near 2.8 %. The fixed
area was raised fourfold in two ways, each tried in the whole filter's ac
bench at tt with the first-cut pair (`signoff sim signoff/lpf.toml ac`, and a
scratch copy of the netlists for the variants).

| Divider                                         | Core Gm ratio | fc_ratio, tt, 27 C |
|-------------------------------------------------|---------------|--------------------|
| first cut, 1 fixed of 10 columns, 0.5/4, S = 28 |               | 10.13              |
| 2 fixed of 20 columns, 1/4, S = 56              | 9.98          | 10.29              |
| as above, 40 pF and twice the tail current      |               | 10.16              |
| 2 of 20 columns of three 1.5/4, S = 90, 40 pF   |               | 10.14              |
| 4 fixed of 40 columns, 0.5/4, S = 112           |               | 10.28              |
| 4 fixed of 39 columns, 0.5/4, S = 112           |               | 10.02              |

Cause: the core's transconductance lags more at the high corner than at the
low one. A copy of the core bench, run in .ac, gave a phase of -2.17 degrees at 100 Hz
in the high range and -0.61 degrees at 10 Hz in the low range for the 2 of 20
divider. A lag of phi radians at fc lifts the closed-loop corner by about phi,
so the phases predict a rise of 3.8 % at the high corner and 1.1 % at the low
one. The runs gave 3.1 % between the corner ratio of 10.29 and the core's DC
ratio of 9.98. Two parts make the lag.
The gate line carries the gates of every conducting column, ten times as many
in the high range, against the diode array's fixed transconductance. The
columns' own inner nodes have the same delay in both ranges, which is ten
times larger in phase at the high corner. The inner nodes' junction areas
made no difference when set to zero. The PMOS mirror's pole rises with its
current, but only four to six times between the ranges in that run, not ten,
so it adds a smaller part.

Fix: four fixed columns a side against 39 conducting columns in the high
range, all of 0.5/4 units, and S = 112. The DC ratio of the core is then
9.75 and the corner ratio is centred near 10.0. The lag is a ratio of gate
capacitance to a transconductance set by the same bias current, so it holds
over temperature. The 39 columns gave 10.007 to 10.017 at tt, 9.976 to 9.987
at ss_cold and 10.044 to 10.053 at ff_hot over -40 C to 85 C. A run of 30
fixed-seed mismatch samples at tt gave 9.72 to 10.23 with a sigma of 0.127.
A larger capacitor with a larger current cuts the lag too, but doubles the
MIM area for half the correction.

The pair of section 1.5 runs at a higher current, which speeds the gate line
a little, and the extracted core adds its track capacitance to it. The whole
run of signoff/lpf.toml with the extracted core gave a corner ratio of 10.04
at tt, 27 C and 9.94 to 10.14 over the corners and temperatures, and 9.71 to
10.25 over 30 fixed-seed samples at tt. The core alone (core bench,
signoff/lpf_core.toml, extracted) gave a DC ratio of 9.720 to 9.734.

## 3. Layout of lpf_core

The core is drawn by layout/lpf_core.tcl (`make layout`) and judged by
`signoff run signoff/lpf_core.toml`. The failures below were met on the way.

### 3.1 No contactless strip from the kit's generator

The kit's device generator draws a contact on every source and drain of every
finger, and its parameters offer no way to leave the inner ones out. Each
column is therefore generated as one device of P fingers, and its P - 1
inner contacts and their metal are erased in that generated cell and the
diffusion refilled. That is the one edit made to a generated cell. Each
inner node is then a strip of 0.29 um by 0.5 um with no contact, and the
extraction gives it 0.0725 um2 of junction against 0.145 um2 at the ends.

### 3.2 Contact spacing at the tap-ring corners

Cause: the kit's guard ring, with metal contacts on all four sides, puts them
too close at the corners (KLayout ct.2 and m1.1, Magic mcon.2 and met1.1).
Fix: metal contacts on the left and right sides only. The local interconnect
stays continuous all round.

### 3.3 Latch-up rule in the wide divider rows

Cause: n diffusion in the middle of the divider rows lay 15 um or more from a
p tap (LU.2, 344 errors). Fix: p-tap strips between the divider rows, from
ring to ring.

### 3.4 Operating point of the extracted core at -40 C

Cause: on the extracted netlist, with its wire capacitance, Newton, gmin and
source stepping often fail at -40 C, and ngspice falls back to a transient of
10 us from zero, which leaves nodes that charge by nanoamps into picofarads far
from settled. The core's ratio read 16.2 at tt and 7.6 at ff_hot, -40 C.
Removing junction areas, dummies or capacitors, one at a time, did not help.
Fix: the fallback transient runs 20 ms (`optran 1 1 1 10u 20m 0` in the
configurations' spice init). The ratio then agrees with the schematic's to
0.02 %.

### 3.5 Script traps

A helper procedure named `port` hid Magic's own `port` command and was
renamed. The generator gives cells with identical parameters the same name,
so the edited column cell is renamed before the unedited dummy strip is
generated. A row of columns with no fixed column has no DL or DR via, so
tracks with no vias are skipped.

### 3.6 Pair bench stalled on the extracted core

The first pair bench held DL and DR at ac ground through 1 F capacitors and
swept the reference in a dozen operating points. On the schematic it ran in
70 s. On the extracted core it ran for more than 12 minutes at tt and ss_cold
and was stopped.

Cause: most operating points of the extracted core fall back to the 20 ms
transient of section 3.4, and a 1 F capacitor charged by nanoamps holds DL and
DR near 0 V through it, so each point ends unsettled and slow. Fix: DL and DR
are held by 0 V probes at 0.40 V, where the diode arrays carry a fixed current
and the change in each probe's current is the pair's own. The bench then ran
in 68 s on the extracted core and gave an inversion coefficient of 0.1147,
against 0.1147 on the schematic. The droop copies moved to a bench of their
own (droop), which runs only at ss_cold.

## 4. Crossings and mismatch

### 4.1 Crossings

`make crossings` runs each block's shortest bench once at the crossings of
process, supply and passives that the specification's ranges allow, with the
extracted core in place: idd for lpf_bias, ac for lpf_core, lpf_rsw and
lpf_cap, offset for lpf_pmir and stab for lpf_buf. The passives crossings keep
the supply and temperature of their process's corner. The table below gives
the figures of that run. Every row held, so no block was mended and no row was
added for these cases.

| Crossing                              | fc_low (Hz)  | fc_high (Hz)  | fc_ratio | idd (uA) | Buffer PM (deg) | Loop PM (deg) | Offset (mV) |
|---------------------------------------|--------------|---------------|----------|----------|-----------------|---------------|-------------|
| ss, 1.62 V, -40 C, high res and cap   | 7.20 to 7.33 | 71.6 to 72.8  | 9.94     | 0.726    | 73.6            | 88.0          | 0.47        |
| ff, 1.62 V, 85 C, low res and cap     | 10.8 to 10.9 | 109.7 to 110.2| 10.14    | 0.748    | 68.4            | 87.0          | 1.14        |
| ss, 1.62 V, -40 C, low res and cap    | 9.14 to 9.31 | 91.4 to 93.0  | 10.00    | 0.726    | 69.8            | 87.5          | 0.47        |
| ff, 1.98 V, 85 C, high res and cap    | 8.84 to 8.89 | 88.9 to 89.4  | 10.05    | 0.768    | 72.5            | 87.6          | 1.90        |

The offset column is the larger systematic offset of the two ranges, without
mismatch, at the crossing's own temperature.

### 4.2 Mismatch, 300 samples

`make mismatch` runs the offset and ac benches at tt with the extracted core,
once with the 30 fixed seeds of CI and once with 300. The table below gives
both runs. The mean of the ratio is taken over each sample's three input
levels.

| Figure                         | 30 samples     | 300 samples    |
|--------------------------------|----------------|----------------|
| Offset sigma, low range (mV)   | 3.10           | 2.69           |
| Offset sigma, high range (mV)  | 2.67           | 2.29           |
| Largest offset, either (mV)    | 7.25           | 9.25           |
| fc_ratio mean                  | 10.000         | 10.036         |
| fc_ratio sigma                 | 0.139          | 0.132          |
| fc_ratio least                 | 9.708          | 9.697          |
| fc_ratio greatest              | 10.246         | 10.489         |

Every one of the 300 samples lies inside 9.5 to 10.5, with a sigma of 1.3 %.
The first cut, with one fixed column a side, gave a sigma of 2.6 % and 36 of
300 samples outside the window in the same target on its schematic. The
largest sample, 10.489, sits 3.4 sigma above the mean and 0.011 below the
limit. A normal spread of that mean and sigma puts about one part in four
thousand above 10.5. The 30 samples of CI give an
offset sigma a little above the 300-sample figure in both ranges.

## 5. Model of errors and noise

The model (lpf/model.py, with its block fits in lpf/fit.py, the reading of
the block runs in lpf/blocks.py and the long records in lpf/records.py) solves C_INT dV_INT/dt = I_OTA(V_id, V_cm) + I_0 -
g_o V_INT with V_OUT = V_INT. The model bench (benches/model_bench.py, bench
model of signoff/lpf.toml) measures every parameter at the corner being
judged, through the corner's header and netlists with the extracted core:

| Parameter             | Block run                                                                         |
|-----------------------|-----------------------------------------------------------------------------------|
| I_OTA(V_id, V_cm)     | 2 s transient ramp of INP, sinh-spaced over 300 mV either side (section 5.4), VINT and INN at the level, each range at 0.40, 0.55 and 0.70 V |
| g_o, I_0              | DC sweep of VINT 50 mV either side of the level, INP and INN at the level         |
| C_INT                 | imaginary part of VINT's admittance at 10 Hz or 100 Hz, every load on the node    |
| lag                   | phase of the current into VINT held, driven from INP, at 10 Hz or 100 Hz          |
| OTA noise             | current into VINT held, referred to INP, fitted as white plus flicker             |
| buffer noise          | OUT referred to VINT, fitted as white plus flicker                                |

The same bench runs the ac and noise decks of the whole filter, each in a
folder of its own beside the block decks, so every comparison below is made
at one corner in one run.

### 5.1 High-range model corner 5 % low

The first model took its corner as (Gm + g_o) / (2 pi C_INT) from the DC
slope of I_OTA. Its bench at tt (block decks and the filter's ac deck in one
folder, extracted core) gave 9.55 Hz and 92.7 Hz against the transistors'
9.72 Hz and 97.6 Hz, errors of -1.8 % and -5.1 %.

Cause: the current into VINT lags the input. A run of VINT held and INP
driven gave a phase of -2.82 degrees at 100 Hz in the high range and -1.03
degrees at 10 Hz in the low range, each a clean first-order lag (78 us and
286 us, the same at both frequencies of each range). This is the lag of the
gate lines and columns that lifts the high corner above the DC ratio (1.4).

Fix: the lag is a model parameter, measured at each range's nominal corner,
and the loop becomes C_INT s V_INT = Gm / (1 + s lag) (V_IN - V_INT) - g_o
V_INT. The model bench then gave errors of 0.13 % to 0.44 % at tt over both
ranges and three input levels. Section 5.5 gives the final bench's figures
at each corner.

### 5.2 Model noise 13 % low

With each density fitted as white plus exactly 1/f, the model gave 38.3 uVrms
from 0.1 Hz to 1 kHz in the low range at tt, against 44.1 uVrms from the noise
deck.

Cause: the buffer's input-referred density falls as f^-0.84, not f^-1 (71
uV/rtHz at 10 mHz, 10.3 uV/rtHz at 1 Hz, 1.55 uV/rtHz at 100 Hz), as the kit's
flicker exponents of 0.84 to 0.89 give. A slope of 1 fitted from 10 mHz to
10 kHz read 1.10 uV/rtHz at 100 Hz. The same two measured densities, used
point by point in place of the fits, matched the noise deck within 0.5 % from
0.1 Hz to 1 kHz, so the parts and their paths (H and 1 - H) were right.

Fix: the flicker exponent is fitted with the two terms (0.84 for the buffer,
1.00 for the OTA at tt). The model then gave 44.66 uVrms, 1.2 % above the
noise deck, and 48.86 uVrms at ff_hot, 1.5 % above.

### 5.3 Block sweeps ten times slower under compatibility mode

At ss_cold the first model bench had not finished its first transfer sweep
after several minutes. Each DC sweep point of the extracted core cost 1.7 s
in the high range at tt under signoff's init, which sets ngbehavior=hsa,
against 0.17 s without it. One sweep at tt, high range, 0.55 V, gave the same
currents in both modes within 5e-5.

Fix: the block decks run with signoff's init less that one line, and the
filter's ac and noise decks keep it whole, so the transistors' corner in the
model bench is the ac bench's.

### 5.4 False DC solutions at -40 C

With the transfer as a DC sweep of 51 sinh-spaced points, the model bench
stopped at ss_cold with a negative Gm in the low range at 0.40 V. One point,
at 3.6 mV, read -1.7 nA into VINT, and without optran it read -2.6 uA. The
node voltages there showed a false solution of the whole circuit (TAIL at
0.49 V, DL at 12 mV, OUT at 0.548 V with VINT held at 0.40 V). The points on
either side were correct, and neither itl2 = 400 nor abstol = 1e-15 moved it.

Fix: the transfer is a 2 s transient ramp through the same sinh mapping, so
INP moves 90 mV/s near zero and the OTA's lag of 290 us shifts the curve by
26 uV at most. At tt, high range, 0.55 V, the ramp and the DC sweep agreed
within 0.02 % in Gm and 0.74 pA over the curve, and each level at ss_cold
took 16 s against 66 s. The model refuses a transfer with a step down of more
than 1 % of its span and a VINT sweep that leaves its line by more than a
tenth of its own swing, so a false point stops the bench with the file named.
The model interpolates the transfer with a monotone cubic. At ff_hot a broken
line through the 51 DC points gave 0.130 % THD against the cubic's 0.129 %.

### 5.5 Model against the transistors at each corner

The model bench gave the figures below, each from `signoff sim signoff/lpf.toml
model --corner CORNER` with the extracted core. fc_err_pct is the larger of
the six (two ranges, three input levels).

| Figure                          | tt      | ss_cold | ff_hot  |
|---------------------------------|---------|---------|---------|
| fc_err_pct, largest (%)         | 0.46    | 0.50    | 0.52    |
| Model corner, low range (Hz)    | 9.71    | 7.31    | 11.25   |
| Model corner, high range (Hz)   | 97.24   | 72.54   | 113.69  |
| C_INT with its loads (pF)       | 20.69   | 23.19   | 18.33   |
| Gm, low range (nS)              | 1.238   | 1.047   | 1.273   |
| Lag, low / high range (us)      | 286 / 78| 324 / 79| 211 / 77|
| Model noise, low range (uVrms)  | 44.66   | 41.82   | 48.86   |
| Against the noise deck (%)      | 1.2     | 0.8     | 1.5     |
| Model THD, 300 mVpp, 20 Hz (%)  | 0.200   | 0.361   | 0.129   |

### 5.6 Range-change charge moved with the integration method

The first glitch block run, with VINT held and 100 us steps, gave 37.0 fC
under the trapezoidal rule against 33.2 fC under Gear for the change from
high to low at tt on the schematic, and the model then missed the whole
filter's glitch by -12 % and +7 %. Cause: under the trapezoidal rule the held
source's current rang by about 7 pA from step to step, which biased the
settled current, and Gear with 100 us steps smeared the fast part, which
decays in about 100 us. Fix: Gear with steps held to 10 us, which gave
36.86 fC against 36.90 fC at 5 us. The model's glitch then lay within 0.4 %
to 0.9 % of a 10 us run of the whole filter (model bench, extracted core,
tt, ss_cold and ff_hot).

### 5.7 VINT sweep off its line

After the splitter was added, one point of the high range's VINT sweep at
0.66 V read 0.55 pA above its neighbours (tt, schematic), and the model
refused the file. Cause: ngspice's default abstol of 1 pA lets a DC point stop
that far off, against output currents near 5 pA in the 1 Hz range. Fix:
abstol of 1e-15 in the block decks. The sweep then lies on its line within
2 fA.

### 5.8 Glitch figure and the func bench's step

With the func bench's 200 us largest step, the low-to-high glitch reads up
to 7 % above a 10 us run of the same filter (1.428 mV against 1.333 mV at
ss_cold on the extracted core, before the charge return of section 6.5). The
row on the glitch judges the func bench's own figure.

### 5.9 Transfer's first point at ss_cold, 1 Hz range

With the four cascode units of section 6.13, the model bench stopped at
ss_cold: the 1 Hz range's transfer at 0.70 V fell by its whole span, 5.37 nA,
at -300 mV. Only the first point, the transient's operating point, read
5.36 nA into VINT; 0.2 ms later the ramp read -8.6 pA and went on smoothly.
Cause: the operating point at -300 mV is a state that the circuit leaves at
once, as in section 5.4. Fix: INP holds at -300 mV for 0.1 s before the
ramp, and the record starts after it.

## 6. Third range and repairs

The 1 Hz range divides the pair's current ahead of the dividers by a splitter
of forty pfet_01v8 2/8 units a side, gates on VSS and bulk on the pair's
n-well. Four units a side always drain to DL or DR, and the other 36 reach
them through lpf_rsw, or a dump diode in the 1 Hz range. The figures below
come from `signoff sim signoff/lpf.toml BENCH --corner C` runs, on the
schematic where it is named and otherwise with the extracted core.

### 6.1 Splitter and dump

Four units of 2/8 a side hold 64 um2 of gate on DL, which puts the
splitter's share of the offset near 1 mV. A single-device run at 0.16 nA a
unit (the pair's current over forty) gave V_SG of 1.01 V at ss, -40 C and
0.71 V at ff, 85 C with the n-well 0.5 V above the source, so the pair keeps
more than 0.4 V across it with IN at 0.70 V. Lowering a unit's drain from
0.4 V to 0 V moved its source by 0.25 mV, about 0.7 % of its current, so L =
8 keeps the split nearly free of the dump's voltage. The dump diode is
fourteen nfet_01v8 36/4 (nf = 8), 504/4 in all against the 56/4 of the
input array on DL, which holds the dump within 15 mV of DL at tt, ss, -40 C
and ff, 85 C and -40 C (device runs at the 1 Hz range's densities).
Section 6.13 later changed the split to five of 49 units a side.

### 6.2 1 Hz ratio low at 85 C on the schematic

The first ac run of the three ranges (schematic, tt) gave a low-range corner
over 1 Hz corner of 10.05 at -40 C and 10.01 at 27 C but 9.43 to 9.50 at
85 C, and 9.30 at ss_cold, 85 C. The core bench agreed (gm_ratio_slow 9.44
at tt, 85 C). Cause: the columns run at a tenth of their low-range current
in the 1 Hz range, about 1.3 pA at tt, and at 85 C the junction leakage of
their inner nodes is of that order. A device run of one unit against one
column at 5.7 pA and 57 pA a unit showed the column's incremental copy rising
6 % at the low current at tt, 85 C with the schematic's junctions (every unit
0.145 um2 and 1.58 um of edge a terminal). With the drawn strip's bare inner
nodes (0.072 um2 and 0.58 um each) the same run gave 0.9 %, 0.2 % and 3.1 %
at tt, ss and ff, 85 C. The extracted core gave a ratio of 9.94 to 10.07 at
tt and ss_cold and 10.38 at ff_hot, 85 C (ac bench, extracted core, with the
cascodes of section 6.3). The schematic's column junctions overstate the
inner nodes, so the 1 Hz ratio at 85 C is judged on the extracted core.

### 6.3 Leakage balance and output cascodes

In the 1 Hz range at tt, 85 C, the core's OL side sank 1.2 pA more than its
VINT side with OL held at 1.2 V and VINT at 0.55 V, 10 mV of systematic
offset on 0.13 nS. With OL held at 0.55 V the two sides matched exactly. A
run of one idle column (gate on VSS) gave 0.72 pA at 0.55 V and 0.026 pA more
at 1.2 V, so the 35 idle columns' drain-induced leakage made most of it.

Attempt 1: two extra idle columns with their drains on VINT alone cut the
difference to 0.2 pA at tt, 85 C and 0.3 pA at ff_hot, 85 C (schematic), but
only at one pair of drain voltages.

Attempt 2, kept: nfet_01v8 cascodes, sixteen 0.5/4 units a side in lpf_pmir,
hold the core's drains on both sides (OLC and VCR) at the same voltage, about
0.2 V below a bias VCN made by one 0.5/4 diode on 2.2 nA in lpf_bias. The
extra idle columns were taken out again. The systematic offset at 85 C fell
to 0.27 mV (low and high ranges) and 1.27 mV (1 Hz range) at ff_hot, the
offset sigma at tt to 2.12, 1.60 and 2.40 mV in the low, high and 1 Hz
ranges, and the track error to 0.31 mV at worst (offset and func benches,
extracted core, 30 samples at tt). The cascodes' sources sit at 0.14 V
(high range) to 0.29 V (1 Hz range) at tt. Their pole scales with the
current, so it lags each range's corner by the same phase and leaves the
ratios in place.

### 6.4 Supply rejection 36 dB on the extracted core

A 10 mV, 50 Hz sine on VDD reached OUT 36.5 dB below it in the low range at
tt on the extracted core, 59.8 dB on the schematic (psrr bench). Cause: OL
follows VDD through the mirror's diode, so every femtofarad from OL to VSS
draws a ripple current that the mirror copies into VINT, and coupling from OL
to VINT counts twice. The core put 291 fF on OL, and a run without it gave
59.9 dB.

Attempt 1: VSS shields between the OL and VINT tracks and between DL and DR,
and the track order swapped from row to row, cut OL-VINT from 97.6 fF to
2.5 fF and DL-DR from 106.8 fF to 4.9 fF, but OL to VSS rose to 283 fF, so
the figure held at 36.5 dB (low), 42.7 dB (high) and 39.8 dB (1 Hz).

Attempt 2: a MIM capacitor from the inner node of the mirror's output stack
next to VINT, which also follows VDD, to VSS, to draw the same ripple from
the output. 10, 13 and 16 um squares gave at best 49.5 dB (low range, tt,
small-signal run at 50 Hz), because the stack's inner node shifts the
current's phase.

Attempt 3, kept: the cascodes of section 6.3 keep OL's large capacitance on
OLC, which does not follow VDD. The psrr bench then gave 67.6, 71.9 and
68.8 dB at tt, 68.1 to 70.1 dB at ss_cold and 66.5 to 72.6 dB at ff_hot.

### 6.5 Range-change glitch

The glitch after a change between the low and high ranges was about 4 mV on
the first extracted core. Cause: the mirror's gate node OL moves by about
n UT ln 10 when its current changes tenfold, and the charge on its gates
(about 30 fC) is taken from the left columns' current, so it reaches VINT
late while the right side's change is direct. On the schematic the glitch
followed the mirror's gate area: 1.86, 0.98 and 0.34 mV at tt for stacks of
2/8, 2/4 and 1/2 units (func-like run, low to high). A smaller mirror was not
taken, because the mirror's mismatch acts on its whole current, leakage
included, in the 1 Hz range at 85 C.

Attempt 1: the layout's couplings of GXL to OL (46.5 fF) and GXR to VINT
(11.2 fF) were cut to 3.2 fF and 3.4 fF, and with the cascodes the func
bench gave 1.47 to 1.54 mV at tt, 1.33 to 1.43 mV at ss_cold and 1.42 to
1.44 mV at ff_hot.

Attempt 2: a 7 um MIM square (about 100 fF) from GXR straight to VINT, to
return the charge by the gate line's own swing, gave 1.56, 2.23 and 0.97 mV.
The returned charge arrives at once and the mirror's late, so each change
left a dip and a peak, and at ss_cold the gate line swings 0.42 V against
0.29 V at tt.

Attempt 3: the same capacitor from GXR to VCR, the right cascode's source,
so that the returned charge passes the cascode with a lag near the mirror's,
gave 0.39 to 1.19 mV at tt, 1.09 to 1.89 mV at ss_cold and 0.28 to 0.62 mV at
ff_hot, too much charge.

Attempt 4, kept: a 5 um square (about 55 fF) from GXR to VCR gave 0.60 to
0.61 mV at tt, 0.32 to 0.95 mV at ss_cold and 0.89 to 0.91 mV at ff_hot,
inside the 1 mV aim. A 4 um square gave 0.91, 0.60 and 1.13 mV. The charge
tracks the gate-line voltage, which falls with temperature, while the
mirror's charge holds nearly steady, so the margin is thinnest at ss_cold
and ff_hot.

### 6.6 Transconductance 16 % low at 85 C on the extracted core

With the splitter first drawn, the low-range corner at tt, 85 C was 8.14 Hz
on the extracted core against 9.71 Hz before. The core's transconductance
was 1.024 nS against 1.214 nS on the schematic, with DL 8 mV low. Cause: the
splitter rows' end dummies had their diffusion on VSS inside the n-well on
TAIL, and the extraction gave one of them the whole VSS net's p diffusion
(687 um2, 8 mm of edge) as a junction to the n-well, which leaked about 2 nA
of the tail's 13 nA at 85 C. Fix: the dummies' diffusion and gate on the
row's pair drain net, so no pfet has a terminal on VSS. The transconductance
then read 1.201 nS.

### 6.7 Operating point

ngspice's transient fallback settles the low range only about 90 mV in
20 ms. Every bench that runs an operating point now sets a nodeset of VINT
and OUT at the input level, and benches/post_op.py reads each run's log and
fails the run, with no figures, when an operating point came from the
fallback or the log can't be read. The first `.nodeset v(xdut.xfilter.vint)`
was ignored with a warning, because lpf_top passes VINT up as its own net,
so the node is xdut.vint. No bench fell back at any corner on the schematic.

### 6.8 Tail mirror of unequal fingers

The tail diode was 80/4 in 20 um fingers and the tail source 98/4 in 24.5 um
fingers, so the copy followed the kit's width-dependent threshold of section
2.2. Both are now 2/4 units, forty in the diode and forty-nine in the
source. The tail current (pair bench, schematic) moved from 12.87 to
13.07 nA at tt, from 12.29 to 12.41 nA at ss_cold and from 13.23 to 13.47 nA
at ff_hot, and fc_low at tt, 27 C from 9.78 to 9.82 Hz to 9.92 to 9.95 Hz.

### 6.9 Droop above the span

At ss_cold with IN at 0.75 V the core's transconductance is 0.886 of that at
0.55 V, with 39 mV across the tail source, against 0.980 and 84 mV at 0.70 V
(droop bench, schematic). The tail leaves saturation within 50 mV above the
span, so the 0.75 V figure is a stretch row.

### 6.10 Offset sigma in the 1 Hz range at 85 C

The offset bench with 30 samples at ff_hot, 85 C gives an offset sigma in the
1 Hz range far above the 2.40 mV at tt. Cause: at 85 C the core leaks
several times the range's own output current into OLC, and all of it passes
the PMOS mirror, whose mismatch (about 3 % a sigma for stacks of four 2/8
units) turns it into a current error at VINT against a transconductance of
0.12 nS. In the low range the same error is a tenth as large at the input.

The first text of this note put the leakage on the drains on OLC alone. The
offset bench now prints the mirror's current and its parts at ff_hot, 85 C in
the 1 Hz range (mirror_slow_pa, mirror_signal_slow_pa, mirror_leak_slow_pa
and the leak_*_slow_pa figures, from sense sources in the core's nets). The
table below gives them for the design with four cascode units a side and for
the kept design (extracted core, nominal run of the offset bench).

| Part of the mirror's current         | Four cascodes | Kept design | Unit |
|--------------------------------------|---------------|-------------|------|
| Whole mirror current                 | 35.32         | 21.61       | pA   |
| Signal, the range's own current      | 5.55          | 6.68        | pA   |
| Idle columns' channel current        | 27.91 (1)     | 9.69        | pA   |
| Idle columns' drain junctions        |               | 4.19        | pA   |
| Fixed columns' drain junctions       |               | 0.46        | pA   |
| Cascode junctions, both sides        | 2.55          | 1.28        | pA   |
| VCN diode's junction                 | 0.70          | -0.70       | pA   |

(1) The first run summed the columns' channel and drain-junction currents
in one figure. The leakage is mostly the idle columns' channel current, not
the junctions.

Attempt 1: the first cut of the range, without cascodes, gave 7.75 mV
(schematic).

Attempt 2: the cascodes of section 6.3 gave 7.50 mV (extracted core, whole
sign-off run). They balance the drain voltages but leave the leakage on OLC.

Attempt 3: mirror stacks of 4/8 units, twice the gate area, gave 5.55 mV but
a range-change glitch of 2.09 mV at ff_hot (offset and func benches,
extracted core), because the glitch follows the mirror's gate charge
(section 6.5). That mirror was not kept. The four cascode units of section
6.13 later took the cascodes' share down, and the row read 7.26 mV.

Attempt 4, kept: the idle columns' leakage cut at its source. The switched
columns' sources moved to a rail RS that lpf_rsw drives with the ground phase,
VSS while they conduct and VDD while they idle, so an idle column's bottom
unit sits at a gate-source voltage of -VDD. The fixed columns' sources sit on
RF through an always-on copy of the same switch, so the ratio stays a count
of units. The drawn columns are paired in one strip with a shared middle
drain, and the cascodes are two units a side, with a two-unit series diode
for VCN. The table below gives the mirror's current at ff_hot, 85 C in the
1 Hz range for each step alone and together (offset bench, extracted core).

| Step                                   | Mirror current | Unit |
|----------------------------------------|----------------|------|
| Four cascodes, before                  | 35.3           | pA   |
| Lifted source rail alone               | 31.0           | pA   |
| Shared drains alone                    | 27.4           | pA   |
| Two cascode units alone                | 34.0           | pA   |
| Lifted rail and shared drains          | 22.9           | pA   |
| All three, kept                        | 21.6           | pA   |
| Switch in each idle column's drain     | 11.2           | pA   |

The switch in each idle column's drain leaked least but was not kept: it
puts a device in series with the dividing columns, so the ratio is no
longer a count of identical units. With all three steps the idle columns'
channel current falls from 27.9 pA to 9.7 pA, and it is still the largest
part of the mirror's current that is not signal.

Paired columns gave OLC and VCR equal capacitance, and the range-change glitch
at ff_hot rose from 0.91 to 1.05 mV (func bench, extracted core). A 4 um MIM
square, 32 fF, from VCR to VSS in lpf_pmir restores the balance: 0.50, 0.88
and 0.94 mV at tt, ss_cold and ff_hot. offset_sigma_slow_hot reads 3.35 mV
with 30 samples (offset bench, extracted core), within the 5 mV row.

### 6.11 Sampled ratio at every corner

The high-to-low ratio is now sampled at each corner at the temperature where
its spread over the corners is worst, -40 C at ss_cold and 85 C at ff_hot.
The table below gives the 30 fixed-seed samples of the sign-off run (the
ss_cold column from `signoff sim signoff/lpf.toml ac --corner ss_cold --at
temp=-40 --samples 30`, after the shunt change below), each sample's three
input levels taken together.

| Figure                 | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C |
|------------------------|----------|----------------|--------------|
| fc_ratio mean          | 10.015   | 9.906          | 10.166       |
| fc_ratio sigma         | 0.111    | 0.136          | 0.096        |
| fc_ratio least         | 9.834    | 9.703          | 10.008       |
| fc_ratio greatest      | 10.212   | 10.150         | 10.338       |
| Margin to the window   | 4.4 sigma| 3.0 sigma      | 3.5 sigma    |

The splitter's lag at the pair's drains and the cascodes' lag raise the high
range's corner a little more than the low range's, so the ff_hot mean moved
from 10.10 to 10.17 while ss_cold sits at 9.91. A column more or less moves
the ratio by 2.6 %, more than the spread to be centred, so the 39 columns were
kept, and the margin to 9.5 and 10.5 was not widened beyond about 3 sigma at
the extreme corners.

One ss_cold sample first had no operating point in the 1 Hz range: Newton,
gmin and source stepping all failed, and the fallback transient ended with
VINT at 14 mV, so post_op.py failed the run. A 1.5 s transient from the same
state settled to the input level, and with the node shunt at 1e14 Ohm instead
of 1e15 Ohm Newton found the point directly. The shunt adds at most 20 fA to
a node. Set for the whole configuration, it moved the pair bench's inversion
coefficient from 0.111 to 0.077 (tt), because that bench reads gm/ID down to
pA currents, so the 1e14 Ohm shunt is set in the ac deck alone.

`make mismatch` now runs 300 samples at each corner at its sampled rows'
temperature (section 6.14 gives its run of the present design). Its run for
the design before the splitter change was not completed. On the extracted
core each ac sample takes about 75 s with eight runs in parallel, so 300
samples need about 47 minutes a corner. The run at ss_cold, -40 C was
stopped after the offset bench's 300 samples and 39 of the ac bench's, and
ff_hot was not started, so the 300-sample figures of section 4.2 still
describe the design before the third range.

The five-of-49 splitter and the four cascode units of section 6.13 change
the netlist's device count, and with it the draw of every fixed-seed sample.
That draw gave, at ss_cold, -40 C, a mean of 9.874, a sigma of 0.165 and a
least value of 9.444 (sample 3), so fc_ratio_sampled_cold was missed
(section 6.15 gives the repair attempts). The
nominal ratio there moved by 0.1 % only (9.894 to 9.906). Over the three
draws run at ss_cold, -40 C (sigma 0.136, 0.169 and 0.165, means 9.874 to
9.906) the mean sits about 2.4 sigma above 9.5, so about one draw in five
misses with 30 samples. The spread is the low range's four columns against
the high range's 39, in weak inversion, where a threshold mismatch gives a
current mismatch 1.5 times larger at -40 C than at 85 C. Three sigma at
-40 C needs about 1.5 times the columns' gate area, which also moves the
gate-line charge of section 6.5 and the idle columns' leakage of section 6.10;
section 6.15 tried it.

### 6.12 SLOW-change glitch

A change of SLOW moves the mirror's current tenfold (RANGE low) or a
hundredfold (RANGE high), and the mirror's gate charge reaches VINT late, as
at a range change (section 6.5), but no gate line swings to return it. The
func_slow bench changes SLOW four times, each with IN held at 0.70 V, and its
row glitch_slow (at most 1 mV, a row of the project's own) takes the largest
excursion of OUT outside the band between the settled levels before and after
each change. The table below gives the four excursions at tt of the design
without a charge return (func_slow bench, extracted core).

| Change                | Excursion, mV | Time after the edge, ms |
|-----------------------|---------------|-------------------------|
| 1 Hz to low, dip      | 0.673         | 2.8                     |
| low to 1 Hz, peak     | 0.682         | 6.9                     |
| 1 Hz to high, dip     | 1.272         | 0.5                     |
| high to 1 Hz, dip     | 0.566         | 0.1                     |
| high to 1 Hz, peak    | 1.271         | 8.5                     |

The same design gave at most 0.95 mV at ss_cold and 0.58 mV at ff_hot. With
RANGE high, SLOW rising first gives a dip within 0.1 ms, the right gate
line's return of section 6.5 at a high-to-low change, and then the mirror's
late peak.

Attempt 1: lpf_rsw gives its inverted SLOW to lpf_pmir, and a 2 um MIM square
(about 9.5 fF) from it to VCR returns the charge. tt gave 1.32 mV. Charge
that pulls VCR down turns the right cascode on and reaches VINT within 50 us
(VINT fell 1.31 mV in a run that saved VCR, OLC and OL), while charge that
lifts VCR waits for the column current, so the return is fast one way and
slow the other.

Attempt 2: the buffered SLOW, in phase with SLOW, into OLC, so that the
returned charge passes the mirror with the mirror's own lag. A 2 um square
gave 0.79 mV at tt, 1.11 mV at ss_cold and 0.49 mV at ff_hot. The low-range
changes fell to 0.07 mV at tt, and the high-range late parts to 0.5 mV, but
about a quarter of the returned charge reaches VINT at once through the
mirror's gate capacitance, which deepens the first dip of the high-to-1 Hz
change (1.11 mV at ss_cold).

Attempt 3: less returned charge. The runs below edit the capacitor in the
func_slow run folder's netlist and rerun it; side lengths below 2 um are not
drawn by the kit's MIM generator, so two 2 um squares in series (about
4.8 fF, their middle node floating) stand in for a 1.4 um square.

| Return into OLC         | tt    | ss_cold | ff_hot | Unit |
|-------------------------|-------|---------|--------|------|
| 1.0 um square           | 1.060 | 1.004   |        | mV   |
| 1.25 um square          | 0.959 | 1.024   | 0.363  | mV   |
| 1.5 um square           | 0.839 | 1.052   |        | mV   |
| two 2 um squares, series| 0.904 | 1.035   | 0.387  | mV   |
| 2 um square             | 0.786 | 1.114   | 0.494  | mV   |
| 2.5 um square           | 0.914 |         |        | mV   |
| 3 um square             | 1.088 |         |        | mV   |

The series pair is kept. No size meets 1 mV at both tt and ss_cold, because
the high-to-1 Hz change's first dip is the high-to-low range change's own
glitch, 0.95 mV at ss_cold (section 6.5), and every returned charge adds to
it. The row stays listed as unmet with 1.035 mV at ss_cold (1.038 mV with
the four cascode units of section 6.13). Meeting it needs
the range change's fast part cut first, for example a return whose charge
does not pass the right cascode at once.

### 6.13 1 Hz ratio at 85 C under mismatch

The 1 Hz range's ratio (low-range corner over 1 Hz corner) is now sampled at
ss_cold, -40 C and ff_hot, 85 C as well as tt, 30 fixed-seed samples each,
with `signoff sim signoff/lpf.toml ac --corner C --at temp=T --samples 30`
(extracted core, the other blocks from their schematics). The design of
section 6.1 gave the figures below; each sample's three input levels are
taken together.

| Figure                  | ss_cold, -40 C | ff_hot, 85 C |
|-------------------------|----------------|--------------|
| Sampled mean            | 10.028         | 10.341       |
| Sampled sigma           | 0.110          | 0.135        |
| Least                   | 9.773          | 10.085       |
| Greatest                | 10.203         | 10.635       |
| Values outside 9.5-10.5 | 0              | 13 of 90     |

The nominal ratio at ff_hot, 85 C was 10.275, so the row fc_ratio_slow_sampled_hot
failed.

Attempt 1: five of 49 splitter units a side on DL and DR instead of four of
forty, a count of 9.8 rather than 10, which centres the leakage's rise at
85 C (section 6.2). The dump diodes were kept at 504/4, 2.2 % below the
input array's current density in the 1 Hz range. The nominal ratio fell to
10.06 at ff_hot, 85 C and 9.83 at ss_cold, -40 C, but the samples at 85 C
spread further: mean 10.197, sigma 0.192, greatest 10.730, 6 of 90 outside.
The same samples at -40 C gave mean 9.854 and sigma 0.103, and a sample's
figure at 85 C correlated only 0.51 with its figure at -40 C, against 0.99
for the high-to-low ratio. The offset bench at ff_hot, 85 C with the same 30
samples explains the rest: each sample's rise from -40 C to 85 C correlated
0.95 with the square of its offset difference between the 1 Hz and low
ranges, and every sample with more than 10 mV of 1 Hz offset rose 0.39 to
0.87. The leakage that the mirror carries (section 6.10) unbalances the pair
in the 1 Hz range alone, and the unbalanced pair loses transconductance, so
the ratio rises. Recentring alone could not hold the samples, whose span at
the two corners (9.69 to 10.73) exceeded the window.
The 98 splitter units, against 80, sit in the pair's n-well and add about
a fifth to TAIL's well capacitance, which the converter's kickback acts on.

Attempt 2, kept: four cascode units a side instead of sixteen, with the
cascode bias's diode current raised fourfold to 8.8 nA (36 2/4 units from
PB), so that the cascodes' sources keep their voltage. The review's sense
sources gave the sixteen cascode units' junctions 10.2 pA of the mirror's
43.4 pA at ff_hot, 85 C in the 1 Hz range (Design review of the lpf plan,
section 6); that share was not measured again here. An operating point at
tt, IN 0.55 V, on the clean clone's run folder of commit dd21457 gave the
cascodes' sources at 0.21 V (low range), 0.14 V (high) and 0.28 V (1 Hz),
and the dump 3.5 mV above DL in the 1 Hz range.
The 1 Hz offset sigma at ff_hot, 85 C fell from 9.32 mV to 7.26 mV (offset
bench, 30 samples; the change of device count draws new samples). The table
below gives the ratio rows of the kept design.

| Figure             | tt, 27 C  | ss_cold, -40 C | ff_hot, 85 C |
|--------------------|-----------|----------------|--------------|
| fc_ratio_slow mean | 9.826     | 9.843          | 10.129       |
| Sigma              | 0.084     | 0.092          | 0.105        |
| Least              | 9.654     | 9.663          | 9.887        |
| Greatest           | 9.970     | 10.006         | 10.349       |
| Margin             | 3.9 sigma | 3.7 sigma      | 3.5 sigma    |

Single-bench runs of the kept design gave a range-change glitch of 0.934 mV
and a glitch_slow of 1.038 mV at ss_cold (func and func_slow benches), beside
0.95 mV and 1.035 mV before, and a supply rejection of 73.9 dB at tt (psrr
bench).

### 6.14 Mismatch at every corner, 300 samples

`make mismatch JOBS=8` ran the offset and ac benches with 300 samples at each
corner at its sampled rows' temperature, on the design of section 6.13 (0.5/4
divider units)
(extracted core, the other blocks from their schematics), in 91 minutes on
this machine. The table below gives its summary (build/mismatch/summary.txt).
The ratios are taken over each sample's three input levels.

| Figure                      | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C |
|-----------------------------|----------|----------------|--------------|
| Offset sigma, low range     | 2.57     | not measured   | 2.73         |
| Offset sigma, high range    | 2.02     | not measured   | 2.03         |
| Offset sigma, 1 Hz range    | 2.89     | not measured   | 6.82         |
| fc_ratio mean               | 10.010   | 9.903          | 10.150       |
| fc_ratio sigma              | 0.141    | 0.174          | 0.122        |
| fc_ratio least              | 9.559    | 9.361          | 9.760        |
| fc_ratio greatest           | 10.411   | 10.387         | 10.496       |
| Samples outside 9.5 to 10.5 | 0        | 3              | 0            |
| fc_ratio_slow mean          | 9.823    | 9.841          | 10.117       |
| fc_ratio_slow sigma         | 0.088    | 0.094          | 0.119        |
| fc_ratio_slow least         | 9.537    | 9.533          | 9.757        |
| fc_ratio_slow greatest      | 10.072   | 10.113         | 10.561       |
| Samples outside 9.5 to 10.5 | 0        | 0              | 3            |

The offset sigmas are in mV. The high-to-low ratio at ss_cold, -40 C sits
2.3 sigma above 9.5, and 3 of 300 samples (1 %) fall below it, as section
6.11 estimated from three 30-sample draws. The 1 Hz ratio at ff_hot, 85 C
has 3 of 300 samples above 10.5; its upper tail is the leakage offset of
section 6.13, which the repair of the 1 Hz range's leakage is to cut.

At ss_cold, -40 C, 5 of the 300 offset runs found no operating point by
Newton, gmin or source stepping, and their transient fallback did not settle,
so post_op.py failed them and the offset sigmas there were not measured. The
ac deck's 1e14 Ohm shunt (section 6.11) is not set in the offset deck, and
no offset row is sampled at ss_cold, so CI does not meet this case.

### 6.15 High-to-low ratio at -40 C under mismatch

Section 6.14's 300 samples put the high-to-low ratio's mean 2.3 sigma above
9.5 at ss_cold, -40 C and 2.9 sigma below 10.5 at ff_hot, 85 C, and the
30-sample draw of section 6.13's netlist missed fc_ratio_sampled_cold
(9.444, sample 3). Two things set that margin: the spread, which is the
threshold mismatch of the low range's four columns in weak inversion, and the
drift of the mean from 9.90 at ss_cold, -40 C to 10.15 at ff_hot, 85 C, which
follows the high range's lag (section 2.6). Three sigma at both ends needs
the drift plus three sigma at each end inside the window of 1.0; at 300
samples that sum is 0.25 + 0.52 + 0.37 = 1.14.

Each attempt below changed every divider unit (input arrays and columns) and
the dump diodes of lpf_rsw together, so that the ratio stays a count of
identical units. The figures come from `signoff sim signoff/lpf.toml ac
--corner C --at temp=T --samples N` in a copy of the project for each
variant, extracted core; the margin is the distance of the mean to the
nearer limit, in sigma.

| Divider                           | Samples | ss_cold, -40 C: mean, sigma, least | ff_hot, 85 C: mean, sigma, greatest | Margin, cold / hot |
|-----------------------------------|---------|------------------------------------|-------------------------------------|--------------------|
| 0.5/4 units, 39 columns, kept     | 300     | 9.903, 0.174, 9.361                | 10.150, 0.122, 10.496               | 2.3 / 2.9 sigma    |
| Attempt 1: 0.5/6, 39 columns      | 30      | 10.060, 0.141, 9.808               | 10.376, 0.097, 10.562               | 4.0 / 1.3 sigma    |
| Attempt 2: 0.5/6, 38 columns      | 30      | 9.752, 0.120, 9.505                | 10.059, 0.088, 10.209               | 2.1 / 5.0 sigma    |
| Attempt 3: 0.5/5, 39 columns      | 30      | 9.937, 0.154, 9.644                | 10.230, 0.106, 10.415               | 2.8 / 2.5 sigma    |
| Attempt 3, more samples           | 87 / 140| 9.976, 0.167, 9.521                | 10.254, 0.122, 10.554               | 2.8 / 2.0 sigma    |

Longer units cut the spread as the square root of their area, but their gate
capacitance lengthens the high range's lag, which lifts the ratio and its
drift (0.32 from -40 C to 85 C with 0.5/6 units against 0.25), and one
column less moves the ratio by 2.6 %, more than the shift wanted. The 30
samples of attempt 3 all held at both corners, but its run to 300 samples,
stopped after 87 samples at ss_cold and 140 at ff_hot, already had 2 samples
above 10.5 at ff_hot, 85 C: its smaller margin, 2.0 sigma, is below the
kept design's 2.3 sigma. A 30-sample sigma is uncertain by about 13 %, so
the 30-sample rows cannot choose between such variants. None was kept: the
0.5/4 units stay, and fc_ratio_sampled_cold is listed as unmet with 9.444.
Three sigma at both ends needs the high range's lag, and with it the drift,
cut, for example by a lower-impedance drive of the gate lines, before the
units grow. Attempt 3 also gave a range-change glitch of 0.933 mV at ss_cold,
glitch_slow 1.052 mV and a 1 Hz offset sigma of 7.06 mV at ff_hot, 85 C
(func, func_slow and offset benches), and a core of 397.6 um by 174.4 um that
passed its sign-off.

The feedback low-pass of section 8.3 lifts the ratio by about 0.45 % at
tt. In the sign-off run of commit 44de416 the 30 samples at
ss_cold, -40 C reach from 9.486 (sample 26) to 10.293, and fc_ratio_sampled_cold
is still listed as unmet with 9.486.

## 7. Run time and bench windows

A clean clone's `.ci/run` ran once in 30.5 minutes on a quiet machine and
once in 77 minutes on a loaded one, where the model bench timed out at two
corners against signoff's 30-minute limit. The figures below are wall times
of single runs on this machine (8 cores), read from the run logs.

### 7.1 Model bench one deck after another

The model bench ran its block decks one after another, 28.6 minutes at tt on
the loaded machine. It now starts each deck in a folder of its own with one
ngspice thread, seven at once (two since section 7.4), and the OTA transfer deck
as one run a range. On a quiet machine at tt the bench took 732 to 748 s one
deck after another and 273 s in parallel, the time of the OTA deck of the 1 Hz
range, with every figure of its report the same to the last printed digit.

### 7.2 Ac deck's operating points

Each of the ac deck's nine cases reloaded the circuit, found its operating
point with `op`, then found it again inside `ac`, both times by dynamic gmin
stepping, before a sweep of 281 points. The table below gives one deck run at
tt, 27 C on the extracted core, alone on a quiet machine.

| Deck                                   | Run 1 | Run 2 | Unit |
|----------------------------------------|-------|-------|------|
| op, then ac with its own op            | 43.4  | 37.3  | s    |
| ac alone, its op once                  | 24.1  | 23.9  | s    |
| ac alone, 161 points a range           | 23.3  | 24.9  | s    |

A case's gmin stepping takes about 1.5 to 2 s and its sweep about 1 s; the
rest is the reload of the circuit. The separate `op` was dropped, which cuts
the deck by about 40 %. Its .dat files were the same to the last digit at
tt, -40, 27 and 85 C, and `signoff sim signoff/lpf.toml ac --corner tt
--samples 0` gave the same corners and ratios (fc_low 9.74 to 9.77 Hz,
fc_high 97.5 to 97.8 Hz, fc_slow 0.972 to 0.975 Hz at 27 C). Sweeps cut to
each range's own band saved nothing and were not kept.

### 7.3 Func bench windows read the settling tail

At ss_cold the func bench's 0.40 V and 0.55 V track windows read the low
range's settling tail, 0.26 to 0.27 mV where the settled error is 0.017 mV,
and the window before the low-to-high glitch sat 0.25 mV above the settled
level. Cause: the windows were placed for tt's time constant. Fix: every
window now starts at least ten time constants of its range at ss_cold after
its step (low range 0.23 s, high range 23 ms, 1 Hz range 2.3 s), and each
window's two halves must agree within 0.1 mV, or the run fails as still
moving. The func_slow bench's windows follow the same rule.

### 7.4 Model bench out of memory

The first clean clone's `.ci/run` of the design of section 6.13 (commit
df879c8) failed after 991 s: the kernel's out-of-memory killer ended three of
the model bench's decks at tt and the droop deck at ss_cold. Cause: signoff
runs the model bench at its three corners at once, beside its other benches,
and each corner started seven decks, 21 ngspice processes of about 1.1 GB
each with the extracted core (peak resident size of the small-signal, OTA and
range-change charge decks in their first 100 s, read with /usr/bin/time), on
a 24 GB machine. Fix: two
decks at once a corner, six in all. The next clean clone's run stopped at
the model bench's transfer at ss_cold (section 5.9), and the clean clone's
`.ci/run` of commit dd21457, with an empty HOME, then passed in 1,173 s.

### 7.5 Converter bench past the time-out

In the sign-off run of commit 321b179 the converter bench, 30 samples in the
high range and 250 in the low range one after the other, took 28.9 minutes
at tt beside the convert-slow runs, and its run at ff_hot passed signoff's
30-minute time-out. Cause: a 1 kHz sampling record costs about 3.5 s of one
core for each millisecond, alone, with the extracted core, and the low range
held 13 time constants at ss_cold. Fix: the low range's record is 120
samples, about 5 time constants at ss_cold. In that run's 250-sample records
the held value at sample 120 lay within 0.1 uV of sample 250's at tt and
within 0.4 uV at ss_cold. A maximum step of 100 us in place of 20 us cut the
high range's run at tt only from 105 s to 89 s and moved its figure by
0.03 uV, so the step stays at 20 us.

### 7.6 Clean clone's run past 45 minutes

The clean clone's `.ci/run` of commit 4c3b0fe, with an empty HOME, passed
in 50.3 minutes (3,018 s) on this machine's 8 cores, above the 45 minutes
that CI is given. The whole run of signoff/lpf.toml spent 2,482 s on its
rows and 261 s on its faults, and signoff/lpf_core.toml runs after it.
Where the time went, from the run folders' times: each ac run took about
1 minute, and the ac bench runs 99 of them (30 samples at each of three
corners, and nine temperatures), beside 61 offset runs, the converter
bench (about 11 minutes a corner) and the thd bench (about 12 minutes a
corner). signoff starts the benches in the order in which the rows first
name them, and the supply-rejection bench, named last, ran alone at the end
for about 6 minutes. Not yet repaired. The routes, in order: the ac and
offset decks change their sources with alter in place of alterparam and
reset, which reloads the circuit for each of the nine cases (section 7.2
found the reload to be most of a case's time); the psrr row among the first
of the project's rows; lpf_core's configuration beside the filter's, once
the memory of both is measured. The model bench, a command bench, took
27.4, 28.5 and 24.2 minutes at tt, ss_cold and ff_hot in the sign-off run
of commit 44de416 beside three convert-slow runs, close to signoff's
30-minute time-out; a busy machine can fail it. Its decks run two at once
a corner since section 7.4; more at once needs the memory measured first.

## 8. Sampling converter on OUT

The converter-load bench (benches/convert.sp) samples OUT on 10 pF at 1 kHz,
tracking for 100 us through a 1 kOhm bench switch and resetting the capacitor
to VSS between samples, with IN at 0.70 V from 5 kOhm. It prints OUT's shift
just before a sample and the held value's shift, each against IN, once the
last quarter of the record moves less than 20 uV. The figures below come
from that bench at each corner's own temperature (tt 27 C, ss_cold -40 C,
ff_hot 85 C), extracted core, the other blocks from their schematics.

### 8.1 Sample error of 17.6 mV

On the design of section 6.15 the held value sat 17.63 mV above IN in the
high range and 17.86 mV in the low range at tt (OUT 12.11 mV and 17.89 mV).
Each sample pulled OUT from 0.70 V to about 20 mV, and the buffer's fixed
0.5 uA pull-up took 14 to 16 us to lift the 10 pF back, then overshot by 137
to 170 mV. The pair saw the whole dip, and TAIL followed OUT down by about
0.3 V. The charge of TAIL's 2.04 pF then left through the pair's half on
OUT, and TAIL took about 200 us to recover at the tail current. Both are
one-sided charges that the loop can only return as a standing shift of OUT.
TAIL carried 2.04 pF because the 98 splitter units sat in the pair's n-well.

### 8.2 Splitter in an n-well of its own

The splitter rows moved into a second n-well ring on VDD, below the pair's
ring on TAIL, and the core gained a VDD port. The splitter units keep a
common source and well on each side, so the split stays a count of units.
TAIL's extracted capacitance fell from 2.04 pF to 0.46 pF, most of it the
pair ring's own well, and the held value's shift in the high range at tt
fell to 2.15 mV (OUT 1.50 mV). The ratios did not move (ac bench at tt,
fc_ratio 10.01).

### 8.3 Feedback low-pass

With 0.46 pF on TAIL the kick's charge is still about C_TAIL times the 0.5 V
that TAIL follows, which is about 1.2 mV of shift at the pair's
transconductance, whatever the dip's length. The OTA now senses OUT through
lpf_fbf, 4.1 MOhm of xhigh_po (high_po since section 8.5) and a MIM to VSS. Spread over the filter's
time constant, the dip stays near the pair's linear range and TAIL moves only
a few millivolts, so the loop holds OUT's mean at IN and the shift left is
the dip's area over the sampling period.

Attempt 1: 5.2 pF (21 us) with the old buffer raised the high range's shift
to 2.55 mV. The clipped pair had been cutting the 4.7 V us dip, and the
linear loop now returned all of it. The low-pass is useful only with a short
dip (section 8.4). The pole at 7.5 kHz also lifted fc_high by 1.35 % at tt
(97.3 Hz to 98.7 Hz, fc_ratio 10.01 to 10.14), against 0.3 % in the low
range.

Attempt 2, kept: 1.7 pF (7.1 us, pole at 22 kHz) lifts fc_ratio by 0.45 %
at tt (10.055). Section 6.15's 300 samples put the ratio's mean at 9.903 at
ss_cold, -40 C and 10.150 at ff_hot, 85 C, with sigmas 0.174 and 0.122, so a
lift of about 0.4 % leaves the same margin in sigma at both ends.

### 8.4 Class-AB pull-up

The pull-up of lpf_buf was ten 4/8 pfets on IB. It is now two 4/2 pfets whose
gate PG is coupled to N2 by a 0.39 pF MIM and held at IB by an lvt
pseudo-resistor, so a sample's fall of N2 pulls PG down by about 0.47 V and
the pull-up gives 11 to 17 uA, while at rest it carries 490 nA. OUT comes
back within 10 mV 1.5 to 2.0 us after a sample at every corner, against 14
to 16 us, and overshoots by 26 to 36 mV. On its own, without the low-pass,
it left 1.26 to 1.54 mV of held shift in the high range, the core's part of
section 8.3.

Attempt 1: half the pull-up fixed on IB and one 4/2 unit on PG gave 2.36 us
and 41 mV of overshoot at tt. The fixed half drove little near the target,
so all of the pull-up went on PG (1.98 us, 36 mV).

Attempt 2: a pfet in cutoff as the pseudo-resistor passes femtoamps, below the
1 fS that rshunt puts on every node at ss_cold, so PG sat where leakage put
it. A standard-threshold replica pinned its gate at 0 V at ss_cold, where IB
is only 0.47 V. The kept pseudo-resistor is an lvt 0.42/4 in a well on IB,
with its gate from four replica units on 1.6 nA off the mirror diode.

Attempt 3: a hold time constant of 1.85 to 7 ms (two lvt 0.42/20 in series,
CQ 0.8 pF) let IB's 50 Hz ripple reach OUT through M6, and psrr fell to
50.5 dB at tt. The kept time constants are 42 us (ff_hot) to 0.34 ms
(ss_cold). A sample costs PG 0.09 to 0.27 mV of its 0.47 V swing, and PG is
back within 0.03 mV of IB before the next sample.

The overshoot comes from the first stage, which sinks its 50 nA tail current
from N2 for as long as OUT sits below VINT. A Miller capacitor of 1.8 pF
cut it from 35 mV to 29 mV but slowed the settling to 1 mV from 13.5 us to
16 us, and was not kept. psrr reads 69.6 dB at tt (73.9 dB before), and
buf_pm 74.7 to 77.5 deg.

The kept design, with lpf_fbf on high_po (section 8.5), overshoots by 23.9
to 33.6 mV and stays within 1 mV from 12.2 to 13.3 us after a sample (convert
bench of commit 7bcc98e at tt, ss_cold and ff_hot, extracted core, read by
doc/convert_recovery.py; datasheet, section 5).

### 8.5 False operating point of the feedback resistor

The sign-off run of commit 321b179 voided the ac bench at ss_cold, 27 C
and at ss_cold, -40 C in sample 14: the gain at 1 mHz read 5.8e-12 in the
high range at IN 0.70 V, and five of the sample's nine cases were dead. An
op of the first case gave OUT at 2.60 V, FB at -4.98e9 V and 1 mA from the
supply. Cause: the kit's xhigh_po model scales its body resistance by
1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 = -0.1228, which turns
negative above about 490 V across a 70 um strip, and gmin stepping can
settle on such a state. It showed only with signoff's start-up file, and a
nodeset on FB did not move it. Fix: lpf_fbf is now twenty 0.35 um by 70 um
strips of high_po, a linear resistor model with its temperature
coefficient, 1.41 MOhm, with a 50 um by 50 um MIM of 5.0 pF, so the pole
stays at 22 kHz. The ac bench at ss_cold, 27 C then gave fc_ratio 10.015 to
10.018 (`signoff sim signoff/lpf.toml ac --corner ss_cold --at temp=27`),
and the converter bench's high range at tt 0.167 mV, as before. The
resistor's 4kTR noise falls from 260 to 150 nV/rtHz.

### 8.6 Converter figures

The table below gives the held value's error against IN with the splitter's
own n-well, the low-pass on high_po and the class-AB pull-up together, from
the convert bench of the sign-off run of commit 44de416 and, for the 1 Hz
range, from `make convert-slow` on the same commit. The 1 Hz range's run
takes about 70 minutes a corner alone and runs outside CI.

| Range | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C | Unit |
|-------|----------|----------------|--------------|------|
| High  | 0.167    | 0.064          | 0.254        | mV   |
| Low   | 0.167    | 0.083          | 0.269        | mV   |
| 1 Hz  | 0.183    | not finished   | not finished | mV   |

The 1 Hz range's run at tt held OUT 0.164 mV above IN and the sample 0.183
mV above it. Its runs at ss_cold and ff_hot did not finish within the 90
minutes that the make target then allowed (patience 3) beside the sign-off
run, and have no figure yet. Each of the three runs had grown to about
6.8 GB, because the deck's save list stood before its reset, which drops
it, so every node was kept. The converter decks now save after each reset:
the high range's run at tt then stays at 0.86 GB with the same figure to
0.01 uV, and the make target allows 120 minutes a run (patience 4).
