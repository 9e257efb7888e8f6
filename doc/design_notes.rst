Design notes
============

Each entry is a failure met while the design was built, with its cause and its fix. Figures come from
the schematic at the corner named, unless a note says extracted.

Input core and buffer
---------------------

Transient runs crawled at 2.6 ps a step
   A 20 ns run of the pattern took 20 s, with 17 Newton iterations a step. The kit's ``diode_pd2nw_05v5`` and
   ``diode_pw2nd_05v5`` carry a series resistance of about 1e-9 Ohm, scaled by area, so each ESD diode added
   an internal node with an enormous conductance. The ESD pairs then moved to the kit's ``_esd`` variants,
   which leave that resistance out. The same run takes 0.2 s. The schematic now carries the plain diodes with
   ``rs_int = 0`` instead (see "Drawn ESD diodes under other models" below).

Buffer tail out of headroom at ss_cold
   The first cut left the tail 123 mV short of its margin at ss_cold. The lvt pair ran in weak inversion
   with a V_GS near 0.85 V, body effect included, over a TIA drain of only 0.91 V. A narrower native
   follower (4 um) lifts the TIA drain by about 0.1 V, and a wider pair lowers its V_GS. Once the pair was
   degenerated (see the DC-balance loop below), each half tail follows its own gate by about 0.1 V at
   60 uA p-p, so the pair went to 48 um to keep the margin positive at every corner, 4 mV at ss_cold. The IBIAS
   follower sinks later raised it to 90 mV (see below).

TIA drain too high or too low at crossed corners
   At four crossings of the specification's ranges an operating-point margin was negative (op bench,
   schematic, 30 uA of light). With high passives at -20 C the buffer tails sat short, by 72 mV at sf and
   1.62 V, 41 mV at sf and 1.98 V and 10 mV at ff and 1.98 V, because the TIA drain fell to 0.81 V at the
   first. At fs, 1.62 V, 85 C with low passives the bleed sources sat 103 mV short, because the drain rose to
   1.30 V. At ss, 1.62 V, -20 C with low passives the bleed missed by 1.4 mV.

   The drain sits one follower V_GS above the input. The native follower's V_GS ran from 0.33 to 0.77 V
   between the first two crossings, because its sink copied VBN_GM, whose current follows the constant-gm core
   from 63 to 159 uA there, while the follower's mobility falls by about 40% from -20 to 85 C. At 1.62 V the
   drain must stay between about 0.89 and 1.19 V, and it spread over 0.49 V. A wider follower lowers the drain
   at both ends, so it only trades the bleed miss for a larger tail miss.

   Two changes were made. The load headers went from 60 to 120 um, which mended the bleed at ss with low
   passives (6.7 mV) and nothing else. Then each follower sink became an IBIAS copy on VBN_IB, L = 2 um, so
   its current no longer moves with the corners. At 150 uA the tail still missed by 17 mV at sf, 1.62 V,
   -20 C, and at 180 uA the bleed missed by 28 mV at fs, 1.62 V, 85 C. At 165 uA (W = 66 um) every margin is
   positive at the five locked corners and at the five crossings that had missed, the least being 11 mV of
   tail at sf, 1.62 V, -20 C and 14 mV of bleed at fs, 1.62 V, 85 C (op bench, extracted core, ``signoff sim``
   on ``signoff/crossed/illux_crossed.toml``). The tail at ss_cold went from 3.7 to 90 mV.

Headers leaked 2.5 uA in power-down at ff_hot
   With EN low, leakage through the off 1.8 V PMOS headers flowed through the loads and the conducting input
   devices to VSS. The headers are now hvt devices, and the whole channel draws about 0.3 uA at ff_hot.

Layout of the input core
------------------------

Generated devices a quarter of their width
   The first script called ``magic::gencell_makecell`` with Magic's units set to microns, and the generators,
   which read the box in the current units, drew the 27 um bleed 6.9 um wide. The script now switches to
   internal units around each call, as ``magic::gencell`` does.

Guard-ring corners broke the contact spacing
   Metal on all four sides of a kit guard ring (``viagl`` to ``viagb`` at 100) overlaps the contact rows at the
   corners, which gave 168 mcon spacing errors. Metal on 80 % of each side leaves the corners clear, and the
   small shunt keeps metal on its two long sides only.

Unused gate contacts under the metal 1 area
   On short multi-finger devices the kit alternates the gate contacts between top and bottom, and a lone
   contact's metal (0.29 by 0.23 um) is under the minimum area of metal 1. A poly bar joins every finger at the
   top, and the contacts on the other side are joined or grown.

Input admittances 6.2 % apart after extraction
   The first extraction gave core.mismatch_pct = 6.2 % (19 fF) at tt. Magic's hierarchical extraction had
   given DA 8.25 um2 of n+ junction against 6.6 um2 on DB, and had lumped the junction of VHB on the header
   where VHA's sat on the bleed. With every MOS junction area set to zero the figure fell to 0.09 %, which
   showed the cause. The make target now flattens the layout before it extracts, so each device carries its
   own junctions, and the figure is 0.10 % at tt (0.14 % after the VSS rails and the moved VBN_GM trunk).

Bias cell
---------

Start-up took 0.86 us
   The start-up current first pulled VBP_GM down, so the PMOS-side copy tripped the detector before the NMOS
   side had started, and the core then crept up from nanoamperes. The start-up current now enters VBN_GM,
   which keeps the detector low until the core really runs.

VBN_IB copies gave 11 uA at ss_cold
   A series switch in the IBIAS path used up the bench source's headroom at 1.62 V. The switch now sits in
   the diode's gate connection, where it carries no DC current.

READY oscillated in one mismatch sample at ss_cold
   The first detector compared a 1.2-unit copy of the core current with a replica of the degenerated core
   branch. With only about 70 mV across the core resistor, mismatch moved the replica's current by more than
   the 20% margin, so in sample 10 of wake_dc the detector, the start-up switch and the core formed a
   relaxation loop with a 0.43 us period, and the offset read 475 mV. The detector now compares the copy
   with a fixed 3 uA taken from IBIAS, so it trips once the core has left its zero-current state, at about
   a quarter of its final current, and the core regenerates from there.

Start-up took 1.0 to 1.3 us with the channel's real line loads
   The first start-up bench loaded the lines with about 0.4 pF. The channel's gates put 1.3 pF on VBN_GM and
   2.9 pF on VBP_GM (the TIA bleeds), which the single-unit diodes charged slowly. The core now runs four
   units in each branch (40 uA) with four resistors in parallel, the start-up current is one IBIAS unit,
   and the bench carries the real loads. Start-up takes 0.34 to 0.44 us.

DC-balance loop
---------------

Offset of the single-stage integrator
   A single OTA stage into a grounded capacitor left the control voltage near 0.2 to 0.45 V, far from the
   mirror levels, with about 8 mV of systematic offset and a triode output device. The integrator is now a
   two-stage Miller integrator whose first-stage output rests at the diode level.

Degenerated input pair
   Degeneration, used to lower the integrator's Gm, multiplied the load mismatch by 8 (6.1 mV sigma). The
   slow stage now uses an undegenerated weak-inversion pair at 0.6 uA a side, and a separate stage does the
   fast acquire.

Slew-bound acquisition and the switch-over step
   The 16 pF integrating capacitor must move by about 0.8 V after enable, which 1.25 uA cannot do quickly, so
   a 60 uA acquire stage runs for about 0.8 us after READY. Switching its tail gates onto VBN_GM disturbed
   that line, and turning it off dumped about 1 pC on the Miller node (a 200 mV output step). The acquire
   tail is now switched in series, and the stage is cut off the Miller node one inverter delay before its
   tail stops.

Acquire-mode offset
   Short loads in the acquire stage left about 20 mV of offset and a wake-up of 1.9 us. Loads of L = 8 um
   bring it to 1.0 us at tt.

Power-down current of the loop
   Minimum-length logic and the wide lvt output device drew 126 nA at ff_hot. Logic of L = 0.5 um and a
   standard-threshold header on the second stage bring it to 7 nA.

Wake-up at 60 uA p-p
   The first cut's buffer ran at a gain of about 4 (86 dBOhm in all, against a budget of 78) and clipped at
   60 uA p-p, and the output's offset then decayed with a time constant of about 4 us (42 mV at 0.6 us,
   15 mV at 5 us, tt), so the wake record ended unsettled. Two causes were found and fixed in turn.

   First, the buffer pair was split into two half tails with 1.25 kOhm between the sources, which sets the
   buffer's gain near 2 and widens its linear range. The offset then decayed with about 2.3 us, still too
   slow. Second, the sense low-pass ahead of the integrating OTA had its corner near 20 MHz, so the data
   itself, hundreds of mV, reached the OTA's weak-inversion input pair and drove it far past its linear
   range, which cut its average Gm several times. The sense path now carries 90 kOhm more in slow mode, into
   0.5 pF (a 3 MHz corner), and a PMOS switch shorts that resistor during fast acquire, whose loop needs the
   wider band. With the channel's transimpedance halved, the integrating capacitor went from 16 to 7 pF to
   keep the crossover near 400 kHz. Wake-up at 60 uA p-p now takes 0.5 us at tt.

   At ss_cold it still took 3.19 us, against 3 us. During fast acquire the output there settled about
   47 mV off (wake_dc, 30 uA steady, 15 mV at tt), and the slow loop then needed about 2.5 us more at
   60 uA p-p. A third change, halving the acquire stage's degeneration to raise its Gm, made it worse
   (3.30 us at ss_cold, 1.34 us at tt) and was not kept. The two entries below found the causes.

Acquire stage in triode at ss_cold
   The acquire loads (L = 8 um, W = 48 um) ran at 30 uA with a V_SG of 0.96 V at ss_cold, so D1F sat at
   0.66 V while M1F's source sat at 0.61 V. M1F had 50 mV of V_DS and its twin M2F, whose drain is X at
   0.95 V, had 0.34 V. That difference, not the loads' drain-voltage error, was the 41 to 47 mV of acquire
   offset. Loads of W = 48 um and L = 1 um put D1F near X. The acquire offset fell to 2 mV (wake_dc at 30 uA
   steady, ss_cold, schematic).

Pattern wander handed over by the acquire loop
   With that offset gone, wake-up at 60 uA p-p took 2.58 us at ss_cold. The acquire loop, near 3 MHz,
   follows the low-frequency part of the pattern's runs, so the correction it holds when acquire ends is
   off the average by a share of the pattern, about 40 mV at the output in that run, and the slow loop
   removes it with a time constant near 0.9 us at 60 uA p-p. Raising the acquire degeneration lowers that
   share (wake at 60 uA p-p, ss_cold, schematic):

   ==============================================  ==========
   Acquire stage                                   Wake-up
   ==============================================  ==========
   4.9 kOhm, 60 uA tail                            2.58 us
   9.8 kOhm, 60 uA tail                            2.47 us
   19.6 kOhm, 60 uA tail, tail near triode         1.91 us
   29 kOhm, 20 uA tail (kept)                      1.11 us, 1.42 us after M6 below
   ==============================================  ==========

   A 1 MHz sense corner in slow mode, with RZ raised to 40 kOhm so its zero cancels that pole, made it
   worse (3.07 us) and was not kept. The acquire stage now runs on two VBN_GM units with 29 kOhm in each
   source, about three times the slow stage's Gm.

Supply ripple steered into the input
   The first cut drove one steering gate from the Miller integrator's PMOS output and the other from a
   resistor to VSS. Above the loop's crossover the Miller capacitor ties VCTL to X, and X follows VDD through
   its PMOS mirror, so VCTL followed VDD by 0.71 V/V at 10 MHz and VREF by 0.014 V/V. The steering pair
   turned the difference into a differential input current of 116 uA/V at tt and 134 uA/V at ff_cold (supply
   bench, dark, schematic), so 20 mV p-p of ripple looked like 2.3 uA p-p of light at tt.

   The integrator's output is now an internal node, VINT, which follows VDD by design, and a converter turns
   it into the steering gate voltage. A wide lvt PMOS with 6.3 kOhm in its source (MCV) drives 6.3 kOhm to
   VSS, and the reference side is the same device and resistors driven from a diode replica on two VBN_GM units (20 uA at tt,
   14.5 uA at the cold corners and 30 uA at ff_hot). Both
   steering gates now see the same impedance to VSS, and VINT and the replica both follow VDD, so the
   converter's current does not. A 1.7 pF capacitor from VINT to VDD keeps that true up to 100 MHz (see
   the note on its depletion below).
   Degeneration holds the converter's gain near 0.8 from dark to 30 uA. Without it the gain rose with the
   current and the crossover at 30 uA reached 913 kHz at ff_cold (dc_loop, schematic). The gain of 0.8 took
   the integrating capacitor from 7 to 4 pF. A 2 pF capacitor on each steering gate puts a 12 MHz pole there,
   which lowers the input noise at ff_hot from 93.3 to 88.3 nA (noise bench, schematic).

   At 30 uA of light the pair splits its tail 15 to 45 uA, so any supply-driven tail current becomes
   differential. The tail units' output conductance and drain junctions gave 10 uA/V of tail current at
   low frequency and 31 uA/V at 100 MHz, and the pair's threshold moved with VDD through its body, which
   left 12.5 uA/V at ss_cold (supply bench at 30 uA, schematic). The pair now sits in its own well on STAIL,
   and 4 pF from STAIL to VSS takes the tail's supply current at high frequency. The worst figure is now
   4.3 uA/V at ff_cold, dark, and 4.1 uA/V at 3 sigma over 20 mismatch samples at tt (5.0 uA/V when the
   same samples are drawn at ff_cold), from the supply bench on the schematic.

