.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the lpf plan
.. ---------------------------------------------------------------------------

1. Findings
===========

The plan's design review (Design review of the lpf plan, section 1) found
these faults before any design work, by reading and hand calculation against
the SKY130 model cards, and checked its first finding by a DC sweep of single
pfet_01v8 devices. The table below keeps each finding that held, the fix taken
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Pair headroom at ss, 1.62 V, -40 C with IN at 0.70 V. A pfet_01v8 pair
       of W/L 0.5 at 7 nA needs V_SG of 1.06 V, so TAIL would sit above VDD.
       A pfet_01v8 buffer input fails the same way at VINT of 0.70 V.
     - blocks fc, thd and function at ss_cold
     - The first cut used a pair of W/L 200 a side at 5 nA (V_SG 0.78 V
       there), n-well on TAIL, tail source in weak inversion. The pair now
       used keeps 85 mV across the tail there (see R9). Buffer input pair is
       pfet_01v8_lvt.
     - func and thd rows at ss_cold (the thd sine peaks at 0.70 V); ac at IN
       of 0.40, 0.55 and 0.70 V; stab at IN of 0.40 and 0.70 V
   * - R2
     - Range ratio set by transparent series units. A column of series units
       in the kit's BSIM4 cards carries less than 1/P of a unit's current, and
       the error moves with temperature, so a ratio taken from P alone misses
       9.5 to 10.5.
     - blocks fc_ratio
     - The range is set by how many identical columns conduct, ten or one, so
       every column runs at the same current in both ranges. The column's
       departure from 1/P scales both ranges alike and is absorbed by S, which
       follows from a run of one unit against one column at -40, 27 and 85 C.
     - fc_ratio at every corner and at -40, 27 and 85 C; the unit-against-column
       run in the design notes
   * - R3
     - Systematic offset from unequal drain voltages. A lone output unit on OL
       (about 1 V) against one on VINT (0.40 to 0.70 V) differs by several
       percent through DIBL, 2 to 4 mV at the input, and an unstacked PMOS
       mirror adds as much again.
     - degrades function_tt margin, misses the stretch row
     - Every output path is a column of series units in both ranges, and the
       PMOS mirror is built of series stacks on both sides.
     - func at tt with IN at 0.40 V; sys_offset_hot
   * - R4
     - ngspice's default gmin of 1 pS across every junction injects 2 to 3 pA
       into VINT, and the kit's junctions leak about 1.5 pA for a 2 um drain at
       85 C, which reads as mV of offset in the low range.
     - degrades margin, misses the stretch row
     - gmin is 1e-15 in the configuration's spice options, with the reason
       beside it. Every MOS carries ad, as, pd and ps, and the drains on OL
       and VINT are alike.
     - offset and func in the low range at ff_hot
   * - R5
     - Range change with transparent units moves pC of strong-inversion
       charge, and a slow edge can overlap the pull-down and the pass switch,
       joining a gate line to VSS.
     - degrades margin (glitch only)
     - Switched gates move between the gate line and VSS in weak inversion,
       on non-overlapping phases that never join a gate line to VSS.
     - glitch_mv printed by func at every range change
   * - R6
     - The offset budget cited the equation for the linearised pair and counted
       the divider variance twice.
     - cosmetic
     - The divider term of equation (14) of the series-parallel OTA paper is
       (1/S + 1/N_out) for each divider. No budget figure rests on it here,
       because the offset rows are judged from a 30-sample mismatch run.
     - offset_sigma rows
   * - R7
     - The plan put the pair near the weak-inversion edge of moderate
       inversion (inversion coefficient 0.1 to 0.3). A pfet_01v8 of W/L 200
       at 5 nA is far below that, and no row checks the inversion level.
     - wrong figure in the datasheet; the specification's moderate inversion
       is unmet
     - The inversion coefficient is measured in circuit by the pair bench
       and held to at least 0.1 at tt, 27 C. After three recorded attempts
       the pair is ten 2/1 units a side, at 0.114 (see R9).
     - pair_ic; design notes 1.1 and 1.5
   * - R8
     - Range ratio under mismatch. One column of five 0.5/4 units has a
       current sigma near 4 %, so with one fixed column a side the ratio's
       sigma is near 2.8 %, about one part in eight misses 9.5 to 10.5, and
       fc_ratio took no samples.
     - blocks fc_ratio on silicon
     - Four fixed columns a side against 39 in the high range, S = 112. The
       fourfold fixed area halves the ratio's sigma. The high range lags in
       its gate line and columns and sits about 3 % above the count, so 39
       columns, not 40, centre the ratio near 10.0.
     - fc_ratio_sampled (30 fixed-seed samples at tt, every sample inside
       9.5 to 10.5); fc_ratio at every corner; `make mismatch` (300 samples)
   * - R9
     - Moderate inversion costs headroom. A pair at an inversion coefficient
       near 0.1 leaves about 27 mV across the tail at ss, 1.62 V, -40 C with
       IN at 0.70 V, the tail loses a quarter of its current there, and the
       fc rows still pass by scaling.
     - degrades margin, hides a broken tail
     - Three recorded attempts before drawing, each judged by the rows at
       ss_cold and by two rows of the project's own. Ten 2/1 units a side on
       a 12.9 nA tail met both (0.114 and 0.983) and every row, because 1 um
       units reach the inversion level with less V_SG at the cold corner.
     - pair_ic (inversion coefficient at tt, 27 C, at least 0.1); gm_droop
       (Gm at IN of 0.70 V over 0.55 V at ss_cold, at least 0.95)
   * - R10
     - A configuration of kind analog fails a row whose bench holds a listed
       cell with no layout, so listing the bias or mirror beside the core
       fails core_gm_ratio at every corner.
     - blocks core_gm_ratio
     - signoff/lpf_core.toml lists lpf_core alone. The core bench includes
       the built netlists of lpf_bias and lpf_pmir as plain files and sets
       the range by wiring the gate lines.
     - core_gm_ratio on the extracted core
   * - R11
     - The model's integrating capacitance must be measured. One MIM unit
       moves about 12 % at the cap corners, so a model with the drawn value
       misses the transistors' corner by 12 % at ss_cold and ff_hot.
     - blocks model_fc at ss_cold and ff_hot
     - C_INT is measured at each corner by the model bench, as the
       imaginary part of VINT's admittance at the range's nominal corner
       with lpf_cap, the core and mirror outputs, the buffer's input and the
       wire load on the node (20.69 pF at tt, 18.33 pF at ff_hot).
     - model_fc at every corner, each range at IN of 0.40, 0.55 and 0.70 V
   * - R12
     - Two model parameters can't be measured as first planned. The core's
       .noise leaves out the buffer, which reaches OUT through 1 - H(s), and
       a sweep of VINT gives only one slope and one intercept, so offset and
       leakage are one current there.
     - degrades the model's figures
     - The model bench refers the OTA's noise (core, mirror and bias, VINT
       held) to INP and the buffer's (VINT driven) to VINT, and fits each as
       white plus flicker. The model keeps g_o and one offset current I_0 at
       VINT at each level, and the OTA's transfer at each level.
     - row model_noise (the model bench's noise against the noise deck run in
       the same bench, at most 10 %); model_fc at IN of 0.40, 0.55 and 0.70 V

