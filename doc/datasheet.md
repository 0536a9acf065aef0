<!-- ------------------------------------------------------------------------
     datasheet.md  lpf smoothing filter datasheet
     ------------------------------------------------------------------------ -->

# lpf: 10 Hz / 100 Hz series-parallel Gm-C smoothing filter, SKY130

## 1. Description

lpf is a first-order, unity-gain Gm-C low-pass filter for the bridge channels of
pressure and flow transmitters. Its corner is 10 Hz or 100 Hz, chosen by the
RANGE pin, and its integrating capacitor is on chip. It runs from 1.62 V to
1.98 V and from -40 C to 85 C, draws 0.75 uA including its 100 nA reference
(idd bench of the sign-off run, section 4), and drives a converter's 10 pF
input.

A symmetrical OTA with a pfet_01v8 input pair charges a 20 pF cap_mim_m3_1
capacitor. Its transconductance is divided by series-parallel current copiers
of identical nfet_01v8 units, as in "NanoWatt, sub-nS OTAs, with sub-10mV input
offset, using series-parallel current copiers" (Arnaud, Fiorelli and
Galup-Montoro, sections II and III). A two-stage Miller buffer copies the
capacitor's voltage to OUT, and the OTA senses OUT, so the buffer's offset and
1/f noise stay inside the loop.

The range pin changes the copy factor by counting conducting columns. Each
divider has 112 diode-connected units on its gate line and 39 identical columns
of five series units, every unit an nfet_01v8 of 0.5 um by 4 um. Four columns
always conduct. The other 35 take their gates from a switched line that joins
the gate line in the high range and sits at VSS in the low range. Every column
runs at the same current in both ranges, so the DC ratio of the two copy
factors is the count of 39 against 4. The gate lines and columns lag the
transconductance, by 78 us in the high range against 286 us in the low range
at tt (model bench of the sign-off run), so the corner ratio sits about 3 %
above the DC ratio (9.72 to 9.73 from the core bench against 10.04 from the ac bench,
extracted core, tt), near 10.0. Four fixed columns a side, not one,
halve the ratio's spread under mismatch.

The input pair is ten pfet_01v8 units of 2 um by 1 um a side, in moderate
inversion, on a 12.9 nA tail (pair bench of the sign-off run, tt). The core, which holds the pair and both dividers,
is drawn in Magic, and every figure of section 4 is simulated with its
extracted netlist in place.

## 2. Block diagram