VINT ran away in acquire
   VINT must fall when light arrives, and its only pull-down was a 10 uA sink. In acquire the fast stage
   drives X hard, and X dragged VINT up through the integrating capacitor faster than 10 uA could pull it
   down. The loop overshot as acquire ended and the output still read about -200 mV at 3.2 us (30 uA steady
   as in wake_dc, ss_cold, schematic). Switching 30 uA more in during acquire settled the loop, but the step
   when that current stopped (M6 going from 40 to 10 uA) put 115 mV on the output, still settling at 2.5 us.
   The sink is now four VBN_GM units all the time (40 uA at tt, 26 uA at the cold corners and 53 uA at
   ff_hot), on the bias line itself so it is live at READY, and M6 is 192 um by 1 um, so at 40 uA it sits at the
   current density of M3 and X rests at the level of D1. At L = 4 um X sat 0.1 V lower and the output kept
   2 to 3 mV of systematic offset (wake_dc, every corner, schematic).

VINT's capacitor to VDD in depletion
   The 1.7 pF meant to hold VINT to VDD was a PMOS gate capacitor (MCAP, 20 um by 10 um, gate on VINT,
   source, drain and body on VDD). Its V_SG, VDD minus VINT, stays near its threshold at the dark operating
   point, so it ran in depletion, well under 1.7 pF. It is now a 29 um by 29 um MIM capacitor (CVD, 1.7 pF) from VINT
   to VDD, bottom plate on VDD, whose value does not depend on the bias. Supply bench, schematic, tt, ss_cold,
   ff_cold and ff_hot: worst 5.34 uA/V before and 5.43 uA/V after (ff_cold, 30 uA), 5.55 uA/V at 3 sigma of
   20 mismatch samples; dc_loop phase margin 68.7 and 68.5 deg (ff_cold, 30 uA). At the same corners the
   wake takes at most 1.66 us at 60 uA p-p and 1.17 us at 10 uA p-p (ss_cold), wake_dc reads 5.0 mV at
   3 sigma of 5 samples (ff_hot), noise 81.1 nA (ff_hot), power-down 0.34 uA (ff_hot), and the ac rows
   78.0 dBOhm and 531 MHz (schematic).

Test mux and controller
-----------------------

Every TCK edge shifted twice
   The input bridge's unknown band turned each edge into 0, x, 1, which Verilog counts as two rising edges.
   The bridge now has a single threshold.

Controller pins in reverse order
   d_cosim takes the first node of a list as the vector's top bit. The cosimulation wrapper maps the pins that
   way.

Follower loss at 10 MHz
   The first OUTP follower (20 um at 200 uA, 20 um switches) lost 0.18 to 0.25 dB at 10 MHz into 5 pF, with
   its pole at 31 to 38 MHz. Twice the widths and 320 uA halve the loss.

Test path at fs, 1.62 V, 85 C
   The testpath bench read -1.13 dB at fs, 1.62 V, 85 C with low passives (schematic), against the
   specification's 1 dB. A copy of the bench that also saved OUTN, the follower's source and the TIA drains
   showed the cause. The TIA drain sat at 1.41 V in GAIN mode, 0.18 V under the header node, so the bleed
   source of half A left saturation, OUTP carried 0.49 dB less of the differential output than at tt, and the
   follower into the test pad lost 0.21 dB more. With the IBIAS follower sinks of the input core the bench
   reads -0.56 dB there and -0.07 dB at tt (extracted core). K is not recomputed.

LOOP mode read nothing near balance
   The model's mux deck runs the second follower at nine levels of VCTL. Since the loop's converter was
   rebuilt, VCTL sits at 0.15 V when dark and moves by about 9 mV per uA of correction, so it spans 0 to
   0.67 V over the steering range. The NMOS follower on VCTL passed about 1 mV to TEST at 0.45 V and 43 mV
   at 0.68 V (tt, schematic test mux), so LOOP mode showed the loop only near one end of its range. The
   follower is now an lvt PMOS (8/0.35) in its own well on a gated VBP_IB copy of 20 uA, which lifts VCTL by
   about 0.5 V, and the LOOP T-switch has PMOS halves driven by an inverter from TLOOP_G, so both halves
   open and close together. The mux deck now reads 0.49, 0.69, 0.90 and 1.11 V at VCTL of 0, 0.225, 0.45
   and 0.675 V at tt, and 0.54 to 1.11 V over the same range at ss_cold (model bench, signoff sim). The
   modes, testpath, powerdown and noise benches read as before at tt, ff_cold and ff_hot (break-before-make
   50.4 ns at tt and 50.5 ns at ff_cold, test path -0.07 dB, power-down 0.350 uA, noise 81.1 nA). Two
   slips were met on the way. The lvt PMOS was first drawn at L = 0.15 um, below the shortest length its
   model covers, and ngspice found no model for it, so it is 0.35 um. The model bench then fitted the loop
   follower's pole at VCTL = 0.75 VDD, where the PMOS follower no longer conducts, and refused the
   unstable fit, so it now fits the pole at the loop's own operating point.

Controller flow
---------------

The controller is synthesised, placed and routed by the stock OpenROAD flow for sky130hd. ``make flow``, which
``make all`` runs, calls ``flow/run.sh``, which runs the flow's Makefile on ``flow/config.mk`` and writes
everything under ``build/flow``. The run takes about two minutes on two threads. It then writes the routed
gates with their supplies, tap and fill cells included, and converts them with ``scripts/gate_netlist.py``
into ``build/flow/test_controller.spice``, a subcircuit with the ports of the behavioural controller.

==========================  ===========================================================================
Setting                     Value
==========================  ===========================================================================
Clock                       TCK, 50 ns (20 MHz), uncertainty 0.2 ns for setup and 0.1 ns for hold
Inputs                      TDI, TMODE, EN and READY from the falling edge of TCK, 0 to 5 ns, 0.5 ns edges
Outputs                     CTL lines, 0 to 10 ns before the rising edge, 20 fF each
Corners                     slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
Floorplan                   30% core utilisation, placement density 0.55
Repair                      after the tree, from the SDC read again, with 0.2 ns setup and 0.1 ns hold margin
==========================  ===========================================================================

The kit has no fast view at 1.98 V, so the fast corner is 30 mV under the top of the supply range. The
slow view at 1.60 V lies 20 mV under its bottom, and both views lie beyond the specification's -20 to 85 C.

The flow bench (``scripts/flow_figures.py``) counts the detailed router's last violation count, checked
against its DRC report, and the antenna nets that the route step's final check finds. It then loads the
routed design in OpenROAD once for each corner, with that corner's Liberty, the flow's extracted SPEF, the
project's SDC and a 5% derate on early and late paths, and takes the worst setup and hold slack, recovery
and removal included. ``signoff sim signoff/illux.toml flow`` on the build of ``make flow`` gave the figures
below.

===============================  ===========================================
Figure                           Value
===============================  ===========================================
Routing and antenna violations   0
Worst setup slack                17.46 ns (slow corner, TDI to the pending mode)
Worst hold slack                 0.121 ns (fast corner, between shift stages)
Logic cells                      59, of which 20 are flip-flops and 8 port buffers
Tap cells                        28
Standard-cell area               896 um2, taps included
Core and die area                2,255 um2 and 2,650 um2
===============================  ===========================================

Controller leakage in power-down
   The powerdown bench runs the channel with the routed controller's gates as transistors, TCK, TDI and
   TMODE driven low through the bench drivers, and the controller's supply through a 0 V source so that
   its share is printed as ``controller_ua``. At ff_hot the channel drew 0.350 uA, against 0.34 uA with
   the controller lines tied low, and the controller drew 11.4 nA of that. The other corners read 1.07 nA
   (tt), 0.75 nA (ss_cold), 0.83 nA (ss_hot) and 1.8 nA (ff_cold). The flow's fast Liberty at 100 C
   (ff_100C_1v95) gives 1.13 uW, about 0.58 uA, for the same block, so the plan's 0.5 uA budget came from
   Liberty figures that lie well above the kit's transistor models.

Standard cells without junction areas
   The kit's standard-cell SPICE gives its transistors no drain and source areas, and signoff supplies
   those cells in place of the copies in the generated netlist. A copy of the controller whose transistors
   had the areas of one finger each (0.29 um of diffusion) was run alone in ngspice at ff, 1.98 V, 85 C,
   outside CI, and drew 13.2 nA against 13.0 nA without them, so the omission is small. That deck tied the
   inputs to ground directly and did not carry the bench's options, so its figures differ from the bench's.

Benches
-------

CI over its 30-minute aim (fixed)
   ``.ci/run`` on a clean clone took 1,969 s on eight otherwise idle cores, of which the channel's spec check
   took 1,901 s, against the 30 minutes that CI aims at (the first cut's run took 912 s). The wake bench now
   takes 8 to 11 minutes a run on the extracted core and the repaired loop, against about 150 s on the first
   cut, and its five runs at 60 uA p-p start last. The wake deck's 50 ps step bound set the pace (128,000
   steps over 6.4 us). With a 0.2 ns bound and the record ended at 4.6 us, which still leaves 4.4 us (about
   seven pattern periods) after enable, the run at ss_hot with 60 uA p-p took about 4 minutes beside other
   work and read the same 2.29 us as with a 0.1 ns bound (signoff sim, extracted core). The next whole run
   of ``.ci/run`` (commit 00f60fe) took 1,993 s with the model, logic and flow benches and two more planted
   faults added. Its spec check took 1,200 s, against 1,901 s before, and its fault check 609 s, most of it
   the test path rerun at five corners for the buffer-load fault. The run is still about 3 minutes over the
   30-minute aim. Its ten pattern runs took 357 to 433 s each, held to a 20 ps step bound. With a 0.1 ns
   bound the pattern bench at tt took 73 and 90 s and read the same eye openings within 0.04 % (178.63 and
   168.11 % against 178.67 and 168.13 %) and the same supply current (signoff sim, extracted core). The
   whole run at commit f097efd then took 1,527 s, with a spec check of 694 s and a fault check of 660 s,
   and the next at commit a6e762c took 1,624 s.

Probes lost on the extracted core
   Once the channel ran on the extracted core, the op bench gave no value, because Magic named the header
   and follower nets after their coordinates. The layout now labels VHA, VHB, SA and SB on metal in the top
   cell, and the op bench reads them as before. The leakage bench reads the open switch MS1A's drain current
   by its device name, which the extracted core does not keep, so the stretch row switch_leakage gave no
   value in the whole run on the extracted core (the first cut's run on the schematic read 10.8 pA at
   ff_cold). The leakage bench is now a command, ``scripts/leakage_bench.py``, which finds the one
   nfet_01v8 of the input core whose gate is SW_INJ and whose drain or source is PD in the run's own
   netlist, puts its name into ``benches/leakage.sp`` and runs that deck. On the extracted core at tt and
   85 C it read 2.17 pA (signoff sim, device x122).

Input noise read four times too high
   The first noise deck squared the totals of ``.noise``. ngspice reports those totals as rms values, so the
   deck now takes them as they are. A resistor alone was simulated to confirm the reading against 4kT/R, and
   res_high_po was confirmed to make its thermal noise.

Negative input capacitance in the symmetry bench
   Reading the capacitance of a live input as Im(Y)/omega at 10 MHz gave -1.4 pF, because the input of a
   shunt-feedback TIA is partly inductive, and with the DC loop in place the two inputs then differed by up
   to 54 fF at ff_cold through the loop's own response. Powered down, the inputs differed by 2.5% as well,
   because the steering devices turn fully on there and join PD and PDD through their common tail. The bench
   now compares the two admittances from 100 MHz to 1 GHz with the channel active, where capacitance sets
   them, and takes the largest difference as a share of the signal input's admittance: 0.1 to 0.2% on the
   design, 26% with the dummy pad's ESD pair left out.

