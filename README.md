<!-- ------------------------------------------------------------------------
     README.md  lpf smoothing filter IP
     ------------------------------------------------------------------------ -->

# lpf

lpf is the smoothing filter of a bridge channel in a pressure or flow
transmitter ASIC, on SKY130. It is a first-order, unity-gain Gm-C low-pass with
its 20 pF capacitor on chip and a corner of 10 Hz or 100 Hz chosen by the RANGE
pin, or 1 Hz when the SLOW pin is high. It runs from 1.62 V to 1.98 V and from
-40 C to 85 C on 0.77 uA, and drives a converter's 10 pF input.

A symmetrical OTA with a pfet_01v8 input pair is divided down by
series-parallel current copiers of identical nfet_01v8 units. The range pin
switches how many identical columns of series units conduct, 39 in the high
range against 4 in the low one. The high range's gate line and columns lag its
transconductance and, with lpf_fbf, lift its corner about 4 %, so 39 columns rather than 40
centre the corner ratio near 10.0. For the 1 Hz range a splitter of 49
identical pfet_01v8 units a side sits between each pair drain and its divider,
in an n-well of its own, and SLOW sends 44 of them to a dump, so five of 49
feed the divider. Idle columns have their sources lifted to VDD on a rail of
their own, and the fixed columns sit behind a matching always-on switch.
Output cascodes hold both sides' column drains at the same low voltage, which
keeps OL's capacitance off the node that follows VDD and balances the drains'
leakage. A two-stage Miller buffer with a class-AB pull-up drives OUT, and
OUT settles within 1 mV about 13.5 us after a converter's sample. The OTA
senses OUT through a 22 kHz low-pass (lpf_fbf). The
input pair runs in moderate inversion, with an inversion coefficient of 0.119
at tt, 27 C. The core (input pair, splitter and divider arrays) is drawn in
Magic and every row of the filter runs with its extracted netlist in place.

## 1. Block diagram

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

The pins of lpf_top are given below.

| Pin   | Type       | Range            | Notes                                          |
|-------|------------|------------------|------------------------------------------------|
| VDD   | supply     | 1.62 V to 1.98 V | -40 C to 85 C                                  |
| VSS   | ground     | 0 V              |                                                |
| IN    | analog in  | 0.40 V to 0.70 V | gate of the input pair                         |
| OUT   | analog out | 0.40 V to 0.70 V | drives 10 pF                                   |
| IBIAS | current in | 100 nA           | into the pin, sets every bias                  |
| RANGE | 1.8 V CMOS | 0 or 1           | 0 selects 10 Hz, 1 selects 100 Hz              |
| SLOW  | 1.8 V CMOS | 0 or 1           | 1 selects 1 Hz and overrides RANGE             |

## 2. Results

Every figure below comes from one whole run of `signoff run signoff/lpf.toml`
on commit 44de416, with the extracted lpf_core in place. The other blocks are
simulated from their xschem netlists with estimated wire loads between
blocks. Worst is the worst over the corners tt, ss_cold and ff_hot, and for
the corner rows also over -40 C, 27 C and 85 C at each.