2. Findings after the first cut
===============================

The first cut was reviewed again by reading its netlists, benches and runs.
The table below keeps each finding that held, with the repair taken and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The stab bench rebuilt the top cell from its leaf cells and repeated
       every wire load, so each change to the wiring had to be made twice.
     - maintenance
     - The wiring and loads are one subcircuit, lpf_filter, with the buffer's
       and the OTA's sense of OUT on separate pins. lpf_top joins them and the
       stab bench probes them.
     - stab and ac at tt gave the same figures to every printed digit before
       and after
   * - P2
     - An early buffer's output mirror gave half its current, cause not
       traced.
     - would return in any mirror of unequal widths
     - Traced to the kit's width-dependent pfet threshold (42 mV between W of
       2 um and 16 um at L = 8 um). Every mirror copies between equal units.
     - `make devices` (design notes 2.2)
   * - P3
     - The Python packages were not pinned, so a new release could change a
       measurement.
     - reproducibility
     - numpy, scipy and pytest pinned in requirements.txt.
     - pytest in a fresh Python 3.11 environment
   * - P4
     - THD at ss_cold was 0.50 % against 0.29 % at tt, cause not known.
     - margin only
     - Traced to the high cap corner, which lowers the high corner 11 % and
       raises the pair's drive. The tail is not the cause.
     - thd at every corner; design notes 2.5
   * - P5
     - The high range's gate line and columns lag its transconductance, so
       with four times the fixed column area the corner ratio rose to 10.29
       while the core's DC ratio was 9.98.
     - blocks fc_ratio_sampled
     - 39 conducting columns against 4, which centres the corner ratio near
       10.0 over the corners.
     - fc_ratio at every corner; fc_ratio_sampled; design notes 2.6
   * - P6
     - The extracted core's operating point was not found at -40 C by Newton,
       gmin or source stepping, and ngspice's 10 us transient fallback left
       nodes unsettled.
     - blocks every row on the extracted core at -40 C
     - A 20 ms fallback transient and a 1e15 Ohm shunt on every node, each
       with its reason in the configurations.
     - fc rows at -40 C; core_gm_ratio; design notes 3.4