Noise bench operating point
   Under the default solver, which .noise needs because KLU breaks it, the noise bench's operating point
   failed gmin and source stepping at tt, ss_cold and ff_cold and was found by ngspice's transient
   fallback. That point was not the DC one. The photodiodes' 100 pF block capacitors had not settled, so at
   tt each TIA drain sat 24 mV low and each CS device carried 2.5% more current than in the ac bench's
   operating point (15 to 21 mV and 3% at ss_cold). The cause is in the test mux. Outside test mode the
   sources of its three followers (FP, FN, FV) have no sink and float on leakage, and at 27 C and below
   Newton does not converge on them. Putting 1 GOhm on those three nodes alone made every corner converge,
   which located the cause. The noise deck now shunts every node with 10 GOhm (``.option rshunt``), and the
   operating point converges by gmin stepping at all five corners. Its devices agree with the ac bench's
   operating point within 0.1 mV and 0.01% of current at tt and ss_cold (CS, follower, buffer, steering,
   integrator, bias core and READY devices). The input noise moved from 84.5 to 84.2 nA at tt and from 78.6
   to 78.5 nA at ss_cold (noise bench, schematic). A pull-up on the three follower sources outside test
   mode would remove the cause in the mux itself.

d_cosim in an AC analysis
   An AC run of the channel with the controller in place voided the testpath run with a warning of
   mismatched co-simulator port counts. The testpath bench now measures the optical path in its own
   transient, with a 10 MHz photocurrent ahead of the test sequence.

Controller outputs unknown at the start of a run
   The controller's reset is asserted by a falling edge of TMODE, EN and READY together. A run that starts
   with all three high leaves its registers unknown. On the chip READY is low at every power-up, so the
   benches raise TMODE after the supply and EN, as a tester does.

Crossed corners
---------------

The five locked corners pair slow transistors with high passives at 1.62 V and fast transistors with low
passives at 1.98 V. The specification's ranges allow other crossings, and ``make crossed`` runs each bench
once at each of them from ``signoff/crossed/illux_crossed.toml``, outside CI, and prints every row's verdict.
The benches are ac, op, tia_loop, symmetry, startup, wake_dc (nominal sample only, held to the offset limit
as a check of the systematic offset), powerdown, testpath, modes, dc_loop (dark) and pattern (10 uA p-p).
A pass takes 40 to 90 minutes on two cores, as the machine is loaded. The sf and fs corners use the kit's models of those names.

==================  =======  =======  ===========  ========
Crossing            Process  VDD (V)  Temperature  Passives
==================  =======  =======  ===========  ========
ss_198_cold         ss       1.98     -20 C        high
ff_162_hot          ff       1.62     85 C         low
sf_162_cold         sf       1.62     -20 C        high
sf_162_hot          sf       1.62     85 C         low
sf_198_cold         sf       1.98     -20 C        high
fs_162_cold         fs       1.62     -20 C        high
fs_162_hot          fs       1.62     85 C         low
fs_198_hot          fs       1.98     85 C         low
ss_low_rc_cold      ss       1.62     -20 C        low
ff_high_rc_cold     ff       1.98     -20 C        high
ff_high_rc_hot      ff       1.98     85 C         high
==================  =======  =======  ===========  ========

