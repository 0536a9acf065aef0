<!-- ------------------------------------------------------------------------
     datasheet.md  lpf smoothing filter datasheet
     ------------------------------------------------------------------------ -->

# lpf: 1 Hz / 10 Hz / 100 Hz series-parallel Gm-C smoothing filter, SKY130

## 1. Description

lpf is a first-order, unity-gain Gm-C low-pass filter for the bridge channels of
pressure and flow transmitters. Its corner is 10 Hz or 100 Hz, chosen by the
RANGE pin, or 1 Hz with the SLOW pin high, and its integrating capacitor is on
chip. It runs from 1.62 V to 1.98 V and from -40 C to 85 C, draws 0.77 uA
including its 100 nA reference (idd bench of the sign-off run, section 4), and
drives a converter's 10 pF input.

A symmetrical OTA with a pfet_01v8 input pair charges a 20 pF cap_mim_m3_1
capacitor. Its transconductance is divided by series-parallel current copiers
of identical nfet_01v8 units, as in "NanoWatt, sub-nS OTAs, with sub-10mV input
offset, using series-parallel current copiers" (Arnaud, Fiorelli and
Galup-Montoro, sections II and III). A two-stage Miller buffer copies the
capacitor's voltage to OUT, and the OTA senses OUT through a low-pass of
1.41 MOhm of high_po and 5.0 pF (lpf_fbf), so the buffer's offset and 1/f noise stay
inside the loop.

The range pin changes the copy factor by counting conducting columns. Each
divider has 112 diode-connected units on its gate line and 39 identical columns
of five series units, every unit an nfet_01v8 of 0.5 um by 4 um. Four columns
always conduct. The other 35 take their gates from a switched line that joins
the gate line in the high range and sits at VSS in the low range. Every column
runs at the same current in both ranges, so the DC ratio of the two copy
factors is the count of 39 against 4. The switched columns' sources sit on a
rail RS that lpf_rsw holds at VSS while they conduct and lifts to VDD while
they idle, so an idle column's bottom unit is held off with its gate at -VDD
from its source, and the fixed columns' sources sit on a rail RF behind an
always-on copy of the same switch, so the ratio stays a count of units. The gate lines and columns lag the
transconductance, and lpf_fbf adds its own small lag in the high range, so
the corner ratio sits about 4 % above the core's DC ratio (9.65 from the core
bench against 10.05 from the ac bench of the sign-off run of commit 44de416,
extracted core, tt), near 10.0.

The 1 Hz range divides the pair's current before the dividers. A splitter of
49 pfet_01v8 units of 2 um by 8 um a side, with gates on VSS, sits between
each pair drain and its divider, in an n-well of its own on VDD, so the
pair's tail node carries only the pair's own well. Five units a side always feed the divider,
and the other 44 feed it too unless SLOW is high, when lpf_rsw sends them to a
dump diode held within 15 mV of the divider's gate line. The ratio of the low
range to the 1 Hz range is then the count of 49 against 5, 9.8, which
leaves room for the rise that leakage gives the ratio at 85 C.

Output cascodes of nfet_01v8 units hold the column drains of both sides at the
same voltage, about 0.2 V, below a bias made in lpf_bias. The PMOS mirror's
gate node follows VDD, and the cascodes keep the core's wiring and junction
capacitance off it, which lifts the supply rejection from 36 dB to about 70 dB, and
the equal drain voltages cut the systematic offset at 85 C. Two cascode
units a side keep their junctions' leakage small against the 1 Hz range's
signal. A 55 fF capacitor from the right gate line to the right cascode's
source returns the charge that the mirror's gates take at a range change,
and 32 fF from that source to VSS matches the left side's drain capacitance.

The buffer's output stage pulls down with ten 2/2 nfet_01v8 units and pulls
up with two 4/2 pfet_01v8 units whose gate is coupled to the first stage's
output by 0.39 pF and held at the bias by an lvt pseudo-resistor. At rest
the pull-up carries about 0.5 uA; when a converter's sample pulls OUT down,
it gives 11 to 17 uA and returns OUT within 10 mV 1.4 to 1.7 us after each
sample; OUT then overshoots by 24 to 34 mV and stays within 1 mV from 12.2
to 13.3 us after the sample (section 5). A converter must track OUT for at
least that long; the converter rows of section 4 are for 100 us of tracking.