3. Third range and the signed-off filter
========================================

The plan's third range, self-check and logic were reviewed by reading and
hand calculation, and the signed-off filter by reading its netlists and the
extracted core and by single-bench runs (Design review of the lpf plan,
section 5). The table below keeps the findings that bear on the third range
and the repairs of the signed-off filter, with the repair taken and the run
that covers it. The self-check's findings are kept with the self-check.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - A 1 Hz range split by one unit of the pair's size carries a current
       sigma near 11 %, so the ratio to the low range misses 9.5 to 10.5 on
       about half of parts, and a dump at VSS moves the split by DIBL.
     - blocks the 1 Hz range
     - 49 pfet_01v8 2/8 units a side, five always on DL or DR (80 um2),
       44 switched in lpf_rsw to DL or to a dump diode 2.2 % below the
       input array's current density, within 15 mV of DL. The switches
       sit at the splitter's drains.
     - fc_ratio_slow at every corner and temperature; fc_ratio_slow_sampled
       (30 samples); offset_sigma_slow; the splitter fault
   * - R18
     - The sampled ratio was run at tt alone, and at ff_hot, 85 C its mean
       sat 3.4 sigma below 10.5.
     - real risk on the ratio row
     - The ratio is sampled at every corner at its worst temperature. 300
       samples put the mean 2.3 sigma above 9.5 at ss_cold, -40 C, and one
       30-sample draw missed (9.444, listed as unmet). Longer divider units
       cut the spread but lengthen the high range's lag and move the miss to
       ff_hot, 85 C. Three sigma at both ends needs that lag, and with it
       the ratio's drift over temperature, cut.
     - fc_ratio_sampled, fc_ratio_sampled_cold and fc_ratio_sampled_hot;
       `make mismatch` (300 samples a corner); design notes 6.11 and 6.15
   * - R19
     - A range change left about 4 mV at OUT that decays with the new range's
       time constant.
     - real risk, a converter error after each change
     - Traced to the charge on the mirror's gates, which moves by n UT ln 10
       and reaches VINT late. GX couplings cut in the layout, cascodes on the
       core's drains, and a 5 um MIM square from GXR to the right cascode's
       source returns the charge with a similar lag. The model carries the
       measured charge.
     - row glitch (func bench, at most 1 mV, every corner); the model
       bench's glitch figures; design notes 6.5
   * - R20
     - 10 mV of 50 Hz on VDD reached OUT at about -36 dB in the low range on
       the extracted core.
     - real risk, mains ripple in a loop-powered transmitter
     - Traced to OL's capacitance to VSS, whose ripple current the mirror
       copies. VSS shields alone did not help, a cancelling capacitor gave
       49.5 dB. Cascodes on both core drains keep that capacitance on a node
       that does not follow VDD.
     - row psrr (psrr bench, at least 60 dB, every corner, three ranges);
       design notes 6.4
   * - R21
     - A fallback to the 20 ms transient operating point reads a state far
       from equilibrium in the low and 1 Hz ranges.
     - risk to every figure
     - A nodeset of VINT and OUT at the input level in every closed-loop
       bench, and a post step that fails a run whose operating point came
       from the fallback.
     - post_op.py on every bench of signoff/lpf.toml and on the core bench;
       tests/test_oplog.py
   * - P7
     - The core bench drove the pair's gates and held VINT from ideal
       sources and set the range by wiring the gate lines.
     - bench realism
     - Inputs and the VINT holds through 5 kOhm, lpf_rsw driven by RANGE and
       SLOW through 10 kOhm, three copies for the three ranges.
     - core_gm_ratio on the extracted core
   * - P8
     - The tail mirror copied 20 um fingers to 24.5 um fingers.
     - accuracy of the tail current over process
     - Forty and forty-nine 2/4 units.
     - pair and ac benches; design notes 6.8
   * - P9
     - Headroom above the span was not shown.
     - margin only
     - The droop bench also runs at IN of 0.75 V (0.886 at ss_cold), kept as
       a stretch row.
     - gm_droop_075; design notes 6.9
   * - P10
     - The datasheet gave the THD at half the corner as at five times the
       corner.
     - documentation
     - Corrected from the model records of `make plots`.
     - datasheet section 6