| Row                                   | Limit         | tt, 27 C | Worst | Unit  | Status                |
|---------------------------------------|---------------|----------|-------|-------|-----------------------|
| Low-range corner                      | 6 to 16       | 9.75     | 7.10, 11.40 | Hz | met, extracted core |
| High-range corner                     | 60 to 160     | 97.9     | 70.7, 115.5 | Hz | met, extracted core |
| 1 Hz range corner                     | 0.6 to 1.6    | 0.993    | 0.722, 1.160 | Hz | met, extracted core |
| High-to-low corner ratio              | 9.5 to 10.5   | 10.05    | 9.94, 10.15 |  | met, extracted core   |
| Low-to-1 Hz corner ratio              | 9.5 to 10.5   | 9.82     | 9.78, 10.06 |  | met, extracted core   |
| High-to-low ratio, 30 samples, tt     | 9.5 to 10.5   |          | 9.67, 10.32 | | met, extracted core  |
| High-to-low ratio, 30 samples, ss_cold at -40 C | 9.5 to 10.5 |   | 9.49, 10.29 | | missed, listed in signoff/pending |
| High-to-low ratio, 30 samples, ff_hot at 85 C | 9.5 to 10.5 |     | 9.81, 10.38 | | met, extracted core |
| Low-to-1 Hz ratio, 30 samples, tt     | 9.5 to 10.5   |          | 9.64, 10.00 | | met, extracted core   |
| Low-to-1 Hz ratio, 30 samples, ss_cold at -40 C | 9.5 to 10.5 |   | 9.65, 10.04 | | met, extracted core |
| Low-to-1 Hz ratio, 30 samples, ff_hot at 85 C | 9.5 to 10.5 |     | 9.83, 10.27 | | met, extracted core |
| Offset sigma, low range (30 samples)  | 5             | 2.19     |       | mV    | met, extracted core   |
| Offset sigma, high range              | 5             | 1.77     |       | mV    | met, extracted core   |
| Offset sigma, 1 Hz range              | 5             | 2.33     |       | mV    | met, extracted core   |
| Offset sigma, 1 Hz range, ff_hot, 85 C | 5            |          | 3.35  | mV    | met, extracted core   |
| THD, 300 mVpp at 20 Hz, high range    | 1             | 0.19     | 0.38  | %     | met, extracted core   |
| Noise, 0.1 Hz to 1 kHz, low range, with 2qI | 80      | 44.7     | 49.7  | uVrms | met, extracted core   |
| Noise, 0.1 Hz to 1 kHz, 1 Hz range, with 2qI | 80     | 43.7     | 64.9  | uVrms | met, extracted core   |
| Supply current with IBIAS             | 3             | 0.77     |       | uA    | met, extracted core   |
| Track error at tt, low and high       | 5             | 0.11     |       | mV    | met, extracted core   |
| Track error, every corner             | 10            | 0.11     | 0.15  | mV    | met, extracted core   |
| Track error at tt, 1 Hz range         | 5             | 0.10     |       | mV    | met, extracted core   |
| Track error, 1 Hz range, every corner | 10            | 0.10     | 0.47  | mV    | met, extracted core   |
| Range-change glitch                   | 1             | 0.49     | 0.94  | mV    | met, extracted core   |
| SLOW-change glitch outside the settled band | 1       | 0.81     | 0.97  | mV    | met, extracted core   |
| Supply rejection, 50 Hz, three ranges | 60 minimum    | 70.9     | 70.1  | dB    | met, extracted core   |
| Converter's sample against IN, high range | 1         | 0.17     | 0.25  | mV    | met, extracted core   |
| Converter's sample against IN, low range  | 1         | 0.17     | 0.27  | mV    | met, extracted core   |
| Buffer phase margin                   | 45 minimum    | 76.5     | 74.6  | deg   | met, extracted core   |
| Filter loop phase margin              | 45 minimum    | 86.7     | 86.3  | deg   | met, extracted core   |
| Filter loop phase margin, 1 Hz range  | 45 minimum    | 89.1     | 89.1  | deg   | met, extracted core   |
| Pair inversion coefficient            | 0.1 minimum   | 0.119    |       |       | met, extracted core   |
| Gm at IN 0.70 V over 0.55 V, ss_cold  | 0.95 minimum  |          | 0.977 |       | met, extracted core   |
| Model corner against transistors      | 5             | 1.00     | 1.05  | %     | met, model            |
| Model noise against the noise deck    | 10            | 0.33     | 0.56  | %     | met, model            |
| Stretch: offset sigma, low range      | 3             | 2.19     |       | mV    | met, extracted core   |
| Stretch: offset sigma, high range     | 3             | 1.77     |       | mV    | met, extracted core   |
| Stretch: systematic offset at 85 C    | 2             | 0.13     | 0.16  | mV    | met, extracted core   |
| Stretch: 1 Hz systematic offset at 85 C | 2           | 0.43     | 0.56  | mV    | met, extracted core   |
| Stretch: Gm at IN 0.75 V over 0.55 V  | 0.95 minimum  |          | 0.883 |       | missed (stretch)      |

Every row after the specification's own seven and the main function is a row
of the project's own. Each sampled ratio row must hold in every one of its 30
samples. The noise rows hold the noise bench's figure with the shot noise of
the leakage added at OL and VINT (datasheet, section 6): without it the 1 Hz
range reads 55.1 uVrms at ff_hot, 85 C. At that corner the PMOS mirror
carries 16.1 pA that is not signal beside 5.5 pA of signal in the 1 Hz range
(offset bench, mirror_leak_slow_pa). The converter rows sample OUT on 10 pF
at 1 kHz, tracking for 100 us through 1 kOhm and resetting to VSS between
samples, with IN at 0.70 V. The 1 Hz range's run is `make convert-slow`,
outside CI: it gave 0.18 mV at tt, and its runs at ss_cold and ff_hot did
not finish within the target's time limit, so they have no figure yet
(doc/design_notes.md, section 8.6). The run ends SIGNOFF OPEN:
signoff/pending, which `make test` prints, lists the high-to-low ratio's
samples at ss_cold, -40 C, missed after three recorded attempts
(doc/design_notes.md, section 6.15), and the ratio self-check with its
logic, which is not built yet.

