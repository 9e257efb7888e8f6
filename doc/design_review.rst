Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand
from the kit's model files, and its findings R1 to R9 were fixed in the plan itself. A second reading of the
plan added cases S1 to S4. Each of these holds for the plan as written: S2 to S4 follow from its circuit and
bench descriptions, and the outcome of S1, a wake-up beyond 3 us at 60 uA p-p, was reproduced in simulation of the first cut. The last column names the row,
bench or test of this repository that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The wake-up chain and offset budget did not close: 9 mV of OTA offset at 3 sigma plus a 20 mV
       switch-over step decayed too slowly at a 250 kHz loop, 3.1 us in all, and offset was drawn at tt only.
     - breaks wake-up
     - OTA sized for 2 mV sigma, switch-over step of at most 10 mV by charge cancellation, offset samples
       at all five corners
     - rows wake_time, wake_offset
   * - R2
     - EN did not turn the TIA halves off. The self-biased stage conducted 0.7 to 1.9 mA a half at ff_hot.
     - breaks power-down current
     - matched PMOS headers on each half, hvt for their leakage
     - row powerdown_current, row op_header
   * - R3
     - GAIN mode ended within a few TCK periods, because any bit sequence but a valid frame returned
       the controller to NORMAL.
     - breaks the test path
     - an accepted mode holds while TMODE stays high, until a later complete frame
     - row test_path (GAIN held for 10 us), row logic_bench (GAIN held while TDI idles high, low and
       with traffic)
   * - R4
     - The controller had no power-on reset. A supply ramp with TMODE and EN held high could power up
       in a test mode and close a switch.
     - breaks an invariant
     - reset unless TMODE, EN and READY are all high, and the switch drivers gated by the same three
     - row switches_outside_test (the modes bench ramps the supply with TMODE high), row logic_bench
       (power-up with TMODE and EN high and READY late, and the reset test)
   * - R5
     - The buffer tail had no headroom at ss_cold, so the common-mode gain rose and OUTP alone no longer
       tracked half the differential output.
     - breaks the test path at ss_cold
     - wide lvt pair with split, degenerated tails, outputs near VDD - 0.2 V, floor on the TIA drain
     - rows op_tail, op_bleed, test_path, transimpedance
   * - R6
     - The steering tail followed the constant-gm core and fell to about 0.63 of typical at ss_cold,
       short of the 35 uA the loop must cancel.
     - breaks wake offset and the pattern
     - steering tail of 3 x IBIAS, fixed over corners
     - rows wake_offset, pattern
   * - R7
     - Cancelling 35 uA with a 40 uA tail left the pair 0.56 of its Gm, so the loop fell to 140 kHz.
     - breaks wake-up
     - 60 uA tail; loop gain checked dark and at 30 uA
     - rows dc_loop_stability, wake_time
   * - R8
     - The test-path budget left out the photodiode's Rj across the TIA input, 0.12 to 0.15 dB.
     - breaks the test path budget
     - testpath runs with the dark photodiodes in place, and the ratio K is taken once at tt
     - row test_path
   * - R9
     - The TIA input capacitance left out the Miller term of the input device.
     - erodes bandwidth and noise margin
     - budget carries Cgs + (1 + gm RD) Cgd
     - rows bandwidth, input_noise, pad_symmetry
   * - S1
     - Fast acquire follows the data. A seven-bit run of 60 uA p-p just before a single switch-over leaves
       about 80 mV to decay, and wake-up reaches 3.2 us, where the wake bench runs only 10 uA p-p.
     - breaks wake-up at 60 uA p-p
     - buffer degenerated to a gain near 2, and the integrating OTA's sense low-pass moved to 3 MHz in slow
       mode (bypassed during fast acquire) so the data no longer overdrives its input pair; 0.5 us at tt, but
       3.19 us at ss_cold until the acquire stage was repaired (C2 below)
     - row wake_time_60
   * - S2
     - With EN low and light on the pad, PD rose about 0.6 V above VDD through its ESD diode, the full
       2.6 V across the input device's thin oxide.
     - degrades the input device in use
     - a PMOS switch on each input holds it at VDD while EN is low
     - row pd_lit_margin (powerdown bench)
   * - S3
     - In lit power-down the photocurrent found a path through Rf, the native follower and the shared
       header node to VSS, 5 to 10 uA at ff_hot, which a dark bench never shows.
     - breaks power-down current
     - the follower drain has its own header, and the powerdown bench runs dark and with 30 uA
     - row powerdown_current
   * - S4
     - A large capacitor in series with Rj, charged in lit power-down, drives about 30 uA of false
       photocurrent into PD after enable.
     - breaks both wake rows on a sound design
     - 1 pF in series with Rj in the benches that start from power-down
     - rows wake_time, wake_offset, powerdown_current

