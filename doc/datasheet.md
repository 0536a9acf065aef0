<!-- ------------------------------------------------------------------------
     datasheet.md  lpf smoothing filter datasheet
     ------------------------------------------------------------------------ -->

# lpf: 10 Hz / 100 Hz series-parallel Gm-C smoothing filter, SKY130

## 1. Description

lpf is a first-order, unity-gain Gm-C low-pass filter for the bridge channels of
pressure and flow transmitters. Its corner is 10 Hz or 100 Hz, chosen by the
RANGE pin, and its integrating capacitor is on chip. It runs from 1.62 V to
1.98 V and from -40 C to 85 C, draws 0.75 uA including its 100 nA reference,
and drives a converter's 10 pF input.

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
factors is the count of 39 against 4. The high range's gate line and columns
lag its transconductance and lift its corner about 3 % above the DC ratio,
which centres the corner ratio near 10.0. Four fixed columns a side, not one,
halve the ratio's spread under mismatch.

The input pair is ten pfet_01v8 units of 2 um by 1 um a side, in moderate
inversion, on a 12.9 nA tail. The core, which holds the pair and both dividers,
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
with the extracted lpf_core in place. The other blocks are simulated from their
xschem netlists, with estimated wire loads between blocks. The corners are tt
at 1.8 V and 27 C, ss at 1.62 V and -40 C with high resistors and capacitors,
and ff at 1.98 V and 85 C with low ones. The fc rows also run at -40 C, 27 C
and 85 C at every corner, and the offset sigma and the sampled ratio are taken
over 30 fixed-seed mismatch samples at tt.

| Parameter                                   | Limit          | Typical | Worst  | Worst at         | Unit  |
|---------------------------------------------|----------------|---------|--------|------------------|-------|
| Low-range corner, IN 0.40 to 0.70 V         | 6 to 16        | 9.72    | 7.20   | ss_cold, -40 C   | Hz    |
|                                             |                |         | 11.37  | ff_hot, 27 C     | Hz    |
| High-range corner, IN 0.40 to 0.70 V        | 60 to 160      | 97.6    | 71.6   | ss_cold, -40 C   | Hz    |
|                                             |                |         | 114.6  | ff_hot, 27 C     | Hz    |
| High-to-low corner ratio                    | 9.5 to 10.5    | 10.04   | 9.94   | ss_cold, -40 C   |       |
|                                             |                |         | 10.14  | ff_hot, 85 C     |       |
| Corner ratio, 30 mismatch samples           | 9.5 to 10.5    |         | 9.71   | tt               |       |
|                                             |                |         | 10.25  | tt               |       |
| Offset sigma, low range                     | 5 (stretch 3)  | 3.10    |        | tt               | mV    |
| Offset sigma, high range                    | 5 (stretch 3)  | 2.67    |        | tt               | mV    |
| Systematic offset at 85 C (stretch)         | 2              | 1.51    | 1.90   | ff_hot, 85 C     | mV    |
| THD, 300 mVpp at 20 Hz, high range          | 1              | 0.20    | 0.36   | ss_cold          | %     |
| Output noise, 0.1 Hz to 1 kHz, low range    | 80             | 44.1    | 48.1   | ff_hot           | uVrms |
| Supply current with IBIAS, either range     | 3              | 0.75    |        | tt               | uA    |
| Settled track error, both ranges            | 5 tt, 10 all   | 1.30    | 2.31   | ff_hot           | mV    |
| Buffer phase margin into 10 pF              | 45 minimum     | 71.5    | 68.5   | ff_hot           | deg   |
| Filter loop phase margin                    | 45 minimum     | 87.4    | 87.0   | ff_hot           | deg   |
| Pair inversion coefficient, IN 0.55 V       | 0.1 minimum    | 0.114   |        | tt               |       |
| Gm at IN 0.70 V over Gm at 0.55 V           | 0.95 minimum   |         | 0.983  | ss_cold          |       |
| Range-change glitch at OUT                  | none           | 3.92    | 3.92   | tt               | mV    |

The low-range offset sigma misses the 3 mV stretch figure, which gates
nothing. A run of 300 fixed-seed samples at tt with the extracted core
(`make mismatch`) gave offset sigmas of 2.69 mV and 2.29 mV and a corner
ratio of 9.70 to 10.49 with a sigma of 1.3 %. The model's corner against the transistors' is not yet measured,
because the model of errors and noise is not built. The glitch figure is
printed by the func bench at each range change and is held to no limit.

## 5. Typical curves

The frequency response below is the ac bench's run at tt, 27 C with IN at
0.55 V, from the same sign-off run with the extracted core.

![Frequency response of both ranges](ac_response.png)

The output noise density of the low range, from the noise bench at tt in the
same run, is shown below. Below fc it is 1/f noise of the OTA, and above fc the
buffer's own noise reaches OUT high-passed by the loop.

![Output noise density, low range](noise_density.png)

Both plots are generated by doc/plot_curves.py (`make plots`).

## 6. Input pair inversion level

The input pair is in moderate inversion. Each side is ten pfet_01v8 units of
W = 2 um and L = 1 um at 6.4 nA, with its n-well on TAIL. The pair bench,
run at tt and 27 C in the whole run above, finds the specific current where
the pair's gm/ID falls to 0.618 of its plateau at a hundredth of the current,
and gives an inversion coefficient of 0.114. At ss, 1.62 V and -40 C with IN at
0.70 V the tail source keeps 85 mV, and the core's transconductance there is
0.983 of its value at 0.55 V (droop bench). Units of 1 um length reach this
inversion level with less V_SG at the cold corner than longer units of equal
W/L, which is what leaves the tail saturated.

## 7. Sizes and area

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
The other blocks are not drawn. The integrating capacitor alone takes
10,000 um2 of MIM. The picture below is made by `make layout-png`.

![Drawn core](layout.png)