The input pair is ten pfet_01v8 units of 2 um by 1 um a side, in moderate
inversion, on a 13 nA tail (pair bench of the sign-off run, tt). The core, which
holds the pair, the splitter and both dividers, is drawn in Magic, and every
figure of section 4 is simulated with its extracted netlist in place.

## 2. Block diagram

The blocks of lpf_top and the nets between them are drawn below.

```
 IN ----> INP  [ lpf_core: pfet pair -> splitter -> DL, DR -> nfet SP dividers ] --OLC--> [ lpf_pmir ] --+
          INN (FB) <---- [ lpf_fbf: 1.41 MOhm, 5.0 pF ] <--------------------+   --VCR-->  cascodes,    |
                                                                              |             mirror       |
 IBIAS -> [ lpf_bias ] --TAIL--> pair tail, --VCN--> cascode gates             |                VINT <----+
                       --IB----> [ lpf_buf, class-AB ] <---------------------- | ------ VINT --+-- [ lpf_cap ]
                                      |                                        |
                                      +------------> OUT ----------------------+------> converter, 10 pF
 RANGE, SLOW -> [ lpf_rsw ] --GXL, GXR--> gates of the 35 switched columns
                            --RS, RF---> sources of the switched and the fixed columns
                            --SL, SR<---> splitter's switched units to DL, DR or the dumps
```

## 3. Pins

The top cell lpf_top has the pins below.

| Pin   | Type       | Range            | Notes                                 |
|-------|------------|------------------|---------------------------------------|
| VDD   | supply     | 1.62 V to 1.98 V | -40 C to 85 C                         |
| VSS   | ground     | 0 V              |                                       |
| IN    | analog in  | 0.40 V to 0.70 V | gate of the input pair                |
| OUT   | analog out | 0.40 V to 0.70 V | drives 10 pF                          |
| IBIAS | current in | 100 nA           | into the pin, sets every bias         |
| RANGE | 1.8 V CMOS | 0 or 1           | 0 selects 10 Hz, 1 selects 100 Hz     |
| SLOW  | 1.8 V CMOS | 0 or 1           | 1 selects 1 Hz and overrides RANGE    |

The ranges follow from the two range pins as below.

| SLOW | RANGE | Corner | Conducting columns | Splitter units on the divider |
|------|-------|--------|--------------------|-------------------------------|
| 0    | 0     | 10 Hz  | 4                  | 49 of 49                      |
| 0    | 1     | 100 Hz | 39                 | 49 of 49                      |
| 1    | x     | 1 Hz   | 4                  | 5 of 49                       |

## 4. Electrical characteristics

The figures below come from one whole run of `signoff run signoff/lpf.toml`
on commit 44de416, with the extracted lpf_core in place. The other blocks are
simulated from their xschem netlists, with estimated wire loads between
blocks. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high
resistors and capacitors, and ff at 1.98 V and 85 C with low ones. The fc rows
also run at -40 C, 27 C and 85 C at every corner, and the offset sigma and the
sampled ratios are taken over 30 fixed-seed mismatch samples at tt, and for the
rows that name them at ss_cold, -40 C and ff_hot, 85 C. The source column tags
each figure: "extracted" is a transistor run with the extracted core, and
"model" is the model of section 6, built in the same run.