Review of the first cut
-----------------------

The first cut's netlists, benches and sign-off run were read again as a design review would, and AC and
operating-point decks were run against its netlists at tt and ss_cold. The three cases below were found and
repaired. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Supply ripple became a differential input current. With 1 V of AC on VDD, dark, VCTL followed VDD by
       0.71 V/V at 10 MHz and VREF by 0.014 V/V, so the steering pair gave 116 uA/V referred to the input at
       tt and 134 uA/V at ff_cold (supply bench, schematic).
     - defeats the balanced pad pair
     - the integrator's output stays inside the loop, and a degenerated converter with a matched reference
       side drives both steering gates against VSS through equal impedances; the steering pair sits in its
       own well with a capacitor on its tail
     - rows supply_rejection (every corner, dark and 30 uA) and supply_rejection_mismatch (20 samples at tt)
   * - C2
     - Wake-up at 60 uA p-p took 3.19 us at ss_cold. The acquire stage's loads left its input device in
       triode there, about 47 mV of offset, and the acquire loop then handed over part of the pattern's
       wander.
     - breaks wake-up over the signal range
     - acquire loads of L = 1 um, and a slower acquire stage (29 kOhm in each source on a 20 uA tail)
     - rows wake_time_60, wake_time, wake_offset
   * - C3
     - The noise bench's operating point failed gmin and source stepping and was found by ngspice's
       transient fallback.
     - could misstate noise at a corner
     - the test mux's follower sources float on leakage outside test mode, so a 10 GOhm shunt on every
       node (``rshunt``) now lets Newton converge directly at every corner
     - the noise bench's run, with no fallback note

Review of the repaired loop
---------------------------

The repair of C1 and C2 changed the loop's architecture, so the repaired loop was read and simulated by a
reader who had no part in it, at the five locked corners and at four crossings (sf and fs at 1.62 V and
-20 C, and at 1.98 V and 85 C), on the schematic. No finding breaks a requirement. F4 and F5 are fixed. F1 to
F3 erode margins that every row still meets, and their fixes followed with D6 and D10 below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The reset does not hold VINT at the replica level. MRV, a standard-threshold PMOS, is off at ss_cold
       (source at 0.77 V against a threshold of 1.01 V with body effect), and VINT jumps by 0.23 V when the
       second stage is released. With 30 uA steady at ss_cold the output sits at +0.30 V until 0.58 us,
       about 0.25 us of wake time.
     - erodes the wake-up margin
     - not made yet: a pass gate with an lvt NMOS half, and a second stage released after VINT is held
     - rows wake_time, wake_time_60 (1.66 us worst at 60 uA p-p)
   * - F2
     - Wake-up at 60 uA p-p reads 2.33 us at fs and 2.18 us at sf, 1.62 V, -20 C, against 1.42 us at
       ss_cold, because the acquire stage hands over about 25 mV of pattern wander there.
     - erodes the wake-up margin at crossings that no locked corner reaches
     - the wake-up at 60 uA p-p now runs at every crossing of ``make crossed``; F1's fix shortens it
     - ``make crossed``
   * - F3
     - The steering pair runs in triode when dark at the fs and ff corners (fs, 1.62 V, -20 C: 0.33 V of
       V_SD against a V_DSAT of 0.45 V), so the transimpedance moves by 0.4 to 0.49 dB between dark and
       30 uA of light there.
     - erodes the margin of the model's agreement
     - not made yet: steering gates raised to about 0.35 V with a wider pair. A trial with RREF and RCTL
       three times longer, a 16/1 pair and a 24 pF integrating capacitor left 0.29 dB of that shift and
       raised the noise at ff_hot from 81 to 108 nA, so it was not kept.
     - none yet; a lit ac pass is the check to add with the fix
   * - F4
     - The 1.7 pF PMOS capacitor from VINT to VDD sat in depletion, 0.35 to 0.58 pF dark.
     - erodes the supply rejection at high frequency
     - a 1.7 pF MIM capacitor (29 by 29 um)
     - row supply_rejection
   * - F5
     - The design notes quoted supply-rejection and wake-up figures from before the last loop changes, and
       bias currents at tt only.
     - cosmetic
     - the notes now quote the whole run's figures with their corners
     - this document and the design notes

Review of the signed-off channel
--------------------------------