The first pass of ``make crossed`` ran on the schematic before the IBIAS follower sinks and the repaired
DC-balance loop. It found six misses: the buffer tail margin (op_tail) at sf_162_cold (-76.1 mV), sf_198_cold
(-45.2 mV) and ff_high_rc_cold (-15.8 mV), the bleed margin (op_bleed) at fs_162_hot (-107.5 mV) and
ss_low_rc_cold (-1.4 mV), and the test path at fs_162_hot (-1.12 dB against the specification's 1 dB).
Everything else held. The wider load headers and the IBIAS follower sinks of the input core mended all six
(see the input core above).

The last pass ran on the extracted input core with the repaired loop, before its VINT capacitor became a MIM
capacitor, and every row held at every crossing. Its figures are below (``make crossed``, extracted core,
other blocks schematic; the pattern at 10 uA p-p and the loop dark).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Zt (dBOhm)
     - BW (MHz)
     - TIA PM (deg)
     - Loop PM (deg)
     - Test path (dB)
     - Eye (%)
     - Header (mV)
     - Bleed (mV)
     - Sink (mV)
     - Tail (mV)
     - Offset (mV)
     - Power-down (uA)
   * - ss_198_cold
     - 80.1
     - 538
     - 63.1
     - 73.1
     - 0.03
     - 190
     - 82
     - 444
     - 170
     - 107
     - 0.07
     - 0.001
   * - ff_162_hot
     - 78.9
     - 569
     - 76.7
     - 76.5
     - -0.15
     - 168
     - 77
     - 217
     - 77
     - 114
     - -1.20
     - 0.211
   * - sf_162_cold
     - 79.4
     - 512
     - 66.8
     - 74.0
     - -0.14
     - 178
     - 80
     - 286
     - 67
     - 11
     - 0.21
     - 0.000
   * - sf_162_hot
     - 79.3
     - 589
     - 72.2
     - 74.8
     - -0.16
     - 174
     - 74
     - 239
     - 80
     - 81
     - -0.06
     - 0.023
   * - sf_198_cold
     - 79.8
     - 498
     - 65.9
     - 71.8
     - 0.12
     - 183
     - 78
     - 644
     - 85
     - 29
     - 0.13
     - 0.001
   * - fs_162_cold
     - 79.2
     - 499
     - 71.3
     - 77.9
     - -0.56
     - 180
     - 87
     - 64
     - 150
     - 117
     - -0.08
     - 0.001
   * - fs_162_hot
     - 79.1
     - 553
     - 78.0
     - 78.4
     - -0.56
     - 178
     - 82
     - 14
     - 158
     - 190
     - -4.39
     - 0.356
   * - fs_198_hot
     - 79.4
     - 597
     - 73.9
     - 76.9
     - -0.07
     - 180
     - 79
     - 362
     - 187
     - 216
     - -3.96
     - 0.425
   * - ss_low_rc_cold
     - 78.4
     - 663
     - 67.3
     - 74.5
     - -0.43
     - 154
     - 80
     - 25
     - 199
     - 130
     - 0.03
     - 0.000
   * - ff_high_rc_cold
     - 79.4
     - 480
     - 69.9
     - 72.9
     - 0.19
     - 178
     - 81
     - 618
     - 83
     - 67
     - 0.11
     - 0.002
   * - ff_high_rc_hot
     - 80.3
     - 456
     - 73.3
     - 75.9
     - -0.02
     - 203
     - 80
     - 651
     - 42
     - 94
     - -1.52
     - 0.338

That pass did not run the wake-up. A reading of the repaired loop ran it at 60 uA p-p at fs and sf with
1.62 V and -20 C, where it took 2.33 and 2.18 us against 1.42 us at ss_cold (see F2 in the design review),
and ``make crossed`` now runs it at every crossing. No crossing can be held as a row of
``signoff/illux.toml``, because ``at`` sets supply and temperature but not process or passives, and a corner
added there would run every row at it in CI. ``make crossed`` repeats the whole pass.

Real-number model
-----------------

``model/illux_model.sv`` is a timed real-number model of the whole channel. It runs the controller's own
RTL, and every figure it uses is read at time 0 from the parameter file named by ``+model_params``. The
model bench (``python3 model/fit.py``) writes that file at each corner from small ngspice decks of its own,
run on the netlist that signoff gives, so the input core is its extraction and the other blocks are
schematics. The table lists what each deck fits.

=========  ===========================================================  ==========================================
Deck       Circuit                                                      Fitted
=========  ===========================================================  ==========================================
front      input core with the bench photodiodes and pads, buffer,      each TIA half as a pole pair (light to DA,
           bias, test mux and clamp, the loop closed at DC and opened   dark dummy to DB), the loop's integrator
           for AC by a 1 MH and 1 F break in its sense lines            gain and sense pole in slow mode and with
                                                                        the acquire timer held, VCTL per amp,
                                                                        the steering range
buffer     buffer from the TIA drains' operating point, 100 fF, the     each output side as its own pole pair
           idle test followers and the loop's sense network
mux        test mux with the input core's T-switch, 5 pF on TEST        follower gain and pole, the loop
                                                                        readout at nine VCTL levels and its
                                                                        pole, the injected current
wake       dark channel on its bench, EN rising at 0.2 us               power-down levels, READY delay, length
                                                                        of fast acquire
channel    whole channel on the ac bench's fixture, AC at 10 MHz        the transistors' transimpedance
=========  ===========================================================  ==========================================

Each pole pair is stepped exactly (the matrix exponential of its state), so it is stable at any step, and
the model runs at a fixed step of 50 ps. The model refuses a step longer than a tenth of the period of any
dominant fitted pole. The fastest of those is the TIA pair near 1 GHz at ff_cold, which gives 0.05, and
the 0.5 ns data edges get ten steps. The DC-balance loop integrates OUTP - OUTN through its sense pole into
a steering current limited to the fitted tail (about +/- 59 uA), reset until READY and run at its acquire
gain for the fitted time after READY. The model has no offset and no mismatch, and its TIA halves are
linear about the dark operating point.

The buffer's pole pair is fitted from 5 MHz up. Below the 3 MHz corner of the loop's sense network that
network no longer loads the outputs, and a fit that started at 1 MHz read the buffer 0.2 to 0.3 dB above
its gain in the data band, which put error_db at 0.19 to 0.34 dB. A single buffer pole fitted over the
same band read 0.3 dB high as well, because the buffer has more phase than one pole.

The model bench prints error_db, the model's differential transimpedance at 10 MHz less that of the
transistors. These figures come from ``signoff sim signoff/illux.toml model -j 2``, the model against the
channel as signoff ran it, input core extracted and other blocks schematic.

=========  ===============  ===============  ========  ===============
Corner     Model (dBOhm)    Channel (dBOhm)  error_db  Loop unity gain
=========  ===============  ===============  ========  ===============
tt         79.50            79.48            0.023     409 kHz
ss_cold    79.73            79.68            0.044     344 kHz
ss_hot     80.77            80.75            0.015     281 kHz
ff_cold    78.03            78.04            -0.002    590 kHz
ff_hot     79.15            79.12            0.028     456 kHz
=========  ===============  ===============  ========  ===============

The loop's unity gain in that table is the model's integrator gain times the channel's transimpedance.
Its slowest and fastest corners (ss_hot and ff_cold) are the ones that ``make model-prbs`` uses.

Running a long pattern through the model
   ``make model-prbs`` fits the model at tt, ss_hot and ff_cold through the model bench, then runs one
   whole PRBS15 period (32767 bits at 200 Mb/s after 127 bits of lead-in) at 10 and 60 uA p-p on 30 uA
   through each. It reports the vertical eye opening as ``scripts/eye.py`` measures it, against the ideal
   74 dBOhm swing, and the worst baseline wander, which is the largest drift between the first and the
   last bit of one run of equal bits, in percent of the settled swing. Each run takes about two minutes of
   one core, and the target runs two at a time.

   The last run of ``make model-prbs`` (commit f097efd) gave the figures below. They come from the model, not from the
   transistors. Each eye is above 100 % because the channel's transimpedance lies 4 to 7 dB above the
   74 dBOhm ideal. The runs at 10 and 60 uA p-p give the same percentages because the model is linear
   about its operating point and 30 uA of average stays inside the steering range, so the figures say
   nothing about compression at 60 uA p-p. The worst run at every corner is the run of fifteen ones near
   the end of the period.

   =========  ===========  ========  =========  ===================
   Fitted at  Loop unity   ipp (uA)  Eye (%)    Worst wander (%)
   =========  ===========  ========  =========  ===================
   tt         409 kHz      10, 60    127.4      4.63
   ss_hot     281 kHz      10, 60    154.7      3.59
   ff_cold    590 kHz      10, 60    98.6       6.80
   =========  ===========  ========  =========  ===================

Test controller
---------------

The controller's bench (``tb/controller_tb.sv``) runs around the channel model and drives the tester pins
as a tester does, with TCK at 20 MHz and TDI and TMODE changed on the falling edge. A reference frame
detector in the bench predicts every output after each rising edge, including the open period of a mode
change and the chopper's toggle in GAIN, and any difference is a failure. The bench covers the following:

- power-up with TMODE and EN high and the bias current late, with frames sent while READY is low;
- each of the twelve changes between the four modes, and a frame naming the mode already held;
- 420 refused frames from every held mode, with single-bit key errors, an inverted key, wrong complements,
  frames cut short and frames with one bit left out;
- frames split by TMODE, dropped for one cycle or for 12.5 ns inside one;
- GAIN held for 400 cycles each of TDI high, TDI low and traffic that carries no frame;
- 10,000 random TDI sequences from seed 2545f491, each after a reset, with the key placed in most of them.

Two monitors run throughout. One fails any output that moves away from a rising edge of TCK, other than a
drop to 0 on reset. The other fails any series switch (INJ, TOUT, TLOOP) that closes while another is
closed or less than one TCK period after the last one opened. A mode accepted in a random sequence that
holds no valid frame naming it counts as a false unlock.

The reset test (``tb/reset_tb.sv``) runs the controller alone. It starts with every input unknown, asserts
reset through TMODE, EN and READY in turn, and requires every output to equal 0 (compared with ``===``)
after every edge while frames and unknown TDI arrive, from every mode and from inside the open period.

You run both with ``make logic MODEL_PARAMS=path``, where the path names the model's parameter file. The
logic bench of ``signoff/illux.toml`` first fits the model at the typical corner (``model/fit.py
--params-only``) and then runs both. The bench steps the model at 12.5 ns rather than its 50 ps, with the
model's step bound cleared, because no two changes of the bench's inputs come closer than a quarter of
TCK's period (the TMODE pulse that splits a frame). At 50 ps the model advances about 36,000
steps a second in Icarus, so the 330,000 TCK cycles would take hours. At 12.5 ns the controller bench takes
19 s against 42 s at 5 ns, with the same figures (no failure, no false unlock, 50.0 ns least gap, chop at
10.000 MHz) and the chopper fault's same 23,262 failures, so the logic bench stays under a minute with its
model fit. The figures below come
from ``signoff sim signoff/illux.toml logic --corner tt``, around the real-number model fitted at tt.

==========================================  ==============================
Figure                                      Value
==========================================  ==============================
Failures, controller bench                  0
Failures, reset test                        0 (1458 checks)
False unlocks in 10,000 sequences           0 (2396 valid frames sent)
Shortest break-before-make gap              50.0 ns over 1773 changes
Chop in GAIN                                10.000 MHz
TCK cycles in the controller bench          329,177
==========================================  ==============================

The planted fault ``tests/faults/chop_both_edges.patch`` clocks the chopper on both edges of TCK. Applied to
a copy and run by ``tb/run.sh`` with the same parameter file, it gives 23,262 failures and a chop at 20 MHz.

Outputs unknown after a reset held from time zero
   With the reset written as a continuous assignment, a model whose READY was 0 from time zero left every
   output unknown until the first TCK edge. The reset fell before the flops' process had started, so it
   never reached them as an edge. The reset is now computed in an ``always_comb``, which runs once after
   every process has started. The bench's power-up case failed on the old form and passes on the new. The
   modes and testpath benches still pass at tt on the schematic (no switch closed outside test mode, a
   50.5 ns break-before-make gap, and a test-path error of -0.07 dB).

Drawn input core, second pass
-----------------------------

Drawn ESD diodes under other models
   The schematic used the kit's ``diode_pd2nw_05v5_esd`` and ``diode_pw2nd_05v5_esd``, for which the kit has
   no layout device, so Magic's extraction never matched it and the lvs item stood open. The extracted
   netlist carried the ``_esd`` names by a rename in the Makefile, so every extracted bench simulated 39.9 fF
   of ESD capacitance where 26.6 fF were drawn. An ``_esd`` diode is the plain diode with 1.54 times the area,
   ``rs_int = 0`` and 1.11 Ohm in series. The schematic now carries the plain diodes with ``rs_int = 0``, the
   extraction only adds ``rs_int = 0``, and lvs matches.

ESD paths too narrow for a zap
   Each diode's plate reached the PD trunk through one via1 on 0.30 um of metal 2, its cathode reached VDD
   through one via stack on 0.6 um of metal 4, and the diodes had 20 and 14 um of perimeter, against a
   500 V HBM peak of 0.33 A. Each diode is now striped for perimeter, and the pad band, rail bars, spine and
   VSS strap are sized for the peak (see the next section and ``doc/layout.rst``).

Striped diodes first added 37 fF a pad
   The first striped pair (five stripes of 0.8 by 4.5 um, with metal 2 fingers on every tap line and a
   4.8 um pad band) put 50 fF of wiring on PD against 13 fF before, besides 33 fF of junction. Each stripe of
   the kit's generator brings about 0.13 fF of wiring to its own ring for every um of perimeter, so the
   perimeter is bought with wiring as well as junction. Stripes of 0.45 by 3.5 um, tap lines on metal 1
   alone, and a pad band only as wide as each diode's stripes bring the wiring to 37.4 fF and the junctions
   to 20 fF at tt, about 44 fF a pad for the pair.

Kit ring metal clashed between narrow stripes
   With metal on the rings (``viagl`` to ``viagb`` at 100) and stripes 0.45 um wide, the contact rows of
   neighbouring stripes' rings overlapped out of step, 336 mcon spacing errors in Magic. The script now asks
   the generator for no ring metal and draws one mcon column on each tap line, with metal 1 over it.

Feedback join's metal body floated
   Magic gives the body of each metal resistor its own node, with 0.06 fF of capacitance and no device. The
   core bench's operating point then failed gmin and source stepping at every corner and came from
   ngspice's transient fallback. The Makefile gives that capacitance to the resistor's FA or FB end, and any
   other node without a device stops the build.

Input admittances 0.6 % apart after the joins
   The joins first came down at x = -11 and 11 um, 0.65 um beside the DA and DB trunks on metal 3, where DB
   reaches 2.4 um lower than DA, and half B's shunt gate ran its VDD line on metal 4 within 0.4 um of the PDD
   band, which half A has no image of. core.mismatch_pct read 0.61 % at tt (core bench, extracted). The
   joins now come down at x = -13 and 13 um, the shunt gate's line ends on the clamp's VDD line, and the
   figure is 0.099 % at tt.

Sizing reasons behind the input core's schematic
   The load headers are hvt for their off leakage, and 120 um wide so that the bleed keeps its margin at ss,
   1.62 V, -20 C with low passives. Each follower header has its own node, so lit power-down opens no path
   through Rf. The 1.5 kOhm load gives a gain near 5 with the bleed, whose 20 gm units (200 uA) keep the drain
   above 0.8 V. The input device runs 0.5 mA near a gm/Id of 10 with its gate near 0.7 V. The native follower
   is narrow, so its V_GS near 0.6 V lifts the drain enough for the buffer tail. The follower sink is 8.25
   IBIAS units (165 uA), fixed over corners. Rf of 3.5 kOhm and the follower's 1/gm give a half transimpedance
   near 74 dBOhm. The T-switch is small, so PD sees under 2 fF and 20 uA drops a few mV, and its shunt holds
   the middle at VSS, so the open switch leaks from one junction only. The power-down clamp holds PD at VDD,
   so light never lifts the gate above the rail, and its 2 um keep 30 uA to a few tens of mV.

IBIAS pin and the model's band
------------------------------

IBIAS rose above VDD in power-down
   With EN low the bias cell opened the diode's gate switch and pulled VBN_IB to VSS, so nothing took the
   bench's 20 uA and the pin climbed to the source's compliance: 2.70 V at ss_cold, 1.08 V above VDD, and
   2.50 V at ff_hot, across thin-oxide gates (powerdown bench, schematic bias cell). The powerdown bench now
   prints the pin's highest voltage against VDD, and the row ``ibias_powerdown`` holds it at or under VDD.

   A plain NMOS from IBIAS to VSS, gated by ENB (2/0.5 um), held the pin at 19 to 22 mV, but the pin and the
   bench's 5 pF cable then had to charge from 0 V at enable. READY came 0.37 us after EN at tt against
   0.091 us (wake deck of the model bench), and the startup bench read 0.454 us at tt and 0.520 us at
   ss_cold against 0.406 and 0.462 us. The switch now sinks the current through its own diode-connected
   NMOS (M31), so the pin rests near or a little above its active level and gives the cell its current at
   once. The diode's size trades the pin's level against READY (tt, with the pin at ss_cold):

   =============  ==================  ==================
   Diode W/L      READY after EN      Pin at ss_cold
   =============  ==================  ==================
   8/2 um         0.181 us
   2/2 um         0.129 us
   1/2 um         0.099 us            1.21 V
   1/3 um (kept)  0.092 us            1.35 V
   1/4 um         0.088 us            1.47 V
   =============  ==================  ==================

   With 1/3 um the pin rests 441, 271 and 602 mV under VDD at tt, ss_cold and ff_hot, and sits at 0.75,
   0.78 and 0.71 V once running. READY comes 0.179 us after EN at ss_cold (0.159 us before) and 0.064 us at
   ff_hot (0.056 us). The startup bench reads 0.420, 0.481 and 0.374 us at tt, ss_cold and ff_hot, against
   0.406, 0.462 and 0.361 us before, so the fix costs at most 0.02 us of start-up. The power-down current
   is unchanged (0.350 uA at ff_hot) and the test path still reads -0.07 dB at tt (testpath bench). All
   figures come from the schematic bias cell with the extracted input core, by ``signoff sim``.

The model's agreement said nothing beyond 10 MHz
   The only comparison was one tone at 10 MHz, and with the TIA pole pair at half its frequency, both
   buffer poles at a quarter, or both loop gains times 0.01, ``error_db`` moved by at most 0.03 dB. The
   model bench now also runs fourteen tones from 100 kHz to 300 MHz at once through the model in Icarus
   (``model/band_tb.sv``), separates them by least squares, and compares each with the channel's own AC
   on the same fixture. The bench drives each held input at the middle of its step and reads each output
   half a step later, so the comparison adds no delay of its own. The figure ``band_error_db`` is the
   largest vector difference over the smaller of the two magnitudes, in dB, and the row ``model_band``
   holds it within 1 dB. In phase it reads exactly the magnitude difference, and 7 deg of phase alone
   reads 1 dB. Magnitude alone would not do. With the TIA's poles at half their frequency the magnitude
   moved by at most 0.50 dB over the band, while the phase at 300 MHz moved by 38 deg.

   The same faults, made on copies of the fitted parameter file and run against the transistors' AC of the
   same corner, give these figures (model bench, input core extracted, other blocks schematic).
   ``tests/test_model_measure.py`` repeats the first two at tt from the parameters and AC kept in
   ``tests/cases``, with a shorter record, and reads the same 0.152 and 4.357 dB.

   ===================================  ==========  ==========  ==========
   Parameter file                       tt          ss_cold     ff_hot
   ===================================  ==========  ==========  ==========
   as fitted                            0.152 dB    0.134 dB    0.172 dB
   TIA pole pairs at half frequency     4.36 dB     5.10 dB     3.91 dB
   buffer pole pairs at a quarter       8.71 dB     9.19 dB     8.12 dB
   loop gains times 0.01                14.07 dB    12.82 dB    14.93 dB
   ===================================  ==========  ==========  ==========

The model led its own poles by half a step
   Each step fed the buffer the TIA's output at the step's end. Run against the fitted parameters' own
   response, the model led it by 25 ps at every tone, 2.7 deg at 300 MHz. The buffer now takes the mean of
   the TIA's output at both ends of the step.

Pole fits without a bound on their residual
   Each fit now prints its residual, the RMS of its relative error over the fitted points, and the bench
   refuses a fit whose residual exceeds 5 %. Two fits broke that bound. The loop follower, fitted from
   0.1 to 1000 MHz, had a residual of 72 % and put its pole at 46 MHz, against about 5.3 MHz in the data,
   because the follower no longer falls as one pole far above it. The fast integrator, fitted to 10 MHz,
   had 14 %, because the acquire stage peaks near 10 MHz. Two more passed but fitted bands wider than they
   follow. The OUTP follower, fitted to 1 GHz, had 3.3 % and read its gain as 0.899 against 0.870 in the
   data. The TIA fits to 1.2 GHz had 3.6 % and missed the
   phase at 300 MHz by 3 deg. Each block is now fitted over the band that matters to it: the TIA halves to
   600 MHz, the slow integrator to 1.5 MHz, the fast one to 2 MHz, the OUTP follower to 300 MHz and the
   loop follower to 30 MHz. The largest residual at the five corners is 2.63 % (fast integrator, ss_hot).

   These choices move ``error_db`` to 0.019, 0.066, 0.059, -0.012 and 0.020 dB at tt, ss_cold, ss_hot,
   ff_cold and ff_hot, against 0.023, 0.044, 0.015, -0.002 and 0.028 dB before, and the loop's unity gain
   at tt from 409 to 401 kHz. The model bench takes 40 to 45 s of CPU a corner, against 15 s.

Long patterns through the model
   ``make model-prbs`` now runs PRBS7 beside PRBS15 and reports the baseline's peak-to-peak over each
   period. The baseline is each bit's level at the eye's sampling delay less the settled level of its
   value, averaged over 31 bits, in percent of the settled swing. A single bit reads 32.5 % at tt, and a
   window of 127 bits 26.6 %, so the figure depends only a little on the window while the window stays
   shorter than the loop's time constant of about 80 bits. The run at commit 9016b40 gave these figures,
   from the model:

   =========  ===========  ===========  =================  ===================
   Fitted at  PRBS7 eye    PRBS15 eye   PRBS15 baseline    PRBS7 baseline
   =========  ===========  ===========  =================  ===================
   tt         179.0 %      127.7 %      31.2 %             2.2 %
   ss_hot     211.8 %      155.9 %      28.3 %             1.4 %
   ff_cold    146.9 %      99.0 %       36.2 %             4.1 %
   =========  ===========  ===========  =================  ===================

   The worst wander within one run is 4.53, 2.93 and 6.71 % at the three corners, and the worst run at
   tt and ff_cold is a run of twelve zeros early in the period, not the run of fifteen ones. The target
   took 570 s of CPU on two cores.

ESD pairs for a 500 V zap
-------------------------

Diode contacts made the zap path four times too resistive
   Counted with the kit's contact resistances (585 Ohm a licon on P+, 185 Ohm on N+), the pairs of six
   0.45 by 3.5 um stripes had 12.4 Ohm in the path through DU and 10.1 Ohm through DL, because each stripe and
   each tap line of the kit's generator carries one row of licon. With those figures in series, the hbm bench
   read 6.05 V across an input gate at ss_cold (PD, +500 V to VSS) against a limit of 4 V. The diodes are now
   painted by the layout script: stripes 1.0 um wide with three columns of licon, between tap bars and frames
   with two rows of licon on DU and three on DL, so that the P+ contacts, which dominate, are 240 on the
   stripes of DU and 474 on the taps of DL. The paths are 3.3 and 2.9 Ohm, and the bench reads 3.38 V at
   ss_cold (hbm bench, extracted core, other blocks from their schematics), and 3.47 V in the whole run at
   commit 000654b, with the repaired loop and the open rail's capacitance below.

The zap bench stalled with a rail open
   With VSS open and +500 V on PD to VDD at ff_cold, the open rail drifted on junction charge alone and the
   time step shrank to nothing, first past 35 ns and, with the repaired loop, past 12 ns (one run took
   10 minutes, another did not end). The open rail now carries 2 pF to ground for its pin and the tester's
   socket, and the record stops at 30 ns, past the current's peak near 18 ns. Every run then takes under a
   minute. Before the loop was repaired, the 30 ns record read the same figures on PD at ff_cold as the
   50 ns one.

The larger pair adds about 30 fF to each pad
   DU went from 9.45 to 28 um2 of junction and DL from 9.45 to 17.5 um2, and the extracted wiring on PD
   grew from 37.4 to 48.1 fF, so the pair costs about 74 fF a side against 40 fF in the input budget. DU
   carries eight stripes, because a ninth would add about 2.5 fF of junction for 0.27 Ohm less. The channel rows keep their
   margin on the extracted core: bandwidth 440 MHz at ss_hot (was 468 MHz), input noise 81.2 nA at ff_hot (was
   81.1 nA), transimpedance 78.04 dBOhm at ff_cold, pad_symmetry 0.10 % at ff_cold and a TIA phase margin of
   67.4 degrees at ss_cold (was 65.9 degrees), from the ac, noise, symmetry and tia_loop benches.

DC-balance loop: reset, acquire and steering pair
-------------------------------------------------

This section covers the rework of the loop's steering pair, reset and acquire, and the wake-up measure that
now follows the specification. Unless a note says otherwise, its figures come from ``signoff sim
signoff/illux.toml`` with the extracted input core and every other block from its schematic.

Measuring the wake-up
   ``scripts/wake_time.py`` averages the differential output over windows one PRBS7 period long, one bit
   apart, from the enable edge on. The wake-up time is the centre of the first window after which every
   window stays within 10 mV of zero and within 1 dB of the last window's swing. A record whose last two
   periods differ by more than 2 mV or 0.2 dB fails, and so does a record whose last window sits more than
   10 mV off zero, so a record that settles off zero is refused rather than taken as the reference. The
   script also prints ``late_offset_mv``, the window offset farthest from zero among the windows centred
   3 us or more after enable. The row wake_offset_60 holds that figure to 10 mV at 3 sigma over five
   mismatch samples at ss_hot and ss_cold with 60 uA p-p. The wake_dc bench reads its offset as the worst
   value of the differential output from 3.0 to 3.6 us, and runs to 3.6 us.

   The wake deck runs to 4.6 us with a 0.4 ns step bound, against 0.2 ns before. Runs at 0.4 ns gave the
   same wake_us as at 0.2 ns at ss_hot and ss_cold with 60 uA p-p, and late offsets 0.04 mV apart. One wake
   run takes about 56 s of CPU at 0.4 ns (12 runs at ss_hot and ss_cold, 672 s), against 68.5 s at 0.2 ns,
   and one wake_dc run at ss_cold takes 8.8 s. The ten sample runs of wake_offset_60 add about 560 s of
   CPU, the twenty nominal wake runs save about 250 s, and the longer wake_dc deck adds about 100 s over
   its 100 runs. Cutting the record at 4.2 us left every nominal figure in place, but one mismatch sample
   at ss_cold then failed the 2 mV settling check, so the record stays at 4.6 us.

Steering pair out of saturation at ff
   The pair (one 4/1 lvt device a side, gates at 0.12 to 0.19 V) ran in triode dark at ff_hot, 92 mV short
   of V_DSAT, and its heavier side stayed in triode at 30 uA. Raising the gates alone did not open a
   window, because the tail then left saturation at ss_hot and ss_cold with 30 uA. A wider pair lowers V_SG,
   which helps the tail, but it lowers V_SG - V_DSAT as well, and a 12/1 pair with its gates raised 2.5
   times read 96.5 nA of input noise at ff_hot against 81.1 nA.

   Each side is now three 4/1 lvt units, each with 7.5 kOhm in its source. The degeneration keeps the
   pair's transconductance, and so its noise into PD, near that of the old pair. RREF and RCTL went from
   6.3 to 17.6 kOhm, which raises both gates about 2.8 times at every corner. Their current follows the
   constant-gm core and is highest at ff_hot, where the pair needs the highest gate. The converter's
   source resistors (RSC, RSR, RSD) went from 6.3 to 10 kOhm, which keeps VINT above 0.49 V at 30 uA. The
   converter's gain rose by about 1.9, so CINT went from 4 to 7.2 pF to keep the loop's unity gain between
   350 and 650 kHz.

Supply rejection lost with the raised gates
   With RREF at 17.6 kOhm the supply bench read 9.7 uA/V dark at ff_cold, against 5.4 uA/V before. VBN_GM
   moves by about 12 mV per volt of VDD ripple, so the replica's sink current moved with it, VB no longer
   followed VDD exactly, and MRF carried the difference into RREF. VREF then moved by 74 mV/V at 100 kHz.
   An ideal sink in its place gave 0.5 uA/V, which located the cause. A cascode on the replica sinks (MBC)
   brought the figure to 6.6 uA/V, and 1.7 pF from VB to VDD (CVB, matching CVD) to 5.27 uA/V.

VINT not held through reset
   MRV, a standard-threshold PMOS, is off at ss_cold, and VINT jumped by about 0.3 V at release even once a
   pass gate conducted. READY trips at a quarter of the bias current, so VB was still falling when the loop
   started, and X, with no feedback during reset, fell to about 0.7 V, so that at release M6 drove VINT up
   until the Miller loop caught it. Three changes were made. A native NMOS (MRVN) beside MRV completes a
   pass gate that holds VINT within about 10 mV of VB. An RC delay (RDL, CDL and two inverters) holds the
   reset about 0.3 us past READY, so VB has settled at release. An lvt PMOS (MXR) holds X at the level of
   D1 during reset, so M6 starts at the current of M8. An lvt NMOS half of 2/0.15 um was tried first and
   lagged VB by 0.15 V at ss_cold, because body effect nearly turns it off near 0.8 V. Note that the
   loop now starts about 0.3 us after READY, and the model's wake deck, which times acquire from READY,
   counts that delay as part of acquire.

Acquire ending short of settled
   With the larger CINT and the later release, acquire ended 31 mV off at ss_cold with 60 uA p-p, and the
   wake-up took 2.32 us there. Wake-up at 60 uA p-p for each change tried (wake bench, nominal sample):

   ===============================================  ========  ========
   Acquire                                          ss_cold   ss_hot
   ===============================================  ========  ========
   0.8 us, 29 kOhm, CINT 6 pF                       2.32 us   1.93 us
   1.15 us, 29 kOhm, CINT 6 pF                      1.62 us   2.01 us
   0.8 us, 22.6 kOhm, CINT 6 pF                     2.11 us   1.78 us
   1 us, 22.6 kOhm, CINT 6 pF                       1.60 us   1.52 us
   1 us, 22.6 kOhm, CINT 7.2 pF (kept)              1.97 us   1.63 us
   ===============================================  ========  ========

   The longer acquire left an undershoot of 11 mV at ss_hot after the handover, because acquire still
   ends on the pattern's wander rather than its average. A tapered end of acquire (the tail switch's gate
   falling over 0.3 us, the X switch held 0.5 us) gave 1.60 and 2.18 us, and widened the late offset's
   spread over mismatch, so it was not kept.

