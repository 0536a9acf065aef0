<!-- ------------------------------------------------------------------------
     README.md  lpf smoothing filter IP
     ------------------------------------------------------------------------ -->

# lpf

lpf is the smoothing filter of a bridge channel in a pressure or flow
transmitter ASIC, on SKY130. It is a first-order, unity-gain Gm-C low-pass with
its 20 pF capacitor on chip and a corner of 10 Hz or 100 Hz chosen by the RANGE
pin. It runs from 1.62 V to 1.98 V and from -40 C to 85 C on 0.75 uA, and
drives a converter's 10 pF input.

A symmetrical OTA with a pfet_01v8 input pair is divided down by
series-parallel current copiers of identical nfet_01v8 units. The range pin
switches how many identical columns of series units conduct, 39 in the high
range against 4 in the low one. The high range's gate line and columns lag its
transconductance and lift its corner about 3 %, so 39 columns rather than 40
centre the corner ratio near 10.0. A two-stage Miller buffer drives OUT, and
the OTA senses OUT. The input pair runs in moderate inversion, with an
inversion coefficient of 0.114 at tt, 27 C, and its tail source keeps 85 mV at
ss, 1.62 V, -40 C with IN at 0.70 V. The core (input pair and divider arrays) is
drawn in Magic and every row of the filter runs with its extracted netlist in
place.

## 1. Block diagram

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

## 2. Results

Every figure below comes from one whole run of `signoff run signoff/lpf.toml`
with the extracted lpf_core in place. The other blocks are simulated from their
xschem netlists with estimated wire loads between blocks. Worst is the worst
over the corners tt, ss_cold and ff_hot, and for the corner rows also over
-40 C, 27 C and 85 C at each.

| Row                                   | Limit         | tt, 27 C | Worst | Unit  | Status                |
|---------------------------------------|---------------|----------|-------|-------|-----------------------|
| Low-range corner                      | 6 to 16       | 9.72     | 7.20  | Hz    | met, extracted core   |
| High-range corner                     | 60 to 160     | 97.6     | 71.6  | Hz    | met, extracted core   |
| Corner ratio                          | 9.5 to 10.5   | 10.04    | 10.14 |       | met, extracted core   |
| Corner ratio, 30 mismatch samples     | 9.5 to 10.5   |          | 9.71  |       | met, extracted core   |
| Offset sigma, low range (30 samples)  | 5             | 3.10     |       | mV    | met, extracted core   |
| Offset sigma, high range              | 5             | 2.67     |       | mV    | met, extracted core   |
| THD, 300 mVpp at 20 Hz, high range    | 1             | 0.20     | 0.36  | %     | met, extracted core   |
| Noise, 0.1 Hz to 1 kHz, low range     | 80            | 44.1     | 48.1  | uVrms | met, extracted core   |
| Supply current with IBIAS             | 3             | 0.75     |       | uA    | met, extracted core   |
| Track error at tt                     | 5             | 1.30     |       | mV    | met, extracted core   |
| Track error, every corner             | 10            | 1.30     | 2.31  | mV    | met, extracted core   |
| Buffer phase margin                   | 45 minimum    | 71.5     | 68.5  | deg   | met, extracted core   |
| Filter loop phase margin              | 45 minimum    | 87.4     | 87.0  | deg   | met, extracted core   |
| Pair inversion coefficient            | 0.1 minimum   | 0.114    |       |       | met, extracted core   |
| Gm at IN 0.70 V over 0.55 V, ss_cold  | 0.95 minimum  |          | 0.983 |       | met, extracted core   |
| Model corner against transistors      | 5             | 0.46     | 0.52  | %     | met, model            |
| Model noise against the noise deck    | 10            | 1.2      | 1.5   | %     | met, model            |
| Stretch: offset sigma, low range      | 3             | 3.10     |       | mV    | missed (stretch)      |
| Stretch: offset sigma, high range     | 3             | 2.67     |       | mV    | met, extracted core   |
| Stretch: systematic offset at 85 C    | 2             | 1.51     | 1.90  | mV    | met, extracted core   |

The pair's inversion coefficient, the transconductance droop and the model's
noise are rows of the project's own, and so is the sampled ratio, which every
one of its 30 samples must meet. The run ends SIGNOFF PASS, and
signoff/pending, which `make test` prints, lists no open item. The low-range offset sigma misses
the 3 mV stretch row, which gates nothing, because the moderate-inversion pair
has a tenth of the first cut's gate area.

The drawn core is judged by `signoff run signoff/lpf_core.toml`, which ends
SIGNOFF PASS. It is clean in DRC (KLayout and Magic), matches its schematic in
LVS, and its extracted transconductance ratio, high range over low, lies
between 9.720 and 9.734 at every corner and temperature. Its area
(lpf_core.area_um2) is 32,554 um2, 322.8 um by 100.9 um. Its DC ratio is the
count of 39 against 4. The picture below is made by `make layout-png`.

![Drawn core](doc/layout.png)

A Python model of the loop (lpf/model.py) takes its parameters from block runs
that the model bench makes at each corner of the sign-off run: the OTA's
transfer at three input levels, its output conductance, offset current and
lag, the integrating capacitance with its loads, and the noise densities of
the OTA and the buffer. Its corner lies within 0.52 % of the transistors' at
every corner, and it gives the long records (noise to 10 mHz, THD against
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
then runs `make test`. `signoff sim signoff/lpf.toml BENCH --corner tt` runs one
bench while designing.

The targets below are run by hand and never by CI.

| Target          | Runs                                                                     | Output           |
|-----------------|--------------------------------------------------------------------------|------------------|
| make devices    | the single-device runs behind the design notes                           | build/dev/       |
| make crossings  | each block's shortest bench at crossings of process, supply and passives | build/crossings/ |
| make mismatch   | the offset and ac benches at tt with 30 and 300 mismatch samples         | build/mismatch/  |
| make layout     | the GDS of lpf_core from layout/lpf_core.tcl (also run by make signoff)  | build/layout/    |
| make layout-png | doc/layout.png from that GDS                                             | doc/             |
| make plots      | the datasheet's curves and model records from the last whole run of signoff/lpf.toml | doc/ |
| make area       | the gate and MIM area of the blocks that are not drawn                   | stdout           |

The crossing corners are defined in benches/crossings.toml, outside signoff/,
because CI runs every configuration in signoff/. The crossings and mismatch
targets take JOBS=N for the cores of each sign-off command.

## 4. Files

The project is laid out as below.

| Path         | Contents                                                                                            |
|--------------|-----------------------------------------------------------------------------------------------------|
| xschem/      | leaf schematics, one block a file; gen/ holds two schematic generators                              |
| spice/       | lpf_top and lpf_filter, the block wiring with estimated wire loads                                  |
| benches/     | ngspice decks (ac, offset, thd, noise, idd, func, stab, pair, droop, core), post scripts, crossing corners |
| benches/model/ | the model bench's block decks (OTA transfer, small signal, noise); benches/model_bench.py runs them |
| benches/dev/ | device and probe decks behind the design notes                                                      |
| lpf/         | corner, THD, band-noise and settling measurements, and the model of the loop, in Python            |
| layout/      | lpf_core.tcl, the Magic script that draws the core, and the layout picture's generator              |
| tests/       | pytest tests of the measurements; faults/ holds the planted faults as patches                       |
| signoff/     | sign-off configurations of the filter and the drawn core, locked limits and the pending list        |
| doc/         | datasheet, design notes, design review and plots                                                    |