| Parameter                                   | Limit          | Typical | Worst  | Worst at         | Unit  | Source    |
|---------------------------------------------|----------------|---------|--------|------------------|-------|-----------|
| Low-range corner, IN 0.40 to 0.70 V         | 6 to 16        | 9.75    | 7.10   | ss_cold, -40 C   | Hz    | extracted |
|                                             |                |         | 11.40  | ff_hot, 27 C     | Hz    | extracted |
| High-range corner, IN 0.40 to 0.70 V        | 60 to 160      | 97.9    | 70.7   | ss_cold, -40 C   | Hz    | extracted |
|                                             |                |         | 115.5  | ff_hot, 85 C     | Hz    | extracted |
| 1 Hz range corner, IN 0.40 to 0.70 V        | 0.6 to 1.6     | 0.993   | 0.722  | ss_cold, -40 C   | Hz    | extracted |
|                                             |                |         | 1.160  | ff_hot, 27 C     | Hz    | extracted |
| High-to-low corner ratio                    | 9.5 to 10.5    | 10.05   | 9.94   | ss_cold, -40 C   |       | extracted |
|                                             |                |         | 10.15  | ff_hot, 85 C     |       | extracted |
| Low-to-1 Hz corner ratio                    | 9.5 to 10.5    | 9.82    | 9.78   | ss_cold, 85 C    |       | extracted |
|                                             |                |         | 10.06  | ff_hot, 85 C     |       | extracted |
| High-to-low ratio, 30 mismatch samples      | 9.5 to 10.5    |         | 9.67   | tt               |       | extracted |
|                                             |                |         | 10.32  | tt               |       | extracted |
|                                             |                |         | 9.49   | ss_cold, -40 C   |       | extracted |
|                                             |                |         | 10.38  | ff_hot, 85 C     |       | extracted |
| Low-to-1 Hz ratio, 30 mismatch samples      | 9.5 to 10.5    |         | 9.64   | tt               |       | extracted |
|                                             |                |         | 10.00  | tt               |       | extracted |
|                                             |                |         | 9.65   | ss_cold, -40 C   |       | extracted |
|                                             |                |         | 10.27  | ff_hot, 85 C     |       | extracted |
| Offset sigma, low range                     | 5 (stretch 3)  | 2.19    |        | tt               | mV    | extracted |
| Offset sigma, high range                    | 5 (stretch 3)  | 1.77    |        | tt               | mV    | extracted |
| Offset sigma, 1 Hz range                    | 5              | 2.33    | 3.35   | ff_hot, 85 C     | mV    | extracted |
| Systematic offset at 85 C (stretch)         | 2              | 0.13    | 0.16   | ff_hot, 85 C     | mV    | extracted |
| Systematic offset at 85 C, 1 Hz (stretch)   | 2              | 0.43    | 0.56   | ff_hot, 85 C     | mV    | extracted |
| Mirror current that is not signal, 1 Hz     |                | 14.2 at 85 C | 16.1 | ff_hot, 85 C | pA    | extracted |
| THD, 300 mVpp at 20 Hz, high range          | 1              | 0.19    | 0.38   | ss_cold          | %     | extracted |
| Output noise with 2qI, 0.1 Hz to 1 kHz, low range | 80       | 44.7    | 49.7   | ff_hot           | uVrms | extracted |
| Output noise with 2qI, 0.1 Hz to 1 kHz, 1 Hz range | 80      | 43.7    | 64.9   | ff_hot           | uVrms | extracted |
| Supply current with IBIAS, any range        | 3              | 0.77    |        | tt               | uA    | extracted |
| Settled track error, low and high ranges    | 5 tt, 10 all   | 0.11    | 0.15   | ff_hot           | mV    | extracted |
| Settled track error, 1 Hz range             | 5 tt, 10 all   | 0.10    | 0.47   | ff_hot           | mV    | extracted |
| Range-change glitch, low and high ranges    | 1              | 0.49    | 0.94   | ff_hot           | mV    | extracted |
| SLOW-change glitch outside the settled band | 1              | 0.81    | 0.97   | ss_cold          | mV    | extracted |
| Supply rejection at 50 Hz, three ranges     | 60 minimum     | 70.9    | 70.1   | ff_hot           | dB    | extracted |
| Converter's sample against IN, high range   | 1              | 0.17    | 0.25   | ff_hot           | mV    | extracted |
| Converter's sample against IN, low range    | 1              | 0.17    | 0.27   | ff_hot           | mV    | extracted |
| Buffer phase margin into 10 pF              | 45 minimum     | 76.5    | 74.6   | ff_hot           | deg   | extracted |
| Filter loop phase margin, low and high      | 45 minimum     | 86.7    | 86.3   | ff_hot           | deg   | extracted |
| Filter loop phase margin, 1 Hz range        | 45 minimum     | 89.1    | 89.1   | tt               | deg   | extracted |
| Pair inversion coefficient, IN 0.55 V       | 0.1 minimum    | 0.119   |        | tt               |       | extracted |
| Gm at IN 0.70 V over Gm at 0.55 V           | 0.95 minimum   |         | 0.977  | ss_cold          |       | extracted |
| Gm at IN 0.75 V over Gm at 0.55 V (stretch) | 0.95 minimum   |         | 0.883  | ss_cold          |       | extracted |
| Model corner against the transistors'       | 5              | 1.00    | 1.05   | ff_hot           | %     | model     |
| Model noise against the noise deck          | 10             | 0.33    | 0.56   | ff_hot           | %     | model     |