Late offset over mismatch
   The row wake_offset_60 is not met. After acquire the output decays with a time constant of 0.7 to
   1 us at the slow corners with 60 uA p-p, much slower than the loop's small-signal crossover suggests,
   because the data that passes the 3 MHz sense corner drives the weak-inversion OTA pair beyond its
   linear range. What remains of the handover at 3 us adds to each sample's settled offset (about 1.8 mV
   sigma). The table gives the worse of the mean plus or minus 3 sigma for each attempt, from five samples
   at ss_cold and at ss_hot with 60 uA p-p (wake bench, seeds as signoff draws them). The loop before this
   rework meets the row narrowly, and the kept loop misses it by about 1 mV.

   =====================================  ====================  ====================
   Loop                                   ss_cold               ss_hot
   =====================================  ====================  ====================
   Before this rework                     9.13 mV               7.17 mV
   As kept                                11.02 mV              -10.69 mV
   Tapered end of acquire                 one sample unsettled  -13.42 mV
   Acquire of 1.2 us                      -14.52 mV             one sample unsettled
   Acquire degeneration of 29 kOhm        one sample unsettled  11.19 mV
   =====================================  ====================  ====================

   The nominal wake-up at 60 uA p-p with 29 kOhm read 2.37 us at ss_cold. The cause given here, a slewing
   slow pair, does not fit the records. The section "Late offset at 60 uA p-p" below restates it and gives
   the repair that met the row.

Degenerated slow pair, not kept
   With the other blocks as they now stand, the kept loop reads -7.40 mV at ss_hot but gives no figure for
   the row at ss_cold. Two of the five samples there fail the settling check (2.0 mV over the last
   period), and the nominal run reads a late offset of 1.02 mV with a wake-up of 1.78 us. In those samples
   acquire ends 27 to 40 mV off. The second sample's deck, run in ngspice to 7 us, shows the slow loop
   decaying with a time constant of about 0.9 us even once the error is only a few millivolts, against
   0.51 us from its 310 kHz crossover. The loss of speed is set by the data ripple on the slow pair, not
   by the size of the error.

   The attempts below ran on the wake bench with 60 uA p-p and five samples, and each builds on the one
   above it unless the table says otherwise. The wake_dc column is the wake_offset row's figure from
   five samples at ss_cold and ff_hot, against -2.79 mV (ff_hot) for the kept loop on the same bench.

   ========================================================  ===========  ========  ========
   Change to the loop                                        ss_cold      ss_hot    wake_dc
   ========================================================  ===========  ========  ========
   Kept loop, rerun                                          two samples  -7.40 mV  -2.79 mV
                                                             unsettled
   RSP2 and RSN2 of 200 um on the kept loop (1.6 MHz)        not run      not run   not run
   Acquire loads 96/2 in place of 48/1 on the kept loop      10.51 mV     not run   not run
   Slow tail of 5 uA, 40 kOhm in each pair source            13.83 mV     not run   not run
   Slow loads 48/4 in place of 16/4                          -10.40 mV    not run   not run
   20 kOhm in the slow load sources, 1.25 kOhm in M6's       -6.93 mV     -7.73 mV  -5.72 mV
   source, 5 kOhm in the acquire load sources
   Sixth row with every new resistor of four times the area  not run      not run   -5.58 mV
   Sixth row with slow loads 96/8                            not run      not run   -3.80 mV
   Sixth row with load resistors of 40, 2.5 and 10 kOhm      not run      not run   3.47 mV
   ========================================================  ===========  ========  ========

   The lower sense corner cost 11 deg of phase margin (58.3 deg at ff_cold with 30 uA, dc_loop bench),
   so it was not run on the wake bench. The degenerated pair has four times the current and the same
   transconductance, so its linear range is about four times wider, and the decay after acquire then
   follows the loop's crossover. Its mirror pole also moves up, and the phase margin rose to 78 to
   80 deg (dc_loop bench at ss_cold, ss_hot and ff_cold). Degeneration raises the ratio of current to transconductance, however, and each load's
   mismatch then reaches the input about four times larger. The 48/4 loads put M3 and M4 at the current
   density of M6 again, which removed a systematic offset of 1.6 mV at ss_cold, and the source resistors
   of the loads, M6 and the acquire loads keep X at the level of D1 and D1F.

   The sixth attempt meets wake_offset_60 at both corners, and all its samples settle. With it every
   other row checked at the five corners was met: dc_loop_stability 73.9 deg worst (ff_cold, 30 uA),
   unity gain from 287.5 kHz (ss_hot, dark) to 517.5 kHz (ff_cold, 30 uA), input_noise 82.8 nA (ff_hot),
   supply_rejection 4.38 uA/V (ss_cold, 30 uA), supply_rejection_mismatch 4.20 uA/V (ff_cold), and the ac
   and op rows with the margins listed under Results. The nominal wake-up at 60 uA p-p read 1.55 us at ss_cold and 1.92 us at
   ss_hot, and at 10 uA p-p 1.22 us at ss_hot. The loop was not kept, because the spread of its settled
   offset is about three times that of the kept loop (1.3 mV against 0.4 mV sigma on wake_dc), which
   takes 2.9 mV of the wake_offset row's margin. Quadrupling the resistor areas changed nothing, while
   loads of four times the area brought the spread down to 0.8 mV, so the load transistors dominate it.
   Twice the load degeneration brought it to 0.65 to 0.9 mV, but the mirror pole then cut the phase
   margin to 64 deg at ff_cold and the unity gain to 266 kHz at ss_hot. A repair along this line needs
   load degeneration well above the pair's, or strongly inverted loads, with the headroom of the
   acquire pair at ss_cold checked on the op bench, which does not cover these nodes today. The section
   "Late offset at 60 uA p-p" below takes this pair up again with larger loads, and keeps it.