The channel as signed off after the real-number model and the controller had landed was read again as a
design review would: the leaf netlists, the decks behind every row, the layout script and its extraction, the
model, the controller's benches and flow, and the datasheet. The cases below were found and repaired. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The ESD pairs could not carry a zap. Each diode reached the PD trunk through one via1 on 0.30 um of
       metal 2 and VDD through one via stack, with 20 and 14 um of perimeter, against the 0.33 A peak of a
       500 V human-body-model zap. The test pad had no ESD at all.
     - leaves the pads unprotected
     - striped diodes with three columns of contacts and tap bars on both sides of every stripe, via arrays
       and straps sized from stated current densities (``doc/layout.rst``), and a diode pair on TEST
     - rows hbm_gate_v and hbm_diode_ma_per_um (hbm bench: PD, PDD and TEST, each polarity, to VSS and to
       VDD, unpowered, with the drawn path's resistance)
   * - D2
     - The lvs item stayed open because the schematic used the kit's ``_esd`` diodes, which Magic cannot
       extract, and every extracted bench simulated 1.54 times the drawn diode area.
     - blocks a release; extracted figures used an undrawn device
     - plain ``diode_pd2nw_05v5`` and ``diode_pw2nd_05v5`` with ``rs_int = 0`` in the schematic, and the
       extraction changes only that parameter and the units
     - lvs item of ``signoff/input_core.toml``
   * - D3
     - The TIA's 0.46 mA a half ran through 0.30 to 0.32 um of metal 1 and 2 and single vias, about
       1.5 mA/um.
     - erodes lifetime
     - straps sized at 0.65 mA/um on metal 1 and 2 and 1.5 mA/um on metal 3 and 4, trunks on metal 3, four-cut
       via arrays
     - ``doc/layout.rst`` (no script checks the widths)
   * - D4
     - The joins from FA to PD and from FB to PDD were ideal shorts in the channel netlist, so the most
       sensitive node carried no wire.
     - erodes bandwidth and symmetry
     - both joins drawn in the core as mirror images on metal 4, with a short metal 4 resistor at each probe
       point, which the loop bench opens after checking its own copy against the drawn one
     - rows core_symmetry, pad_symmetry, transimpedance, bandwidth, tia_stability
   * - D5
     - The wake-up time settled each window to the record's end value rather than to zero, and the wake
       bench ran one nominal sample.
     - misstates the wake-up margin
     - wake-up counted from zero, a record that ends off zero fails, and the worst late pattern window is
       held to 10 mV at 3 sigma of five samples at ss_hot and ss_cold
     - rows wake_time, wake_time_60, wake_offset_60, wake_offset
   * - D6
     - The reset did not hold VINT at ss_cold (finding F1), and the acquire phase handed over the pattern's
       wander at ss_hot (F2).
     - erodes the wake-up margin
     - the reset is a pass gate with a native NMOS half beside MRV, held about 0.3 us past READY, with a
       switch that holds X at D1's level; the acquire runs longer with less degeneration. An acquire that
       ends on the pattern's average is not made: the slow loop still settles from the handover with a
       time constant of 0.7 to 1 us at the slow corners
     - rows wake_time, wake_time_60, wake_offset_60 (listed in ``signoff/pending`` while it misses)
   * - D7
     - With EN low nothing took the bench's IBIAS, and the pin rose to the source's compliance, 2.70 V at
       ss_cold.
     - stresses thin oxide in power-down
     - a switched diode-connected NMOS takes IBIAS to VSS while EN is low, and the datasheet states the
       source's compliance
     - row ibias_powerdown
   * - D8
     - The model's agreement at 10 MHz did not move when the TIA poles were halved, and the pole fits had
       no residual bound.
     - a broken model passes its row
     - fourteen tones from 100 kHz to 300 MHz compared with the transistors' AC, and every fit refused above
       a 5 % residual
     - row model_band; the test of the model's band with the TIA poles halved
   * - D9
     - The datasheet quoted only the droop within a PRBS7 run, gave no tester timing, and a merge marker broke
       the design notes.
     - misleads the integrator and the tester
     - PRBS15 against PRBS7 from the model, a tester timing table, the power-down state of every pin, the
       marker removed
     - ``doc/datasheet.md``
   * - D10
     - The steering pair ran in triode at ff, dark and lit (finding F3), and no gate level kept both the pair
       and its tail in saturation.
     - erodes the model's agreement
     - each side of the steering pair is three separate 4/1 lvt units with 7.5 kOhm in each source, the
       gates sit about 2.8 times higher, and a cascode on the replica sinks with 1.7 pF from VB to VDD
       keeps the supply rejection. A received-power replica can copy one unit in the same model bin
     - rows op_steer_pair, op_steer_tail, transimpedance_lit, dc_loop_stability, supply_rejection,
       input_noise

Review of the repaired channel
------------------------------

The channel after the repairs above, with one row pending, was read and simulated again by readers on the
DC-balance loop, the ESD and its zap bench, the drawn core and its extraction, and the model, measurements
and documents. G13 comes from a later reading of the datasheet and the README. G5 to G7 and G10 to G13 are
repaired. G1 to G4, G8 and G9 are not repaired yet and stand in ``signoff/pending`` under keys of their own.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The zap's worst instant comes 0.4 to 0.9 ns into a +500 V zap on PD, before the RC-triggered clamp
       conducts, and the bench takes JS-001's slowest edge (8.6 ns rise). The review read 4.22 V on M1A and
       4.41 V on TEST's MVB at a 2 ns rise and ss_cold.
     - breaks the 500 V target at a legal edge
     - not made yet: on-die decoupling beside the clamp or a faster trigger, and the fast edge as a case of
       both hbm rows
     - ``signoff/pending``, hbm_fast_edge
   * - G2
     - TEST borrows PD's 3.3 Ohm path, although its diodes hold at most 6 to 8.6 Ohm of contacts. With
       7 Ohm the review read 4.43 V.
     - signs the tester's pad off on a path it cannot have
     - not made yet: TEST's pair sized like PD's, with its own path resistance
     - ``signoff/pending``, hbm_path
   * - G3
     - The path leaves out the silicon (1.11 Ohm a diode) and the bus to the clamp, and is typed in rather
       than computed from the drawn cuts.
     - optimistic by about a third of the margin
     - not made yet: silicon and a 1 Ohm bus budget in the bench, the path computed by the build
     - ``signoff/pending``, hbm_path
   * - G4
     - The TIA straps and vias are sized for 0.46 mA a half, while the op bench reads up to 0.90 mA at ff_hot
       with 30 uA.
     - erodes lifetime at 85 C
     - not made yet: every strap and via array sized from the op bench's worst current
     - ``signoff/pending``, strap_current
   * - G5
     - wake_offset_60 read 13.6 mV at ss_cold with a cause, a slewing slow OTA, that the records do not show,
       while a degenerated slow pair that met the row had been set aside.
     - a binding row left open
     - the degenerated slow pair with large degenerated loads, a smaller CINT and re-centred steering gates;
       the cause restated from the records in the design notes
     - row wake_offset_60; rows wake_offset, wake_time_60, dc_loop_stability
   * - G6
     - Nothing cleared the acquire timer or the reset delay while EN was low, so a short power-down released
       the reset before READY and ran no acquire.
     - the wake sequence does not run between bursts
     - MCT clears the timer capacitor in reset and MCD clears the reset delay while EN is low
     - row rewake_offset (rewake bench)
   * - G7
     - MBC's gate sat on VBN_GM, so the replica sinks MBS1 and MBS2 ran 24 mV short of saturation at ss_hot.
     - half-defeats the supply repair
     - MBC on its own gate line, VBCG, from a VBP_GM unit into a diode
     - row op_loop_sinks (MBS1, MBS2, M8, MTS); rows supply_rejection, supply_rejection_mismatch
   * - G8
     - The datasheet's PRBS15 table, IBIAS compliance and LOOP-mode readings come from earlier designs, and
       its source column named the core's extraction for every block.
     - misleads the integrator and the tester
     - partly made: the README's results, the datasheet's characteristics and the IBIAS pin's level in
       power-down now come from the last whole run, and the LOOP-mode readings are withdrawn; the PRBS15
       table is not regenerated yet, and no bench reads TEST in LOOP mode
     - ``signoff/pending``, datasheet_figures
   * - G9
     - The model's band row compares only the difference of its outputs, and its TEST output is compared
       with nothing.
     - a broken model passes
     - not made yet: OUTP and OUTN each over the band, and GAIN-mode TEST at 10 MHz against the testpath
       bench
     - ``signoff/pending``, model_outputs
   * - G10
     - A one-sided swing check, a swing taken against the largest window and a removed drift check each
       passed every test of the wake measure.
     - a broken measure passes
     - records that overshoot and undershoot by 1.5 dB, peak early, and drift 0.5 dB or 2.5 mV at the end
     - ``tests/test_wake_time.py``
   * - G11
     - .ci/run took 47 min 50 s on eight cores; the buffer fault reran testpath, whose runs take 4 to
       6.5 minutes.
     - leaves no room for the second channel
     - the buffer fault aimed at the new output_balance row on the ac bench; testpath, wake_dc and the
       hbm cases shortened to what their figures need; KLU on the long transients
     - the CI time table in the design notes
   * - G12
     - The steering drains LA and LB were joined to PD and PDD by port, with no wire.
     - erodes symmetry once drawn
     - an estimated metal-4 wire on each side, equal, in ``spice/illux.spice``
     - row pad_symmetry
   * - G13
     - The power-down current named no pin, the wake-up and late-offset rows left out the pattern's phase at
       enable, and the leakage row's name claimed the power-down clamp.
     - misleads the integrator
     - rows and pin table corrected
     - ``doc/datasheet.md``, ``README.md``