The high-to-low ratio's 30 samples at ss_cold, -40 C miss 9.5 in one
sample (9.49, sample 26); 300 samples of the design before the feedback
low-pass put the mean 2.3 sigma above 9.5, with 3 of 300 below it (design
notes, sections 6.14 and 6.15). It is listed as unmet. The stretch row on
Gm at 0.75 V, 50 mV above the span, is missed because the tail source leaves
saturation there. The model rows are the larger error over the three ranges
and the input levels 0.40, 0.55 and 0.70 V. The range-change glitch is the
larger excursion of OUT within 20 ms after each change between the low and
high ranges, with IN held. The SLOW-change glitch is the excursion of OUT outside
the band between its settled levels before and after each change of SLOW,
rising and falling with RANGE low and high, with IN at 0.70 V. OUT also steps
by the difference between the two ranges' systematic offsets in the table
above. The mirror's current that is not signal is the offset bench's
mirror_leak_slow_pa, its whole current in the 1 Hz range less the part that
follows IBIAS, at 85 C (typical: tt, 85 C). The noise rows include the shot
noise of the leakage (section 6); the converter rows are described in
section 5.

## 5. Power-up, settling and a converter on OUT

The func bench of the sign-off run powers the filter up with a 1 ms supply
ramp and steps IN through the span in the low and high ranges, and the
func_slow bench steps IN through the span in the 1 Hz range from its operating
point. The table below gives the time from the start of the ramp until OUT
stays within 1 mV of its settled value, and the settling of the 0.40 V to
0.70 V step in the high range, with the model's settling for every range
beside it, from the sign-off run of commit 44de416. The model's step starts
from its steady state at one end of the span and is the slower of the rising
and the falling step.

| Figure                                      | tt     | ss_cold | ff_hot | Unit | Source    |
|---------------------------------------------|--------|---------|--------|------|-----------|
| Power-up to 1 mV, high range, IN 0.55 V     | 17.9   | 23.4    | 15.0   | ms   | extracted |
| Full-span step to 1 mV, high range          | 12.11  | 16.23   | 10.18  | ms   | extracted |
| Full-span step to 1 mV, high range          | 12.17  | 16.40   | 10.47  | ms   | model     |
| Full-span step to 1 mV, low range           | 119.4  | 160.2   | 103.4  | ms   | model     |
| Full-span step to 1 mV, 1 Hz range          | 1167   | 1573    | 1054   | ms   | model     |

The func bench holds no full-span step in the low range, because its record
would be ten times longer. A range change leaves OUT with a glitch of at most
0.94 mV that decays with the new range's time constant (section 7). The model
bench measures the charge that each range change injects at VINT, with VINT
held, and the model adds it after each change. The table below compares the
model's glitch with a 10 us-step run of the whole filter in the model bench.

| Range change          | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors | Unit |
|-----------------------|----------|----------------|---------------|---------------------|--------------|--------------------|------|
| High to low, IN 0.70 V| 0.520    | 0.510          | 0.866         | 0.889               | 0.938        | 0.929              | mV   |
| Low to high, IN 0.40 V| 0.449    | 0.454          | 0.363         | 0.377               | 0.884        | 0.889              | mV   |

A converter that samples OUT on its own capacitor pulls OUT down at each
sample. The convert bench samples OUT on 10 pF at 1 kHz, tracking for 100 us
through a 1 kOhm switch and resetting the capacitor to VSS between samples,
with IN at 0.70 V from 5 kOhm, where the dip is deepest. The class-AB
pull-up of lpf_buf returns OUT within 10 mV, then OUT overshoots and
settles; a converter must track OUT until it has settled, and the converter
rows are for 100 us of tracking. The table below gives OUT's recovery after
the last sample of each record, the same in the high and low ranges, from
the convert bench run by `signoff sim signoff/lpf.toml convert --corner C`
on commit 7bcc98e with the extracted core, read by doc/convert_recovery.py.
Times are from the start of the sample, interpolated between saved points
that lie up to 3.8 us apart.

