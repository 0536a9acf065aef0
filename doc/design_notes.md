<!-- ------------------------------------------------------------------------
     design_notes.md  design failures, causes and fixes
     ------------------------------------------------------------------------ -->

# lpf design notes

Each entry records a failure met while designing, with its cause and its fix.
Figures come from schematic runs at tt, 1.8 V, 27 C unless a corner is named.

## 1. Device runs

### 1.1 Input pair inversion level

A run of one pair unit (pfet_01v8, W = 20 um, L = 1 um, source and n-well
together) swept V_SG at tt, 27 C and took the specific current where gm/ID falls
to 0.618 of its weak-inversion plateau (IC = 1 in the EKV sense). The plateau is
30.3 per volt, the specific current is 112 nA for the unit (5.6 nA a square),
and the unit's 0.5 nA working current gives an inversion coefficient of about
0.004, with gm/ID at 95 % of the plateau. The pair is therefore in deep weak
inversion, not at the edge of moderate inversion. Moderate inversion
(IC of 0.1 or more) needs about 110 nA a side at this W/L, or W/L near 9 at
5 nA. Either raises V_SG by about n UT ln 22, near 80 mV at -40 C, which puts
TAIL 60 mV below VDD at ss, 1.62 V, -40 C with IN at 0.70 V and leaves the tail
source out of saturation. A level shift between IN and the pair's gates would
be needed. No such circuit has been tried, so moderate inversion stays on the
pending list as unmet.

### 1.2 Pair headroom

The same device type at 4.5 nA and W/L 100, source and n-well together, gave
V_SG of 0.806 V at ss, -40 C and 0.794 V at tt, -40 C. W/L 200 a side is used,
so TAIL sits near 1.48 V at ss, 1.62 V, -40 C with IN at 0.70 V.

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

The thd bench gave 0.29 % at tt and 0.50 % at ss_cold. Both meet the 1 %
limit, but the rise was not expected from the pair alone.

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
only from 0.50 % to 0.47 %.

The runs are repeated with `signoff sim benches/dev/thd_cause.toml
thd_probe pair_transfer --schematic --corner tt,tt_cap_high,ss_cold_cap_nom,ss_cold`,
and the rows without drive come from the thd bench with `--at`.