Bench slips
   ngspice does not substitute a control variable inside an ``@m`` device vector, so the op bench names
   each steering unit on its own line. A one-point ``ac lin`` analysis gives scalars, so the lit pass of
   the ac bench subtracts the two values directly.

Results
   The table gives the worst figure over the rows' corners for the loop before this rework and for the
   loop as kept. The wake figures are measured from zero as above, and the figures before the rework come
   from the same benches run on the previous netlist, except the wake-up at 10 uA p-p, which the last
   whole run measured against the record's end.

   ===========================  ===================  ===================  ============================
   Row                          Before               Now                  Worst at (now)
   ===========================  ===================  ===================  ============================
   wake_time (10 uA p-p)        1.22 us              1.43 us              ss_cold and ss_hot
   wake_time_60                 2.31 us              1.97 us              ss_cold
   wake_offset_60               9.13 mV              11.02 mV (missed)    ss_cold
   wake_offset                  -4.8 mV              -5.04 mV             ff_hot, 5 samples
   op_steer_pair                -92 mV               78 mV                ff_hot, dark
   op_steer_tail                134 mV               78 mV                ss_hot, 30 uA
   transimpedance_lit           0.27 dB              0.17 dB              ff_hot
   input_noise                  81.1 nA              83.3 nA              ff_hot
   supply_rejection             5.4 uA/V             5.25 uA/V            ff_cold, dark
   supply_rejection_mismatch    5.55 uA/V            5.39 uA/V            tt, 20 samples
   dc_loop_stability            68.5 deg             69.7 deg             ff_cold, 30 uA
   pattern                      141 %                140.7 %              ff_cold, 60 uA p-p
   model_agreement (tt only)    0.023 dB             0.095 dB             tt
   ===========================  ===================  ===================  ============================

   The loop's unity gain now runs from 297 kHz (ss_hot, dark) to 643 kHz (ff_cold, 30 uA).

Steering margins at the crossings
   The gate level follows the constant-gm current, which tracks the pair's threshold at the five locked
   corners but not where the NMOS and PMOS corners differ. The op bench on
   ``signoff/crossed/illux_crossed.toml`` (``signoff sim``, not ``make crossed``) reads a pair margin of
   -79 mV at fs_198_hot, -75 mV at fs_162_hot and 0 mV at fs_162_cold when dark, and a tail margin of
   26 mV at sf_162_cold with 30 uA. The wake bench there reads 1.65 us at fs_162_cold and 2.53 us at
   sf_162_cold with 60 uA p-p. A gate level that follows the lvt PMOS threshold itself would close the fs
   misses, and is not made. The remaining
   shift of 0.13 to 0.17 dB between the lit and the dark transimpedance comes from the TIA's own operating
   point, because the steering units now stay in saturation at every corner.

Unsettled samples gave the late offset no figure
   At ss_cold with 60 uA p-p, two of the five mismatch samples still crept 2.0 and 2.5 mV toward zero over
   the last pattern period, so ``scripts/wake_time.py`` refused the whole record and the row
   ``wake_offset_60`` had no figure at that corner. The late offset is counted from zero and needs no settled
   swing, so the script now prints it for such a record and leaves out only ``wake_us``, which does need the
   settled swing. A record that ends more than 10 mV off zero still fails, settled or not. The five samples'
   worst late windows read -2.4, +5.9, +6.5, +1.9 and +1.1 mV (wake bench, ss_cold, extracted core), which
   is 13.6 mV at 3 sigma about the mean.

The repaired loop broke two of the model's fits
   With the stronger acquire stage, the integrator's fast-mode response rises about 8 % from 100 kHz to
   1 MHz at ss_cold and peaks near 5 MHz, so a one-pole fit to 2 MHz missed by 5.9 to 6.4 % at ss_cold and
   ss_hot and the fit refused it. Fast acquire shorts RSP2 and RSN2, so its sense pole sits ten times above
   the slow one, far above the band, and the fit now takes that pole and fits the gain alone from 100 to
   500 kHz (3.3 % at ss_cold). The LOOP readout follower's pole fell to 0.7 MHz at ss_cold, where VCTL now
   sits lower, and its fit to 30 MHz missed by 6.1 %. It is now fitted to 10 MHz (1.7 %). With both, the model
   bench reads error_db 0.144 dB at ss_cold and 0.056 to 0.117 dB elsewhere, and the band figure 0.21 to
   0.29 dB (model bench at each corner, extracted core).


Late offset at 60 uA p-p
------------------------

The records below come from the loop as it stood after the steering rework (commit 6059a04), on the wake bench
at ss_cold with 60 uA p-p, extracted core and every other block from its schematic. The nominal sample and
samples 2 and 3, the two that were still creeping toward zero, were rerun in ngspice from the run folders'
own decks with the loop's inner nodes saved. Offsets are averages over one pattern period.

Acquire hands over unsettled
   READY rises 0.18 us after EN, the reset lets go at 0.47 us and acquire runs until 1.50 us. The window
   that ends with acquire reads +62 mV on the nominal sample and +75 and +83 mV on samples 2 and 3. With
   steady light (the same deck at 0 uA p-p) the output falls from 106 to 11.5 mV between 0.9 and 1.3 us
   after EN, a time constant of 0.18 us, so the acquire loop's unity gain is near 0.9 MHz at ss_cold rather
   than the 3 MHz the earlier notes assumed. At 60 uA p-p its time constant is about 0.4 us.

The slow loop's decay
   After the handover, samples 2 and 3 decayed with about 0.8 us (sample 2: 30.5, 16.5, 8.7, 4.7 and
   2.4 mV at 1.7, 2.2, 2.7, 3.2 and 3.7 us after EN), against 0.37 us with steady light. The slow pair's
   inputs carried 27.8 mV rms of ripple, with peaks of +68 and -68 mV (nominal sample, 3.5 to 4.4 us).
   Averaging the weak-inversion pair's tanh slope over that ripple costs 14 to 18 % of its Gm for a linear
   range of 57 to 66 mV, which is far from the factor of 2.2 seen, and no node of the integrator slews. The
   cause the earlier note gave, a slewing OTA, therefore does not fit the records. The same sample with the
   degenerated pair below decays with 0.45 us (10.1, 3.3, 1.1 and 0.4 mV at 1.7 to 3.2 us after EN), so
   the slowing belongs to the undegenerated pair, whose 0.6 uA a side the pattern's long runs drive to the
   ends of its range. These records do not separate the pair from its mirror any further.

The handover's systematic part
   The acquire loop near 1 MHz follows the pattern's 1.575 MHz line, and VCTL swings about 60 mV p-p during
   acquire at ss_hot. Acquire therefore ends on a sample of that wander, not on the pattern's average. The
   pattern's phase at that instant is the same for every mismatch sample, so this part of the handover moves
   the mean of the row, not its spread. With the degenerated pair at ss_hot (slow loads 96/8, nominal sample)
   it pulls the output to -13 mV 1.9 us after EN, and -3.7 mV remain 2.9 us after EN. VCTL figures are from
   the same record. A stronger acquire stage, a longer acquire and a tapered end of acquire were tried
   against it (table below) and each made the row worse. Once the slow loop settles linearly, a shorter
   acquire does better: it hands the wander over earlier, and the slow loop has that much longer to remove
   it before 3 us.

Repair
   The slow pair carries 40 kOhm in each source on a 5 uA tail, four times the current at the same Gm, which
   widens its linear range about four times. Degeneration raises the ratio of current to Gm, so each load's
   mismatch reaches the input about four times larger: the slow loads are now 72/6 with 20 kOhm in each
   source, and M6 has 1.25 kOhm in its source so that X still rests at the level of D1. The acquire loads are
   96/2 with 5 kOhm in each source. CINT went from 7.2 to 5.6 pF, and RREF and RCTL from 17.6 to 16 kOhm,
   which re-centres the steering window once the replica sinks below run in saturation. Acquire now lasts
   about 0.8 us (RT from 800 to 640 um), against 1 us before. The input noise at ff_hot reads 84.4 nA against
   83.3 nA before, from the replica sinks that now run in saturation (next section), and the supply rejection
   4.5 uA/V against 5.3 uA/V (whole run at 69b61ff against the one at f181c8f).

   The table gives wake_offset_60 from the wake bench with 60 uA p-p at ss_cold and ss_hot, five mismatch
   samples and 3 sigma about the mean as the row takes it. The wake_dc column is the wake_offset row from
   20 samples at ff_hot, and PM is the dc_loop bench's phase margin at ff_cold with 30 uA. Each row builds on
   the second row unless it says otherwise. The rows down to the tapered
   end ran before the cascode sinks and steering joins of the next section were merged, the last five with
   them.

   ==================================================================  ==========  ==========  ==========  ========
   Loop                                                                ss_cold     ss_hot      wake_dc     PM
   ==================================================================  ==========  ==========  ==========  ========
   Before this repair                                                  13.59 mV    not rerun   not rerun   69.7 deg
   Degenerated pair, loads 48/4, acquire loads 96/2, timers cleared    -5.12 mV    -8.68 mV    -7.12 mV    75.0 deg
   Acquire on four tail units with 17 kOhm                             not run     -9.80 mV    not run     not run
   Acquire of 1.2 us                                                   not run     10.97 mV    not run     not run
   Slow loads 96/8                                                     -6.68 mV    -8.93 mV    -5.18 mV    68.5 deg
   CINT 6 pF                                                           not run     -8.07 mV    not run     71.0 deg
   Slow loads 96/8 and CINT 6 pF                                       not run     -7.52 mV    not run     63.8 deg
   CINT 6 pF, tapered end of acquire (0.1 us gate, 0.3 us X hold)      -16.32 mV   -20.16 mV   not run     not run
   Slow loads 72/6, CINT 6 pF, acquire loads 10 kOhm                   -6.57 mV    -7.73 mV    not run     not run
   Slow loads 72/6, CINT 6 pF                                          -6.71 mV    -7.71 mV    -6.35 mV    67.5 deg
   Slow loads 72/6, CINT 5.6 pF, RREF and RCTL 16 kOhm                 -6.74 mV    -7.62 mV    -6.35 mV    67.7 deg
   The row above with an acquire of 0.6 us                             4.10 mV     -2.74 mV    not run     not run
   The row above with an acquire of 0.8 us (kept)                      3.57 mV     -2.08 mV    -6.23 mV     67.7 deg
   ==================================================================  ==========  ==========  ==========  ========

   With the 1 us acquire the nominal wake-up at 60 uA p-p read 2.34 us at ss_hot, because the dip after
   the handover stayed outside 10 mV until then, and with 0.8 us it reads 1.51 us there and 1.73 us at
   ss_cold. The taper widened the spread, as it did on the earlier loop, because the acquire stage's mirror
   runs far from balance while its tail fades.

   The handover's error depends on where in the pattern acquire ends, so the nominal sample at ss_hot was
   also run with EN rising at 0.3, 0.4 and 0.5 us instead of 0.2 us (the run folder's deck with the enable
   and the record moved, 4.4 us after EN in each). With the 1 us acquire the late offsets read -2.44,
   -4.47, +3.17 and +0.51 mV and the wake-up 2.34, 2.65, 2.58 and 2.14 us. With 0.8 us they read -0.33,
   -1.04, -0.33 and -0.58 mV and 1.51, 1.45, 1.32 and 1.71 us, so the shorter acquire is better at every
   phase tried, not only at the bench's own.