The drawn core is judged by `signoff run signoff/lpf_core.toml`, which ends
SIGNOFF PASS. It is clean in DRC (KLayout and Magic), matches its schematic in
LVS, and its extracted transconductance ratio, high range over low, lies
between 9.65 and 9.67 at every corner and temperature. Its area
(lpf_core.area_um2) is 63,348 um2, 324.6 um by 195.2 um. The picture below is
made by `make layout-png`.

![Drawn core](doc/layout.png)

A Python model of the loop (lpf/model.py, with lpf/fit.py, lpf/blocks.py and
lpf/records.py) takes its parameters from block runs
that the model bench makes at each corner of the sign-off run: the OTA's
transfer at three input levels in each range, its output conductance, offset
current and lag, the integrating capacitance with its loads, the noise
densities of the OTA and the buffer, and the charge that a range change
injects at VINT. Its corner lies within 1.05 % of the transistors' at every
corner and range, its range-change glitch within 3.7 % of a fine-step run of
the whole filter (sign-off run of commit 44de416), and it gives the long records (noise to 10 mHz, THD against
amplitude and frequency, settling and the range change) that the benches
can't hold.

The datasheet (doc/datasheet.md) gives the full characteristics and curves.

## 3. Building and testing

The project needs the tools of this machine image: ngspice 45, xschem and
Magic with the sky130A PDK under PDK_ROOT, Netgen and KLayout for the checks,
Python 3 and the `signoff` command. `signoff` is a required tool, and it is
the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

Two commands do all the work on a fresh machine:

```
make signoff      # netlists from xschem, the core's GDS, signoff run on each configuration
make test         # pytest, signoff run on each configuration, pending list
```

Both install the Python packages of requirements.txt (numpy, scipy, pytest)
first. CI runs `bash .ci/run`, which installs the Debian packages it needs and
then runs `make test`. A clean clone's `.ci/run` with an empty HOME passed in
50.3 minutes (3,018 s) on this machine's 8 cores at commit 4c3b0fe, above
the 45 minutes that CI is given; doc/design_notes.md, section 7.6, gives
where the time goes and the routes to cut it, which are not yet taken.
`signoff sim signoff/lpf.toml BENCH --corner tt` runs one bench while
designing. Every bench's post step (benches/post_op.py) fails a run
whose operating point came from ngspice's transient fallback.

The targets below are run by hand and never by CI.

| Target          | Runs                                                                     | Output           |
|-----------------|--------------------------------------------------------------------------|------------------|
| make devices    | the single-device runs behind the design notes                           | build/dev/       |
| make crossings  | each block's shortest bench at crossings of process, supply and passives | build/crossings/ |
| make mismatch   | the offset and ac benches with 300 mismatch samples at tt, ss_cold and ff_hot | build/mismatch/ |
| make layout     | the GDS of lpf_core from layout/lpf_core.tcl (also run by make signoff)  | build/layout/    |
| make layout-png | doc/layout.png from that GDS                                             | doc/             |
| make plots      | the datasheet's curves and model records from the last whole run of signoff/lpf.toml | doc/ |
| make area       | the gate and MIM area of the blocks that are not drawn                   | stdout           |
| make convert-slow | the converter-load bench in the 1 Hz range at tt, ss_cold and ff_hot, about 70 minutes a corner alone | build/convert/ |

The crossing corners are defined in benches/crossings.toml, outside signoff/,
because CI runs every configuration in signoff/. The crossings and mismatch
targets take JOBS=N for the cores of each sign-off command.

## 4. Files

The project is laid out as below.

| Path         | Contents                                                                                            |
|--------------|-----------------------------------------------------------------------------------------------------|
| xschem/      | leaf schematics, one block a file; gen/ holds two schematic generators                              |
| spice/       | lpf_top and lpf_filter, the block wiring with estimated wire loads                                  |
| benches/     | ngspice decks (ac, offset, thd, noise, idd, func, func_slow, stab, pair, droop, psrr, convert, convert_slow, core), post scripts, crossing and converter corners |
| benches/model/ | the model bench's block decks (OTA transfer, small signal, noise, range-change charge, range change); benches/model_bench.py runs them |
| benches/dev/ | device and probe decks behind the design notes                                                      |
| lpf/         | corner, THD, band-noise, settling, supply-tone and operating-point measurements, and the model of the loop, in Python |
| layout/      | lpf_core.tcl, the Magic script that draws the core, and the layout picture's generator              |
| tests/       | pytest tests of the measurements; faults/ holds the planted faults as patches                       |
| signoff/     | sign-off configurations of the filter and the drawn core, locked limits and the pending list        |
| doc/         | datasheet, design notes, design review and plots                                                    |