| Figure                                  | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C | Unit | Source    |
|-----------------------------------------|----------|----------------|--------------|------|-----------|
| Dip of OUT                              | 643      | 633            | 650          | mV   | extracted |
| First back within 10 mV                 | 1.52     | 1.35           | 1.72         | us   | extracted |
| Overshoot                               | 30.1     | 23.9           | 33.6         | mV   | extracted |
| Within 10 mV from                       | 7.3      | 6.2            | 7.8          | us   | extracted |
| Within 1 mV from                        | 13.3     | 12.2           | 13.1         | us   | extracted |

lpf_fbf spreads the dip over 7 us before the pair sees it, so the loop holds
OUT's mean at IN. The next table gives the held value's error against
IN once the loop has settled, from the convert bench of the sign-off run of
commit 44de416 and, for the 1 Hz range, from `make convert-slow` on the
same commit, whose record of 1.2 s runs outside CI. Its runs at ss_cold and ff_hot did not
finish within that target's time limit and have no figure yet (design notes,
section 8.6).

| Range  | tt, 27 C | ss_cold, -40 C | ff_hot, 85 C | Limit | Unit | Source    |
|--------|----------|----------------|--------------|-------|------|-----------|
| High   | 0.167    | 0.064          | 0.254        | 1     | mV   | extracted |
| Low    | 0.167    | 0.083          | 0.269        | 1     | mV   | extracted |
| 1 Hz   | 0.183    | not finished   | not finished | 1     | mV   | extracted |

## 6. Model of errors and noise

The model (lpf/model.py) solves the loop's equation in time and frequency,

    C_INT dV_INT/dt = I_OTA(V_id, V_cm) + I_0 - g_o V_INT,   V_OUT = V_INT,

where I_OTA is the OTA's measured transfer with a first-order lag, V_id is
IN - V_INT and V_cm is V_INT. The model bench (bench model of the sign-off
run) measures every parameter at the corner being judged, with the extracted
core, and runs the filter's ac and noise decks at the same corner in the
same sign-off run. The table
below gives its parameters at 0.55 V.

| Parameter                       | tt       | ss_cold  | ff_hot   | Unit |
|---------------------------------|----------|----------|----------|------|
| Gm, low range                   | 1.214    | 1.021    | 1.254    | nS   |
| Gm, high range                  | 11.73    | 9.86     | 12.12    | nS   |
| Gm, 1 Hz range                  | 0.1246   | 0.1045   | 0.1264   | nS   |
| g_o, low range                  | 0.20     | 0.24     | 0.24     | pS   |
| g_o, 1 Hz range                 | 0.027    | 0.029    | 0.077    | pS   |
| Lag, low range                  | 333      | 340      | 278      | us   |
| Lag, high range                 | 88       | 89       | 86       | us   |
| Lag, 1 Hz range                 | 2711     | 2654     | 953      | us   |
| C_INT with the loads on VINT    | 20.28    | 22.78    | 17.92    | pF   |
| Model corner, low range         | 9.73     | 7.25     | 11.36    | Hz   |
| Model corner, high range        | 96.97    | 71.66    | 114.35   | Hz   |
| Model corner, 1 Hz range        | 0.995    | 0.739    | 1.131    | Hz   |
| Systematic offset, low range    | 0.09     | 0.04     | 0.16     | mV   |
| Systematic offset, 1 Hz range   | 0.14     | 0.08     | 0.56     | mV   |
| Model noise, 0.1 Hz to 1 kHz    | 44.69    | 41.81    | 48.49    | uVrms|
| Model THD, 300 mVpp, 20 Hz, high| 0.190    | 0.391    | 0.146    | %    |