4. Review of the third range
============================

The third range, the output cascodes and the charge return were reviewed
again by reading their netlists and by single-bench runs (Design review of
the lpf plan, section 6). The table below keeps the four findings on the
benches and CI, and the three on the converter's kickback and on the 1 Hz
range's leakage and shot noise at 85 C, with the repair taken and the run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - The kit's MOS noise model leaves out the shot noise of junction and
       off-channel current. At ff_hot, 85 C in the 1 Hz range about 49 pA
       of leakage reaches VINT, and 2qI of it would lift the noise near its
       80 uVrms limit.
     - a row passed only by what the simulator leaves out
     - The noise bench finds, from each run's own operating point, the
       cascode channel current that does not follow a 5 % step of IBIAS and
       the drain junction currents of the cascodes and stacks, and adds 2qI
       of them at OL and VINT through noiseless current-controlled sources
       that copy a 1 Ohm resistor's noise. It prints the noise with and
       without the term.
     - noise rows at every corner (noise bench, vn_uvrms with the term and
       vn_plain_uvrms without); datasheet section 6
   * - R23
     - In the 1 Hz range at ff_hot, 85 C the idle divider columns sit only a
       few n UT below the active ones, and the mirror carried 35.3 pA against
       5.6 pA of signal on the design with four cascode units; its mismatch
       gave an offset sigma of 7.26 mV.
     - fails a row of the project's own
     - The idle columns' sources on a rail RS that lpf_rsw lifts to VDD when
       they idle, the fixed columns' sources on RF through an always-on copy
       of the switch, column drains shared in pairs, two cascode units a side
       with a two-unit VCN diode, and 32 fF on VCR for the glitch's balance.
       The mirror carries 21.6 pA, 5.5 pA of it signal, and the offset
       sigma is 3.35 mV (sign-off run of commit 44de416).
     - offset_sigma_slow_hot (offset bench, 30 samples at ff_hot, 85 C); the
       bench prints mirror_leak_slow_pa and its parts; design notes 6.10
   * - R24
     - The 1 Hz range's ratio was sampled at tt alone, and its nominal value
       at ff_hot, 85 C, 10.27, sat about 2.5 sigma below 10.5.
     - real risk on the ratio row
     - Sampled at ss_cold, -40 C and ff_hot, 85 C as well. At 85 C 13 of 90
       values first lay above 10.5, traced to the 1 Hz range's leakage
       offset, which unbalances the pair in that range alone. Five of 49
       splitter units a side on the divider and four cascode units a side
       instead of sixteen: 3.5 sigma at ff_hot, 85 C, 3.7 sigma at ss_cold,
       -40 C (ac bench, 30 samples each).
     - fc_ratio_slow_sampled_cold and fc_ratio_slow_sampled_hot (ac bench,
       30 samples); `make mismatch`; design notes 6.13
   * - R25
     - No row judged a change of SLOW. With RANGE high at ss_cold, SLOW
       rising gave -0.93 mV and then +0.74 mV.
     - real risk, a converter error after each change
     - The func_slow bench changes SLOW four times and measures each
       excursion against the settled levels before and after. The buffered
       SLOW returns charge into OLC through two 2 um MIM squares in series.
       Three attempts left 1.035 mV at ss_cold: the first dip is the
       high-to-low range change's own glitch. The idle columns' source rail
       and VCR's 32 fF balance capacitor of R23 brought it to 0.81, 0.97 and
       0.82 mV at tt, ss_cold and ff_hot.
     - glitch_slow (func_slow bench, at most 1 mV, every corner); design
       notes 6.12
   * - R26
     - At ss_cold the func bench's track windows read the low range's
       settling tail, and the window before the low-to-high glitch sat
       0.25 mV above the settled level.
     - accuracy of the track and glitch rows
     - Every window starts at least ten time constants of its range at
       ss_cold after its step, and a window whose halves differ by more than
       0.1 mV fails the run, the glitch's window before the change included.
     - function, function_tt and glitch (func bench); function_slow and
       glitch_slow (func_slow bench); design notes 7.3
   * - R27
     - A clean clone's `.ci/run` took 77 minutes on a loaded machine, and the
       model bench timed out at two corners.
     - blocks CI
     - The model bench runs its decks in parallel, one thread and one folder
       each (273 s against 732 to 748 s at tt). The ac deck finds each
       case's operating point once (24 s against 40 s a deck). The model's
       code is split by concern.
     - the `.ci/run` time that the README records; design notes 7.1 and 7.2
   * - R28
     - A converter that samples OUT on 10 pF reset to VSS (1 kHz, 100 us
       track through 1 kOhm) pulls OUT about 0.7 V down at each sample.
       TAIL followed OUT down, its extracted 2.04 pF (the splitter's units
       in the pair's n-well) took about 200 us to recover, and the loop
       integrated the kicks into a DC shift: the held value sat 17.6 mV
       above IN in the high range at tt.
     - fails in real use, an error at the converter above the offset sigma
     - The splitter in an n-well of its own on VDD (TAIL 0.46 pF); the OTA
       senses OUT through lpf_fbf, 1.41 MOhm and 5.0 pF, so the pair stays
       near its linear range; a class-AB pull-up in lpf_buf that returns
       OUT within 10 mV in about 2 us and within 1 mV in about 13.5 us.
       The held value now lies within 0.27 mV of IN in the
       high and low ranges at every corner (sign-off run of commit 44de416).
     - convert_err and convert_err_low (convert bench, every corner, at most
       1 mV); `make convert-slow` for the 1 Hz range; design notes section 8
   * - R29
     - The datasheet omitted OUT's overshoot after a converter's sample,
       and printed beside the SLOW-change row only the range-change
       glitch's definition.
     - misleads a user
     - Datasheet sections 1, 4 and 5 and the README state both as measured.
     - design notes 8.4 and 6.12