Loop at the crossings
   The wake bench with 60 uA p-p, the op bench and the dc_loop bench were run once at each crossing of
   ``signoff/crossed/illux_crossed.toml`` (``signoff sim``, nominal sample, not the whole ``make crossed``).
   The wake-up at 60 uA p-p reads at most 2.15 us (ff_high_rc_hot), against 2.53 us at sf_162_cold before,
   and 1.92 us at sf_162_cold. The loop's phase margin is at least 67.0 deg (fs_198_hot, 30 uA). The
   steering tail keeps 18.7 mV at sf_162_hot with 30 uA, where the saturated replica sinks with 17.6 kOhm
   gates had read -13 mV. The steering pair still leaves saturation dark at the fs crossings, -3.97 mV at
   fs_162_cold, -51.3 mV at fs_162_hot and -56.2 mV at fs_198_hot (against -79 to 0 mV before), because its
   gate level follows the constant-gm current rather than the lvt PMOS threshold. No row of the sign-off
   runs at these crossings.

The model's slow integrator fit refused
   With the repaired loop the model bench stopped at ss_hot: the one-pole fit of the slow integrator from
   30 kHz to 1.5 MHz missed the simulation by 6.08 % rms, over the 5 % that every fit is held to. The phase
   of steering current over sense voltage times s falls 65 deg short of the integrator's by 1.41 MHz, where
   one pole from the sense network cannot follow the slow OTA's mirror on its larger degenerated loads. The
   fit now ends at 1 MHz, about twice the loop's highest unity gain (3.6 % at ss_hot). The model bench then
   reads error_db 0.083 to 0.154 dB and band_error_db 0.38 to 0.46 dB over the five corners, against 0.21 to
   0.29 dB before, because the band row's worst point now sits at 1 to 2 MHz, at and above the top of the
   fitted band.