The model's corner lies within 1.05 % of the transistors' at every corner,
range and input level, and its noise within 0.56 % of the noise deck without
the shot term. Its THD at 300 mVpp and 20 Hz is within 0.044 percentage
points of the thd bench at each corner (0.193 %, 0.382 % and 0.102 % on
transistors). The lag is measured as the phase of the OTA's current at the
range's nominal corner, and leaving it out put the high corner 5 % low
(design notes, section 5.1). The largest error, 0.7 % to 1.05 %, is in the
high range; the other two ranges lie within 0.32 %. In the 1 Hz range at
85 C the output conductance, from drain leakage, is a larger part of the
transconductance than in the other ranges.

The kit's MOS model gives the drain junctions and the off channels no shot
noise, and in the 1 Hz range at 85 C their current at OL and VINT is larger
than the signal current of the pair. The noise bench therefore adds 2qI at
OL and at VINT. It finds each node's leakage from the run's own operating
points: three points at IBIAS times 1.05, 0.95 and 1 give the part of the
cascodes' channel current that follows the bias, which is signal, and the
rest, with the cascodes' drain junctions and the drain junction of the stack
unit on the node, is leakage. A noiseless F source copies the 4kT/R noise
current of a shorted 1 Ohm resistor into each node with a gain of
sqrt(qI/2kT), so the density is 2qI at the run's temperature, and the copy
adds no DC current and no conductance. The bench prints the noise with and
without the term, and the noise rows judge the noise with it. The table
below gives the leakage and the noise from 0.1 Hz to 1 kHz of the noise
bench of the sign-off run of commit 44de416 (extracted core).

| Figure                               | tt    | ss_cold | ff_hot | Unit  |
|--------------------------------------|-------|---------|--------|-------|
| Leakage at VINT, low range           | 1.51  | 1.04    | 20.0   | pA    |
| Leakage at VINT, 1 Hz range          | 0.27  | 0.15    | 17.5   | pA    |
| Noise, low range, kit's models alone | 44.54 | 41.74   | 48.22  | uVrms |
| Noise, low range, with 2qI           | 44.65 | 41.83   | 49.68  | uVrms |
| Noise, 1 Hz range, kit's models alone| 43.57 | 40.35   | 55.11  | uVrms |
| Noise, 1 Hz range, with 2qI          | 43.75 | 40.47   | 64.89  | uVrms |

The model also gives the records that the benches can't hold. They come from
`make plots`, which rebuilds the model from the block data of the sign-off
run of commit 44de416 at tt. The table below gives the output noise down to 10 mHz and its two
parts.

| Band, range              | Total | OTA through H | Buffer through 1 - H | Unit  |
|--------------------------|-------|---------------|----------------------|-------|
| 0.1 Hz to 1 kHz, low     | 44.69 | 26.71         | 35.82                | uVrms |
| 10 mHz to 1 kHz, low     | 45.67 | 28.33         | 35.82                | uVrms |
| 0.1 Hz to 1 kHz, high    | 39.91 | 26.77         | 29.60                | uVrms |
| 10 mHz to 1 kHz, high    | 40.72 | 27.96         | 29.60                | uVrms |

The THD of a sine about 0.55 V grows as the square of its amplitude, and
reaches 0.17 % at 300 mVpp and 2 Hz in the low range and 0.19 % at 20 Hz in
the high range. Toward the corner more of the sine appears across the OTA's
input and reaches its large-signal limit, so a 300 mVpp sine at half the
corner gives 1.7 % (low range, 5 Hz) and 1.8 % (high range, 50 Hz), and at
the corner 3.8 % (10 Hz) and 4.0 % (100 Hz).

## 7. Typical curves

The frequency response below is the ac bench's run at tt, 27 C with IN at
0.55 V from the sign-off run (extracted core), with the model's response
dashed.

![Frequency response of the three ranges](ac_response.png)

The output noise density of the low range is shown below, from the noise bench
(extracted core) and from the model with its two parts. Below fc it is the
OTA's flicker noise, and above fc the buffer's own noise reaches OUT
high-passed by the loop.

![Output noise density, low range](noise_density.png)

The THD of OUT from the model, against amplitude below the corner and against
frequency at 300 mVpp, is shown below.

![THD against amplitude and frequency, model](thd_model.png)

The changes between the low and high ranges of the func bench at tt are shown
below, OUT less IN, from
the extracted core and from the model driven by the same input and range.