```
 IN ----> INP  [ lpf_core: pfet pair -> DL, DR -> nfet SP dividers ] --OL--> [ lpf_pmir ] --+
          INN <-------------------------------------------------+                |          |
                                                                |             VINT <--------+
 IBIAS -> [ lpf_bias ] --TAIL--> pair tail                       |                |
                       --IB----> [ lpf_buf ] <-------------------|-------- VINT --+-- [ lpf_cap ] -- VSS
                                      |                          |
                                      +------------> OUT --------+------> converter, 10 pF
 RANGE -> [ lpf_rsw ] --GXL, GXR--> gates of the 35 switched columns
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

## 4. Electrical characteristics

The figures below come from one whole run of `signoff run signoff/lpf.toml`
(the sign-off run), with the extracted lpf_core in place. The other blocks are
simulated from their xschem netlists, with estimated wire loads between
blocks. The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with high
resistors and capacitors, and ff at 1.98 V and 85 C with low ones. The fc rows
also run at -40 C, 27 C and 85 C at every corner, and the offset sigma and the
sampled ratio are taken over 30 fixed-seed mismatch samples at tt. The source
column tags each figure: "extracted" is a transistor run with the extracted
core, and "model" is the model of section 6, built in the same run.

| Parameter                                   | Limit          | Typical | Worst  | Worst at         | Unit  | Source    |
|---------------------------------------------|----------------|---------|--------|------------------|-------|-----------|
| Low-range corner, IN 0.40 to 0.70 V         | 6 to 16        | 9.72    | 7.20   | ss_cold, -40 C   | Hz    | extracted |
|                                             |                |         | 11.37  | ff_hot, 27 C     | Hz    | extracted |
| High-range corner, IN 0.40 to 0.70 V        | 60 to 160      | 97.6    | 71.6   | ss_cold, -40 C   | Hz    | extracted |
|                                             |                |         | 114.6  | ff_hot, 27 C     | Hz    | extracted |
| High-to-low corner ratio                    | 9.5 to 10.5    | 10.04   | 9.94   | ss_cold, -40 C   |       | extracted |
|                                             |                |         | 10.14  | ff_hot, 85 C     |       | extracted |
| Corner ratio, 30 mismatch samples           | 9.5 to 10.5    |         | 9.71   | tt               |       | extracted |
|                                             |                |         | 10.25  | tt               |       | extracted |
| Offset sigma, low range                     | 5 (stretch 3)  | 3.10    |        | tt               | mV    | extracted |
| Offset sigma, high range                    | 5 (stretch 3)  | 2.67    |        | tt               | mV    | extracted |
| Systematic offset at 85 C (stretch)         | 2              | 1.51    | 1.90   | ff_hot, 85 C     | mV    | extracted |
| THD, 300 mVpp at 20 Hz, high range          | 1              | 0.20    | 0.36   | ss_cold          | %     | extracted |
| Output noise, 0.1 Hz to 1 kHz, low range    | 80             | 44.1    | 48.1   | ff_hot           | uVrms | extracted |
| Supply current with IBIAS, either range     | 3              | 0.75    |        | tt               | uA    | extracted |
| Settled track error, both ranges            | 5 tt, 10 all   | 1.30    | 2.31   | ff_hot           | mV    | extracted |
| Buffer phase margin into 10 pF              | 45 minimum     | 71.5    | 68.5   | ff_hot           | deg   | extracted |
| Filter loop phase margin                    | 45 minimum     | 87.4    | 87.0   | ff_hot           | deg   | extracted |
| Pair inversion coefficient, IN 0.55 V       | 0.1 minimum    | 0.114   |        | tt               |       | extracted |
| Gm at IN 0.70 V over Gm at 0.55 V           | 0.95 minimum   |         | 0.983  | ss_cold          |       | extracted |
| Model corner against the transistors'       | 5              | 0.46    | 0.52   | ff_hot           | %     | model     |
| Model noise against the noise deck          | 10             | 1.2     | 1.5    | ff_hot           | %     | model     |
| Range-change glitch at OUT                  | none           | 3.92    | 3.92   | tt               | mV    | extracted |

The low-range offset sigma misses the 3 mV stretch figure, which gates
nothing. A run of 300 fixed-seed samples at tt with the extracted core
(`make mismatch`) gave offset sigmas of 2.69 mV and 2.29 mV and a corner
ratio of 9.70 to 10.49 with a sigma of 1.3 %. The model rows are the larger
error over both ranges and the input levels 0.40, 0.55 and 0.70 V, and the
model's noise row is a row of the project's own. The glitch figure is printed
by the func bench at each range change and is held to no limit.

## 5. Power-up and settling

The func bench of the sign-off run powers the filter up with a 1 ms supply
ramp and steps IN through the span in both ranges. The table below gives the
time from the start of the ramp until OUT stays within 1 mV of its settled
value, and the settling of the 0.40 V to 0.70 V step in the high range, with
the model's settling for both ranges beside it. The model's step starts from
its steady state at one end of the span and is the slower of the rising and
the falling step.

| Figure                                      | tt     | ss_cold | ff_hot | Unit | Source    |
|---------------------------------------------|--------|---------|--------|------|-----------|
| Power-up to 1 mV, high range, IN 0.55 V     | 17.5   | 23.0    | 14.7   | ms   | extracted |
| Full-span step to 1 mV, high range          | 12.07  | 16.04   | 10.20  | ms   | extracted |
| Full-span step to 1 mV, high range          | 12.15  | 16.13   | 10.32  | ms   | model     |
| Full-span step to 1 mV, low range           | 120.0  | 158.1   | 102.7  | ms   | model     |

The func bench holds no full-span step in the low range, because its record
would be ten times longer. A range change leaves OUT with a glitch of about
4 mV that decays with the new range's time constant (section 7). The model
has no charge injection, so it shows only the small step between the two
ranges' offsets.

## 6. Model of errors and noise

The model (lpf/model.py) solves the loop's equation in time and frequency,

    C_INT dV_INT/dt = I_OTA(V_id, V_cm) + I_0 - g_o V_INT,   V_OUT = V_INT,

where I_OTA is the OTA's measured transfer with a first-order lag, V_id is
IN - V_INT and V_cm is V_INT. The model bench (bench model of the sign-off
run) measures every parameter at the corner being judged, with the extracted
core, and runs the filter's ac and noise decks in the same folder. The table
below gives its parameters at 0.55 V.

| Parameter                       | tt       | ss_cold  | ff_hot   | Unit |
|---------------------------------|----------|----------|----------|------|
| Gm, low range                   | 1.238    | 1.047    | 1.273    | nS   |
| Gm, high range                  | 12.04    | 10.18    | 12.39    | nS   |
| g_o, low range                  | 2.48     | 2.69     | 3.32     | pS   |
| Lag, low range                  | 286      | 324      | 211      | us   |
| Lag, high range                 | 78       | 79       | 77       | us   |
| C_INT with the loads on VINT    | 20.69    | 23.19    | 18.33    | pF   |
| Model corner, low range         | 9.71     | 7.31     | 11.25    | Hz   |
| Model corner, high range        | 97.24    | 72.54    | 113.69   | Hz   |
| Systematic offset, low range    | 0.97     | 0.47     | 1.89     | mV   |
| Model noise, 0.1 Hz to 1 kHz    | 44.66    | 41.82    | 48.86    | uVrms|
| Model THD, 300 mVpp, 20 Hz, high| 0.200    | 0.361    | 0.129    | %    |

The model's corner lies within 0.52 % of the transistors' at every corner,
range and input level, and its noise within 1.5 % of the noise deck. Its THD
at 300 mVpp and 20 Hz is within 0.004 percentage points of the thd bench at
each corner (0.199 %, 0.363 % and 0.126 % on transistors). The lag is measured as the phase of the OTA's
current at the range's nominal corner, and leaving it out put the high
corner 5 % low (design notes, section 5.1).

The model also gives the records that the benches can't hold. They come from
`make plots`, which rebuilds the model from the block data of the sign-off
run at tt. The table below gives the output noise down to 10 mHz and its two
parts.

| Band, range              | Total | OTA through H | Buffer through 1 - H | Unit  |
|--------------------------|-------|---------------|----------------------|-------|
| 0.1 Hz to 1 kHz, low     | 44.66 | 26.83         | 35.70                | uVrms |
| 10 mHz to 1 kHz, low     | 45.63 | 28.42         | 35.70                | uVrms |
| 0.1 Hz to 1 kHz, high    | 39.61 | 26.55         | 29.40                | uVrms |
| 10 mHz to 1 kHz, high    | 40.42 | 27.73         | 29.40                | uVrms |

The THD of a sine about 0.55 V grows as the square of its amplitude, and
reaches 0.18 % at 300 mVpp and 2 Hz in the low range and 0.20 % at 20 Hz in
the high range. Above the corner most of the sine appears across the OTA's
input and reaches its large-signal limit, so a 300 mVpp sine at five times the
corner gives 1.7 % (low range, 5 Hz) and 1.9 % (high range, 50 Hz).

## 7. Typical curves

The frequency response below is the ac bench's run at tt, 27 C with IN at
0.55 V from the sign-off run (extracted core), with the model's response
dashed.

![Frequency response of both ranges](ac_response.png)

The output noise density of the low range is shown below, from the noise bench
(extracted core) and from the model with its two parts. Below fc it is the
OTA's flicker noise, and above fc the buffer's own noise reaches OUT
high-passed by the loop.

![Output noise density, low range](noise_density.png)

The THD of OUT from the model, against amplitude below the corner and against
frequency at 300 mVpp, is shown below.

![THD against amplitude and frequency, model](thd_model.png)

The range changes of the func bench at tt are shown below, OUT less IN, from
the extracted core and from the model driven by the same input and range.

![Range change, model against transistors](range_change.png)

These plots are made by doc/plot_curves.py (`make plots`) from the sign-off
run.

## 8. Input pair inversion level

The input pair is in moderate inversion. Each side is ten pfet_01v8 units of
W = 2 um and L = 1 um at 6.4 nA, with its n-well on TAIL. The pair bench of
the sign-off run (extracted core, tt, 27 C) finds the specific current where
the pair's gm/ID falls to 0.618 of its plateau at a hundredth of the current,
and gives an inversion coefficient of 0.114. At ss, 1.62 V and -40 C with IN at
0.70 V the tail source keeps 85 mV, and the core's transconductance there is
0.983 of its value at 0.55 V (droop bench, extracted core). Units of 1 um
length reach this inversion level with less V_SG at the cold corner than
longer units of equal W/L, which is what leaves the tail saturated.

## 9. Sizes and area

The devices of each block and their sizes are given below. The reason for each
size is written beside the device in its schematic.

| Block    | Devices                                                                                   |
|----------|-------------------------------------------------------------------------------------------|
| lpf_core | pair 2 x 10 pfet_01v8 2/1; dividers 2 x 112 input and 2 x 39 columns of 5 nfet_01v8 0.5/4 |
| lpf_pmir | 2 x 4 pfet_01v8 2/8 in series stacks                                                      |
| lpf_bias | 10 + 1 + 5 nfet_01v8 2/8 from IBIAS; tail diode pfet_01v8 80/4, tail source 98/4           |
| lpf_rsw  | 32 MOS: input inverters, cross-coupled NOR with L = 4 delay stages, 0.42/4 and 0.84/4 switches |
| lpf_cap  | 16 cap_mim_m3_1 of 25 um x 25 um, 20 pF                                                  |
| lpf_buf  | pfet_01v8_lvt pair 4/16, nfet mirror 4/4, 10-unit output stage, 1.5 pF Miller MIM         |

The drawn core (lpf_core.area_um2 from `signoff run signoff/lpf_core.toml`) is
32,554 um2, 322.8 um by 100.9 um, with the pair row above the divider rows.
The other blocks are not drawn. The table below gives the area of the whole
filter as the drawn core plus the gate and MIM area of the other blocks, from
`make area`. It is an estimate and a lower bound, because it counts no
spacing, wells or routing for those blocks.

| Part                                      | Area   | Unit | Source                  |
|-------------------------------------------|--------|------|-------------------------|
| lpf_core, drawn                           | 32,554 | um2  | extracted layout        |
| MOS gate area of bias, mirror, switch, buffer | 1,716  | um2  | schematic, estimate |
| MIM of lpf_cap and the buffer's Miller capacitor | 10,729 | um2 | schematic, estimate |
| Whole filter                              | 44,999 | um2  | estimate                |

The picture below is made by `make layout-png`.

![Drawn core](layout.png)