Re-wake after a short power-down
   The acquire timer (RT, CT) and the reset delay (RDL, CDL) discharged only through their own resistors
   while EN was low, so a short power-down left them charged. MCT now clears the timer capacitor whenever RST
   is high, and MCD, driven by an inverter on EN, clears the reset delay while EN is low. The rewake bench
   starts from the lit operating point with EN high and PRBS7 of 60 uA p-p on PD, takes EN low for 0.3 us,
   and measures the late offset from the second rising edge as the wake bench does from the first. At
   ss_cold (sample 1, deck rerun with the loop's nodes saved) READY rose 0.18 us after that edge, the reset
   let go at 0.48 us and acquire ran until 1.32 us, the same sequence as after a long power-down, and with
   0.2 us of power-down the three times were 0.19, 0.48 and 1.32 us. The row rewake_offset read -3.30 mV at
   3 sigma of five samples (``signoff sim`` at ss_cold), whose late offsets ran from -1.93 to +0.17 mV. The loop before this repair was
   not run on this bench.

CI time
-------

A clean clone's ``.ci/run`` took 47 min 50 s on eight cores. The entries below shorten the test path's
record, take the zap rows to the cases that bind them, and move the planted buffer fault to a bench that runs
in seconds. Unless a note says otherwise, figures come from ``signoff sim
signoff/illux.toml`` with the extracted input core and every other block from its schematic. Times come from
``/usr/bin/time`` around one ``signoff sim`` call, with at most three runs at a time on a shared eight-core
machine.

Buffer fault on the test path
   The planted fault that draws OUTP's buffer load at half its length (``tests/faults/buffer_load_half.patch``)
   was caught by test_path, so the faults phase reran the testpath bench at five corners, two at a time, and
   took 16 minutes. The fault now fails the project row output_balance on the ac bench, whose run takes about
   8 s. The row reads OUTP over OUTN single-ended transimpedance at 10 MHz, dark. The test path taps OUTP
   alone and divides by a ratio K fixed at tt, so it assumes that OUTP carries a fixed share of the
   differential output. OUTP's share moves by half of any change in the balance of a nearly antiphase pair,
   so the 0.1 dB that the test-path budget allows for output asymmetry is 0.2 dB of balance. The limits are
   0.2 dB either side of the tt figure of -0.18 dB, from -0.38 to +0.02 dB.

   The balance is not zero by design. Only half A carries the signal (DB sits 43 dB below DA at 10 MHz), so
   the buffer sees a common-mode input of half the differential one, and its common-mode gain leaves OUTP
   below OUTN (the outputs' common mode is 35.6 dB below their difference at tt, ac bench with the probes
   added for that run). With the fault the row was run in a scratch copy of the tree, patched and built with
   ``make netlists layout``:

   =======  ==========  ==========
   Corner   Design      Fault
   =======  ==========  ==========
   tt       -0.180 dB   -5.179 dB
   ss_cold  -0.276 dB   -5.275 dB
   ss_hot   -0.262 dB   -5.300 dB
   ff_cold  -0.135 dB   -5.110 dB
   ff_hot   -0.123 dB   -5.128 dB
   =======  ==========  ==========

   The design keeps 0.10 dB of margin at ss_cold, and the fault fails the row at all five corners by about
   4.7 dB, while its transimpedance still reads 75.9 dBOhm at ff_cold and passes. No shorter bench reads OUTP
   alone. The model bench fits OUTP's gain as well, but its five runs took 545 s of CPU in CI.

Test path record
   The testpath deck held GAIN for 10 us from 3.05 us and measured the last 5 us, 13.1 us in all at a 0.5 ns
   step bound. The pad's fundamental was taken again from each full record over windows of 0.5 to 2 us
   ending between 4.6 and 7 us. After GAIN starts, the pad's level creeps for about 2 us at the slow
   corners, and early windows read high until it settles. The record now ends at 5.4 us and measures the
   five periods from 4.9 us. A record that ended at 5.0 us read 0.018 dB high at ss_cold, too close to
   0.02 dB. K stays -7.66 dB, and ``tests/test_fundamental.py`` has a case whose five-period window ends on
   the record's last sample. Each corner below was run once with each record, and the shift is the short
   record's figure less the full one's:

   =======  ==========  ==========  ==========
   Corner   13.1 us     5.4 us      Shift
   =======  ==========  ==========  ==========
   tt       -0.0088 dB  -0.0083 dB  0.0005 dB
   ss_cold  -0.4255 dB  -0.4183 dB  0.0072 dB
   ss_hot   -0.3772 dB  -0.3680 dB  0.0092 dB
   ff_cold  0.3203 dB   0.3209 dB   0.0006 dB
   ff_hot   0.1201 dB   0.1194 dB   -0.0007 dB
   =======  ==========  ==========  ==========

Zap cases
   The hbm bench ran 60 cases, three pads, two polarities and two grounded rails at five corners, which took
   1,613 s of CPU in CI. The table gives every case (hbm bench, each corner with ``-j 3``). The rail is the
   grounded one, and the other is open. The last column names the rows that run the case. Every pad reads its highest gate voltage at ss_cold with +500 V to
   VSS, at least 0.22 V above any other case of that pad, so hbm_gate_v runs those three cases. The diode
   current is set by the zap network's 1.5 kOhm, and a pad and polarity read within 3 % over the corners and
   rails. PD and PDD read the highest figure at -500 V to VSS at ss_cold (6.741 mA/um, tied with ff_cold), so
   hbm_diode_ma_per_um runs both polarities on every pad to VSS at ss_cold. The TEST pad's own highest,
   6.291 mA/um at +500 V to VDD at ss_hot and ff_hot, is 0.05 mA/um above its case in the row. The two rows
   share their three positive runs, so the bench now makes six runs, which took 105 s of CPU with ``-j 1``
   against 1,014 s for the 60 cases.

   ====  ======  ====  =======  ==========  =============  ===============
   Pad   Zap     Rail  Corner   gate_v (V)  Diode (mA/um)  Row
   ====  ======  ====  =======  ==========  =============  ===============
   PD    +500 V  VSS   tt       3.235       4.200
   PD    +500 V  VSS   ss_cold  3.474       4.198          both
   PD    +500 V  VSS   ss_hot   3.186       4.203
   PD    +500 V  VSS   ff_cold  3.218       4.197
   PD    +500 V  VSS   ff_hot   3.009       4.203
   PD    +500 V  VDD   tt       1.864       4.211
   PD    +500 V  VDD   ss_cold  1.953       4.208
   PD    +500 V  VDD   ss_hot   1.783       4.214
   PD    +500 V  VDD   ff_cold  1.923       4.208
   PD    +500 V  VDD   ff_hot   1.763       4.214
   PD    -500 V  VSS   tt       1.864       6.738
   PD    -500 V  VSS   ss_cold  1.892       6.741          diode
   PD    -500 V  VSS   ss_hot   1.808       6.738
   PD    -500 V  VSS   ff_cold  1.892       6.741
   PD    -500 V  VSS   ff_hot   1.808       6.737
   PD    -500 V  VDD   tt       2.730       6.722
   PD    -500 V  VDD   ss_cold  2.798       6.724
   PD    -500 V  VDD   ss_hot   2.734       6.721
   PD    -500 V  VDD   ff_cold  2.672       6.726
   PD    -500 V  VDD   ff_hot   2.638       6.722
   PDD   +500 V  VSS   tt       3.224       4.200
   PDD   +500 V  VSS   ss_cold  3.475       4.198          both
   PDD   +500 V  VSS   ss_hot   3.188       4.203
   PDD   +500 V  VSS   ff_cold  3.218       4.197
   PDD   +500 V  VSS   ff_hot   3.009       4.203
   PDD   +500 V  VDD   tt       1.858       4.211
   PDD   +500 V  VDD   ss_cold  1.947       4.208
   PDD   +500 V  VDD   ss_hot   1.777       4.214
   PDD   +500 V  VDD   ff_cold  1.917       4.208
   PDD   +500 V  VDD   ff_hot   1.758       4.214
   PDD   -500 V  VSS   tt       1.864       6.738
   PDD   -500 V  VSS   ss_cold  1.892       6.741          diode
   PDD   -500 V  VSS   ss_hot   1.808       6.737
   PDD   -500 V  VSS   ff_cold  1.892       6.741
   PDD   -500 V  VSS   ff_hot   1.808       6.737
   PDD   -500 V  VDD   tt       2.729       6.722
   PDD   -500 V  VDD   ss_cold  2.797       6.724
   PDD   -500 V  VDD   ss_hot   2.734       6.721
   PDD   -500 V  VDD   ff_cold  2.671       6.726
   PDD   -500 V  VDD   ff_hot   2.638       6.722
   TEST  +500 V  VSS   tt       3.276       6.257
   TEST  +500 V  VSS   ss_cold  3.570       6.241          both
   TEST  +500 V  VSS   ss_hot   3.297       6.274
   TEST  +500 V  VSS   ff_cold  3.270       6.241
   TEST  +500 V  VSS   ff_hot   3.026       6.275
   TEST  +500 V  VDD   tt       1.864       6.274
   TEST  +500 V  VDD   ss_cold  1.942       6.258
   TEST  +500 V  VDD   ss_hot   1.783       6.291
   TEST  +500 V  VDD   ff_cold  1.923       6.258
   TEST  +500 V  VDD   ff_hot   1.757       6.291
   TEST  -500 V  VSS   tt       1.739       6.180
   TEST  -500 V  VSS   ss_cold  1.759       6.210          diode
   TEST  -500 V  VSS   ss_hot   1.713       6.173
   TEST  -500 V  VSS   ff_cold  1.747       6.208
   TEST  -500 V  VSS   ff_hot   1.790       6.167
   TEST  -500 V  VDD   tt       3.170       6.059
   TEST  -500 V  VDD   ss_cold  3.343       6.081
   TEST  -500 V  VDD   ss_hot   3.209       6.086
   TEST  -500 V  VDD   ff_cold  3.091       6.035
   TEST  -500 V  VDD   ff_hot   2.909       6.071
   ====  ======  ====  =======  ==========  =============  ===============

   The table holds for the present edge (7.5 uH in the zap network). A faster edge goes into both rows' ``at`` as one more
   parameter, and its binding corner and cases must be read again from all 60 cases at that edge.

Pattern and modes records
   The pattern bench runs 1.93 us and takes its eye over the 255 bits after the first PRBS7 period. From the
   full records at 60 uA p-p, a record cut at 1.40 us reads the same eye at tt (168.147 %) and ff_cold
   (140.678 %), because their lowest one falls at bits 267 and 261. At ss_hot (195.84 %) and ss_cold
   (164.38 %), however, the lowest one is the last bit measured (bit 381), so any shorter record reads 0.16 %
   and 0.28 % more, and the record stays as it is. The eye at the slow corners is still narrowing at the
   record's end, by those 0.16 and 0.28 % over its last 0.53 us. The modes bench runs 17.1 us, and its twelve GAIN, QUIET,
   LOOP and NORMAL frames follow one another every 0.8 us from 7.75 us to the last change at 16.55 us, so the
   record cannot lose a frame without losing a mode change that break_before_make covers. It read
   closed_outside_test 0 and bbm_gap_ns 50.367 ns at tt, and stays as it is.

Run times
   One run of each bench on the machine above:

   =========  ===================  =============  =============
   Bench      Corner and case      Wall           CPU
   =========  ===================  =============  =============
   ac         tt                   8.9 s          8.2 s
   ac         four other corners   8.1 to 10.1 s  7.2 to 8.9 s
   testpath   tt, 13.1 us          145 s          141 s
   testpath   ss_cold, 13.1 us     129 s          125 s
   testpath   ss_hot, 13.1 us      167 s          152 s
   testpath   ff_cold, 13.1 us     181 s          177 s
   testpath   ff_hot, 13.1 us      188 s          183 s
   testpath   tt, 5.4 us           78 s           65 s
   testpath   ss_cold, 5.4 us      68 s           58 s
   testpath   ss_hot, 5.4 us       66 s           61 s
   testpath   ff_cold, 5.4 us      80 s           69 s
   testpath   ff_hot, 5.4 us       66 s           65 s
   hbm        12 cases, tt         78 s           207 s
   hbm        12 cases, ss_cold    80 s           214 s
   hbm        12 cases, ss_hot     70 s           191 s
   hbm        12 cases, ff_cold    68 s           179 s
   hbm        12 cases, ff_hot     91 s           223 s
   hbm        rows' 6, ss_cold     111 s          105 s
   pattern    tt, 60 uA p-p        59 s           58 s
   pattern    tt, 10 uA p-p        63 s           59 s
   pattern    ff_cold, 60 uA p-p   69 s           69 s
   pattern    ss_hot, 60 uA p-p    76 s           73 s
   pattern    ss_cold, 60 uA p-p   73 s           70 s
   modes      tt                   109 s          107 s
   =========  ===================  =============  =============

   The hbm runs with 12 cases used three cores each, and the others one. The testpath spec now costs about
   0.41 of its former CPU, the hbm rows a tenth, and the buffer fault five ac runs in place of five testpath
   runs.

Solver and step of the long transients
   The wake, rewake, wake_dc and pattern decks now run on KLU (``.options klu``), which gave the same
   figures as the default solver within 0.004 mV and 0.003 % and took 65.6 s against 74.9 s for one wake
   run and 57 s against 62 s for one pattern run (ss_cold, 60 uA p-p). The wake_dc deck's step bound went
   from 2 ns to 5 ns: its 20 samples at ff_hot read -7.1143 mV against -7.1188 mV at 2 ns (wake_dc bench,
   the first repaired loop of "Late offset at 60 uA p-p"), and one run at ss_cold took 3.8 s against 6.8 s.
   A wake record at a 1 or 2 ns step bound took as long as at 0.4 ns, because the pattern's edges set the
   step, so the wake deck keeps 0.4 ns. The modes and testpath decks, which run the controller through
   d_cosim, were not run on KLU inside the sign-off and keep the default solver.

Whole run
   ``.ci/run`` on a clean clone at commit 9e0c017, with an empty HOME and CI=true, took 22 min 34 s on eight
   cores, and ``/usr/bin/time`` read 8,126 s of user and 158 s of system time for it, build and tests
   included. In ``signoff run signoff/illux.toml`` the spec phase took 998 s and the faults phase 73 s. The
   input core's configuration took 31 s over its checks. The table gives each bench's runs in the spec
   phase and their summed run time, from each run's command file to the last file it wrote. Every run is one
   ngspice or script thread, so this is close to its CPU time.

   =========  ====  ========  ===========
   Bench      Runs  Time (s)  Longest (s)
   =========  ====  ========  ===========
   wake       20    2,319     144
   pattern    10    1,067     128
   modes      5     921       194
   wake_dc    100   858       11
   rewake     5     641       148
   testpath   5     622       134
   model      5     495       108
   supply     30    197       10
   powerdown  5     143       46
   hbm        6     121       25
   logic      1     109       109
   tia_loop   5     84        26
   dc_loop    10    54        8
   op         15    53        5
   symmetry   5     39        12
   startup    5     37        8
   ac         5     36        10
   leakage    5     35        8
   noise      5     23        6
   flow       1     3         3
   Total      248   7,855
   =========  ====  ========  ===========

   The circuits and decks are those of the whole run at commit a488782, which took 10 min 51 s and 3,817 s
   of CPU, with 463 s of spec, 52 s of faults and 3,538 s summed over the same 248 runs. Each bench here
   took 1.6 to 3.0 times as long, 2.2 times in all. The cause was not traced. The run stays inside the
   plan's 25 minutes and 10,000 s, with 2.4 minutes and 1,700 s to spare.

   The two runs and the earlier one at commit 69b61ff are not identical to the last digit. wake_offset_60
   read 3.578 mV here against 3.596 and 3.599 mV, and rewake_offset -3.21 mV against -3.24 and -3.67 mV. The
   test path's worst (ss_cold) reads -0.425 dB here against -0.418 dB by ``signoff sim`` in "Test path
   record" above. The cause of that spread between runs of the same decks and seeds was not traced.

   In the 73 s of the faults phase each fault rebuilt its own copy and reran its row: five ac runs for the
   buffer fault, five symmetry runs for the dummy pad's ESD pair, and one logic bench with its model fit for
   the chopper.

Cascode sinks and steering joins
--------------------------------

The figures in this section come from ``signoff sim signoff/illux.toml`` at the corner named, with the
extracted input core and every other block from its schematic.

Replica sinks short of V_DSAT
   MBC, the cascode over the replica sinks MBS1 and MBS2, had its gate on VBN_GM, the sinks' own gate line.
   Its source then sat one lvt V_GS below VBN_GM, at 0.11 to 0.15 V, which left the sinks 27 mV short of
   V_DSAT at ss_hot and ff_hot. No op row covered them. The op bench now prints ``loop_sinks_mv``, the least
   V_DS - V_DSAT over MBS1, MBS2, M8 and the slow tail MTS, and the row ``op_loop_sinks`` holds it above
   0 mV, dark and at 30 uA. M8 and MTS keep at least 367 mV and 710 mV (ss_hot, 30 uA), so the sinks set
   the figure.

   MBC now has its own gate line, VBCG, fed by a VBP_GM unit (MBCS) into an nfet_01v8 diode of 1/1 um
   (MBCD). At a unit's current the diode runs at four times the sinks' current density, so VBCG sits
   0.15 to 0.20 V above VBN_GM (0.88 to 0.91 V). MBC keeps at least 402 mV beyond its own V_DSAT
   (ss_hot). A wider MBC on VBN_GM was tried first. At 128/0.5 um it gave the sinks 92 to 113 mV, but the
   supply bench read 7.09 uA/V at ff_cold, dark, so it was not kept. The table gives ``loop_sinks_mv``,
   which is the same dark and at 30 uA (op bench).

   ========  ========  ========
   Corner    Before    Now
   ========  ========  ========
   tt        -5.2 mV   130.4 mV
   ss_cold   8.2 mV    128.1 mV
   ss_hot    -26.7 mV  122.9 mV
   ff_cold   13.7 mV   136.6 mV
   ff_hot    -26.5 mV  134.4 mV
   ========  ========  ========

Replica current at its design value
   Out of triode, the sinks draw their full two units, and the replica current rose by 8 to 16 %
   (17.0 to 18.9 uA at tt, 15.1 to 17.5 uA at ss_hot). VB fell by 24 to 52 mV, so VREF and with it both
   steering gates rose. The pair's margin grew and the tail's shrank. The sinks' larger transconductance
   also carries more of VBN_GM's supply ripple and noise into VB, and from there through MRF into VREF. In
   the triode the cascode and the sinks had acted as one longer device with less current, which kept that
   path weaker. The noise bench's device contributions show it: MBS1, MBS2 and the bias cell's VBN_GM
   diode account for most of the rise in input noise. The table compares the loop before and after the new
   gate line, both without the steering joins below.

   ===================================  ========================  ========================
   Figure                               Before                    Now
   ===================================  ========================  ========================
   op_steer_pair, least                 78.1 mV (ff_hot, dark)    131.8 mV (ff_hot, dark)
   op_steer_tail, least                 78.1 mV (ss_hot, 30 uA)   32.0 mV (ss_hot, 30 uA)
   supply_rejection, worst              5.25 uA/V (ff_cold)       5.77 uA/V (ff_cold)
   supply_rejection_mismatch            5.04 uA/V (tt)            5.49 uA/V (tt)
   dc_loop_stability, least             69.69 deg (ff_cold)       69.55 deg (ff_cold)
   input_noise                          83.3 nA (ff_hot)          85.6 nA (ff_hot)
   Bandwidth                            441.8 MHz (ss_hot)        442.4 MHz (ss_hot)
   ===================================  ========================  ========================

   The dark supply figure rose at every corner (tt 4.56 to 5.03, ss_cold 5.22 to 5.61, ss_hot 4.54 to
   5.10 and ff_hot 4.63 to 5.44 uA/V), and the loop's unity gain moved by at most 26 kHz (ff_hot, dark).
   RREF and RCTL at 16 kOhm in place of 17.6 kOhm lower the gates back and were run once as a check, not
   kept: op_steer_tail 61.6 mV (ss_hot, 30 uA), op_steer_pair 92.6 mV (ff_hot, dark), 5.38 uA/V
   (ff_cold, dark), 71.5 deg (ff_cold, 30 uA) and 84.8 nA (ff_hot).

   The op bench on ``signoff/crossed/illux_crossed.toml`` reads ``loop_sinks_mv`` of 120 to 145 mV at
   sf_162_cold, sf_162_hot, fs_198_hot, fs_162_hot, ss_198_cold and ff_162_hot, against -37 to 18 mV
   before at the first four. The higher gates move the steering misses at the crossings. The pair's dark
   margin goes from -80 to -18 mV at fs_198_hot and from -75 to -15 mV at fs_162_hot, while the tail's
   margin at 30 uA falls from 36 to -13 mV at sf_162_hot and from 26 to 9 mV at sf_162_cold.

Steering joins
   The channel tied the steering drains LA and LB to PD and PDD through its ports, which is an ideal short
   between two blocks. Until the loop is drawn, ``illux_analog`` joins each side through
   ``steering_join``, the same on both sides. It is the wire for a loop block beside the core with its
   steering units on the axis. The wire runs 150 um on metal 4, 0.4 um wide, out along the core's edge
   and down its outer side to the pad band.

   ==================  =======================================================================
   Part                Value and source
   ==================  =======================================================================
   Resistance          ``res_generic_m4``, W = 0.4 um, L = 150 um, from the kit's 0.046 Ohm/sq
                       over a 0.375 um electrical width: 18.4 Ohm at tt, 13.3 Ohm at ff_cold and
                       25.6 Ohm at ss_hot
   Capacitance to VSS  11.5 fF, 5.75 fF at each end, from Magic's metal 4 figures over field
                       (8.42 aF/um2 of area and 36.68 aF/um of edge)
   ==================  =======================================================================

   The benches that instantiate ``illux_channel`` use the same join. The dc_loop bench breaks the loop
   at the joins' pad ends, so its probe sees the same circuit as the channel at zero injection, and the
   tia_loop bench joins LA and LB to the pads through them. The model's front and buffer decks
   (``model/decks``) join the loop to the pads without the wire.

   The joins add about 11.5 fF to each input. The table compares the loop with its new gate line, without
   and with the joins.

   ==========================  ==================  ==================  =========================
   Figure                      Without joins       With joins          Bench, corner
   ==========================  ==================  ==================  =========================
   pad_symmetry                0.089 %             0.085 %             symmetry, ff_hot (worst)
   Bandwidth                   442.4 MHz           433.2 MHz           ac, ss_hot
   Bandwidth                   610.5 MHz           600.3 MHz           ac, ff_cold
   Transimpedance at 10 MHz    78.04 dBOhm         78.04 dBOhm         ac, ff_cold
   input_noise                 85.63 nA            85.63 nA            noise, ff_hot
   dc_loop_stability           69.55 deg           69.55 deg           dc_loop, ff_cold, 30 uA
   supply_rejection            5.77 uA/V           5.77 uA/V           supply, ff_cold, dark
   supply_rejection_mismatch   5.49 uA/V           5.49 uA/V           supply, tt, 20 samples
   ==========================  ==================  ==================  =========================

   pad_symmetry reads 0.073 to 0.085 % over the five corners with the joins, against 0.076 to 0.089 %
   without them. With the joins the tia_loop bench reads 67.6 deg at ss_cold, and the hbm bench's four
   zaps on PD at ss_cold read at most 3.42 V of gate voltage and 6.74 mA/um. With both changes in this
   section, the wake bench's nominal sample at ss_cold with 60 uA p-p reads a wake-up of 1.82 us and a
   late offset of 1.47 mV, against 1.78 us and 1.06 mV before them.
