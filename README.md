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
switches how many identical columns of series units conduct (ten or one), so
the corner ratio is a count. A two-stage Miller buffer drives OUT, and the OTA
senses OUT. The input pair runs in moderate inversion (inversion coefficient
0.11 at tt, 27 C), and its tail source keeps 85 mV at ss, 1.62 V, -40 C with
IN at 0.70 V.

## 1. Block diagram

```
 IN ----> INP  [ lpf_core: pfet pair -> DL, DR -> nfet SP dividers ] --OL--> [ lpf_pmir ] --+
          INN <-------------------------------------------------+                |          |
                                                                |             VINT <--------+
 IBIAS -> [ lpf_bias ] --TAIL--> pair tail                       |                |
                       --IB----> [ lpf_buf ] <-------------------|-------- VINT --+-- [ lpf_cap ] -- VSS
                                      |                          |
                                      +------------> OUT --------+------> converter, 10 pF
 RANGE -> [ lpf_rsw ] --GXL, GXR--> gates of the nine switched columns
```

## 2. Results

Every figure below comes from one whole run of `signoff run signoff/lpf.toml`,
simulated on the schematic (xschem netlists with estimated wire loads; no
block is drawn yet). Worst is the worst over the corners tt, ss_cold and
ff_hot, and for the corner rows also over -40 C, 27 C and 85 C at each.

| Row                                  | Limit         | tt, 27 C | Worst | Unit  | Status              |
|--------------------------------------|---------------|----------|-------|-------|---------------------|
| Low-range corner                     | 6 to 16       | 9.87     | 7.64  | Hz    | met, schematic      |
| High-range corner                    | 60 to 160     | 100.0    | 77.2  | Hz    | met, schematic      |
| Corner ratio                         | 9.5 to 10.5   | 10.13    | 10.15 |       | met, schematic      |
| Offset sigma, low range (30 samples) | 5             | 2.25     |       | mV    | met, schematic      |
| Offset sigma, high range             | 5             | 1.60     |       | mV    | met, schematic      |
| THD, 300 mVpp at 20 Hz, high range   | 1             | 0.29     | 0.50  | %     | met, schematic      |
| Noise, 0.1 Hz to 1 kHz, low range    | 80            | 44.3     | 48.4  | uVrms | met, schematic      |
| Supply current with IBIAS            | 3             | 0.75     |       | uA    | met, schematic      |
| Track error at tt                    | 5             | 1.06     |       | mV    | met, schematic      |
| Track error, every corner            | 10            | 1.06     | 1.85  | mV    | met, schematic      |
| Buffer phase margin                  | 45 minimum    | 71.3     | 68.2  | deg   | met, schematic      |
| Filter loop phase margin             | 45 minimum    | 88.7     | 88.7  | deg   | met, schematic      |
| Model corner against transistors     | 5             |          |       | %     | open, not built yet |
| Stretch: offset sigma, both ranges   | 3             | 2.25     |       | mV    | met, schematic      |
| Stretch: systematic offset at 85 C   | 2             | 1.23     | 1.52  | mV    | met, schematic      |

The run ends SIGNOFF OPEN, because the model, the layout of lpf_core and the
planted faults are not built yet. Every open item is listed in signoff/pending,
which `make test` prints. The datasheet (doc/datasheet.md) gives the full
characteristics and curves.

## 3. Building and testing

The project needs the tools of this machine image: ngspice 45, xschem with the
sky130A PDK under PDK_ROOT, Python 3 and the `signoff` command. `signoff` is a
required tool, and it is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

Two commands do all the work on a fresh machine:

```
make signoff      # netlists from xschem, then signoff run on each configuration
make test         # pytest, signoff run on each configuration, pending list
```

Both install the Python packages of requirements.txt (numpy, scipy, pytest)
first. CI runs `bash .ci/run`, which installs the Debian packages it needs and
then runs `make test`. `signoff sim signoff/lpf.toml BENCH --corner tt` runs one
bench while designing.

Three more targets are run by hand and never by CI. They are listed below.

| Target         | Runs                                                                     | Output           |
|----------------|--------------------------------------------------------------------------|------------------|
| make devices   | the single-device runs behind the design notes                           | build/dev/       |
| make crossings | each block's shortest bench at crossings of process, supply and passives | build/crossings/ |
| make mismatch  | the offset and ac benches at tt with 30 and 300 mismatch samples         | build/mismatch/  |

Their configurations live in benches/, outside signoff/, because CI runs every
configuration in signoff/.

## 4. Files

The project is laid out as below.

| Path         | Contents                                                                                            |
|--------------|-----------------------------------------------------------------------------------------------------|
| xschem/      | leaf schematics, one block a file; gen/ holds two schematic generators                              |
| spice/       | lpf_top and lpf_filter, the block wiring with estimated wire loads                                  |
| benches/     | ngspice decks (ac, offset, thd, noise, idd, func, stab), post scripts, crossing and mismatch setups |
| benches/dev/ | device and probe decks behind the design notes                                                      |
| lpf/         | corner, THD and band-noise measurements in Python                                                   |
| tests/       | pytest tests of the measurements                                                                    |
| signoff/     | sign-off configuration, locked limits and the pending list                                          |
| doc/         | datasheet, design notes, design review and plots                                                    |