![Range change, model against transistors](range_change.png)

These plots are made by doc/plot_curves.py (`make plots`) from the sign-off
run of commit 44de416.

## 8. Input pair inversion level

The input pair is in moderate inversion. Each side is ten pfet_01v8 units of
W = 2 um and L = 1 um at 6.5 nA, with its n-well on TAIL. The pair bench of
the sign-off run of commit 44de416 (extracted core, tt, 27 C) finds the specific current where
the pair's gm/ID falls to 0.618 of its plateau at a hundredth of the current,
and gives an inversion coefficient of 0.119. At ss, 1.62 V and -40 C with IN at
0.70 V the tail source keeps about 84 mV (droop bench), and the
core's transconductance there is 0.977 of its value at 0.55 V (droop bench,
extracted core). Units of 1 um
length reach this inversion level with less V_SG at the cold corner than
longer units of equal W/L, which is what leaves the tail saturated.

## 9. Sizes and area

The devices of each block and their sizes are given below. The reason for each
size is written beside the device in its schematic.

| Block    | Devices                                                                                   |
|----------|-------------------------------------------------------------------------------------------|
| lpf_core | pair 2 x 10 pfet_01v8 2/1 in an n-well on TAIL; splitter 2 x 49 pfet_01v8 2/8 in an n-well on VDD; dividers 2 x 112 input and 2 x 39 columns of 5 nfet_01v8 0.5/4, column drains shared in pairs |
| lpf_pmir | 2 x 4 pfet_01v8 2/8 in series stacks; cascodes 2 x 2 nfet_01v8 0.5/4; 5 um x 5 um MIM from GXR to VCR and 4 um x 4 um from VCR to VSS; two 2 um x 2 um MIM in series from SLOW_BUF to OLC |
| lpf_bias | 10 + 1 + 5 nfet_01v8 2/8 from IBIAS; tail diode 40 and tail source 49 pfet_01v8 2/4; cascode bias 36 pfet_01v8 2/4 into two nfet_01v8 0.5/4 in series |
| lpf_rsw  | input gates with SLOW over RANGE, cross-coupled NOR with L = 4 delay stages, 0.42/4 and 0.84/4 gate-line switches, source-rail inverter 1/0.5 and 0.84/0.5 on RS, always-on 0.84/0.5 on RF, 0.42/4 splitter switches, 2 x 14 nfet_01v8 36/4 dump diodes |
| lpf_cap  | 16 cap_mim_m3_1 of 25 um x 25 um, 20 pF                                                  |
| lpf_fbf  | 20 high_po 0.35/70 in series, 1.41 MOhm; 50 um x 50 um MIM to VSS, 5.0 pF              |
| lpf_buf  | pfet_01v8_lvt pair 4/16, nfet mirror 4/4; pull-down 10 nfet_01v8 2/2; class-AB pull-up 2 pfet_01v8 4/2 on PG, coupled from N2 by a 14 um x 14 um MIM and held at IB by an lvt 0.42/4 with four replica units and a 0.42/8 bias; 27 um x 27 um Miller MIM |

The drawn core (lpf_core.area_um2 from `signoff run signoff/lpf_core.toml`)
is 63,348 um2, 324.6 um by 195.2 um, with the pair's and the splitter's
n-well rows above the divider rows. The other blocks are not drawn. The
table below gives the area of the whole filter as the drawn core plus the
gate, poly resistor and MIM area of the other blocks, from `make area`. It
is an estimate and a lower bound, because it counts no spacing, wells or
routing for those blocks.

| Part                                      | Area   | Unit | Source                  |
|-------------------------------------------|--------|------|-------------------------|
| lpf_core, drawn                           | 63,348 | um2  | extracted layout        |
| MOS gate area of bias, mirror, switch, buffer | 5,766  | um2  | schematic, estimate |
| Poly resistor of lpf_fbf                  | 490    | um2  | schematic, estimate     |
| MIM of lpf_cap, lpf_fbf, the buffer's capacitors and the mirror's charge returns | 13,474 | um2 | schematic, estimate |
| Whole filter                              | 83,078 | um2  | estimate                |

The picture below is made by `make layout-png`.

![Drawn core](layout.png)
