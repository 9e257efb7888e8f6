Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and its fix. Figures come from
the schematic at the corner named.

Input core and buffer
---------------------

Transient runs crawled at 2.6 ps a step
   A 20 ns run of the pattern took 20 s, with 17 Newton iterations a step. The kit's ``diode_pd2nw_05v5`` and
   ``diode_pw2nd_05v5`` carry a series resistance of about 1e-9 Ohm, scaled by area, so each ESD diode added
   an internal node with an enormous conductance. The ESD pairs now use the kit's ``_esd`` variants, which
   leave that resistance out and suit the device anyway. The same run takes 0.2 s.

Buffer tail out of headroom at ss_cold
   The first cut left the tail 123 mV short of its margin at ss_cold. The lvt pair ran in weak inversion
   with a V_GS near 0.85 V, body effect included, over a TIA drain of only 0.91 V. A narrower native
   follower (4 um) lifts the TIA drain by about 0.1 V, and a wider pair lowers its V_GS. Once the pair was
   degenerated (see the DC-balance loop below), each half tail follows its own gate by about 0.1 V at
   60 uA p-p, so the pair went to 48 um to keep the margin positive at every corner, 4 mV at ss_cold.

Headers leaked 2.5 uA in power-down at ff_hot
   With EN low, leakage through the off 1.8 V PMOS headers flowed through the loads and the conducting input
   devices to VSS. The headers are now hvt devices, and the whole channel draws about 0.3 uA at ff_hot.

Layout of the input core
------------------------

The input core is drawn by ``layout/input_core.tcl``, which ``make layout`` runs in Magic with the kit's rc
file. The script places the kit's device generators with ``magic::gencell`` and draws every wire at explicit
coordinates. Every device size is one line near the top of the script, and the floorplan follows from those
sizes, so a resized bleed or load is a one-line change. The GDS and the extracted netlist are written under
``build/layout/`` and are not committed. ``make picture`` draws the picture below from the GDS.

.. image:: input_core_layout.png

Half A (PD) is on the left and half B (PDD) is its mirror image on the right. The rows are placed as follows.

==============  =====================================================================================
Row             Contents
==============  =====================================================================================
Bottom          ESD pair at each outer edge, the T-switch (MS1 and MS2 as one two-finger device that
                shares TA), its shunt and the power-down clamp, and the input pair on the axis
Second          Follower sinks and native followers, and the feedback resistors on the axis
Third           Load and follower headers, the load resistors on the axis, and the enable inverter
Top             Bleeds, with their gate bars joined across the axis as VBP_GM
==============  =====================================================================================

M1A and M1B are four two-finger units each, alternating A B A B A B A B between a dummy unit at each end, inside
one guard ring. An interdigitated pair can't be an exact mirror image, because PD would have to cross PDD on
the axis. The array is therefore point-symmetric: a half turn about its centre maps every A unit onto a B unit,
the PD gate comb above the array onto the PDD comb below it, and the DA strap onto the DB strap. PD and PDD
reach their combs by routes of the same layers and lengths, and the EN trunk below the array and the VBN_GM
trunk above it sit at the same distance from the combs.

RFA and RFB are single strips side by side on the axis between two dummy strips, and so are RDA and RDB.
Splitting a resistor into strips in series would add the model's end resistance (about 255 Ohm) for each extra
strip and move Rf. The dummy units and strips are tied to VSS at every terminal, so LVS drops them. Every
substrate tap ring carries metal 1 and joins two VSS rails in metal 1 above and below the bottom row, and every
well ring reaches VDD, which runs on metal 4 along both edges and across the top. Every port of the schematic
is labelled on metal in the top cell.

``make layout`` also writes ``build/layout/input_core.spice``, the netlist that the sign-off simulates. It is
Magic's C-only extraction of the flattened layout with one change. Magic extracts the drawn ESD diodes as the
kit's plain ``diode_pd2nw_05v5`` and ``diode_pw2nd_05v5``, which stall a transient (see above), so those two
model names become the schematic's ``_esd`` models, and the diodes' area and perimeter are written in um2 and
um. Every extracted capacitance stays in. Once the core was drawn, its estimated wire loads (CWPD, CWPDD, CWDA
and CWDB) left the schematic, and ``signoff/illux.toml`` simulates this netlist in every channel bench.

================================================  ==================  ==========================================
Figure                                            Value               Run
================================================  ==================  ==========================================
Area                                              67.0 x 62.9 um,     ``signoff run signoff/input_core.toml``
                                                  4216 um2
DRC, the kit's KLayout deck and Magic             0 errors            same run
Own netlist against the schematic (netgen)        match               same run, check pex
Magic's netlist against the schematic             ESD diodes differ   same run, check lvs
core.mismatch_pct, tt, ss_cold, ff_hot            0.138, 0.148,       core bench, extracted (limit 1 %)
                                                  0.124 %
================================================  ==================  ==========================================

The lvs check compares Magic's own extraction with the schematic, in which the four ESD diodes keep the kit's
plain model names, so the check fails on those four devices alone and is unmet. With the two model names read as
the plain models, Magic's extraction matches the schematic (``signoff extract`` on such a copy of the schematic
netlist, not committed).

The channel benches below ran at tt, unless a corner is named, on the extracted core and on the schematic
without its wire loads.

==================================  ===========  ===========  ======================================
Figure                              Extracted    Schematic    Bench
==================================  ===========  ===========  ======================================
Transimpedance at 10 MHz            79.55 dBOhm  79.52 dBOhm  ac
Bandwidth                           559 MHz      491 MHz      ac
Input noise, 1 to 150 MHz           85.0 nA      84.4 nA      noise
Input admittance mismatch           0.169 %      0.125 %      symmetry
Eye opening at 10 uA p-p            181.1 %      180.7 %      pattern, ipp = 10e-6
Supply current                      1.724 mA     1.745 mA     pattern, ipp = 10e-6
TIA phase margin                    68.96 deg    73.59 deg    tia_loop
TIA phase margin at ss_cold         64.82 deg    69.23 deg    tia_loop, ss_cold
==================================  ===========  ===========  ======================================

The wiring raises the bandwidth and lowers the TIA's phase margin. The bleed's interleaved DA and VHA columns
put 16 fF between DA and VHA and 15 fF between DA and VBP_GM. The extracted devices without their wiring give
499 MHz, and leaving out only the capacitance on VBN_GM and VBP_GM, or only that on DA and DB, gives 533 or
531 MHz (ac bench, tt).

Over the five corners, ``signoff sim signoff/illux.toml ac noise symmetry tia_loop`` on the extracted core gives
the worst figures below. The schematic without wire loads gives 77.96 dBOhm at ff_cold, so the layout leaves
the transimpedance where it was.

==================================  ===========  ========
Row                                 Worst        Corner
==================================  ===========  ========
Transimpedance at 10 MHz            77.97 dBOhm  ff_cold
Bandwidth                           469 MHz      ss_hot
Input noise, 1 to 150 MHz           93.4 nA      ff_hot
Input admittance mismatch           0.226 %      ff_hot
TIA phase margin                    64.8 deg     ss_cold
==================================  ===========  ========

The testpath bench, run at tt and ss_cold only, gives -0.06 and -0.45 dB on the extracted core, with K still
the schematic's.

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

Wake-up at 60 uA p-p, still open at ss_cold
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

   At ss_cold it still takes 3.19 us, against 3 us. During fast acquire the output there settles about
   47 mV off (wake_dc, 30 uA steady; 15 mV at tt), which is the acquire stage's own systematic offset rather
   than a switch-over step, and the slow loop then needs about 2.5 us more at 60 uA p-p. A third change,
   halving the acquire stage's degeneration to raise its Gm, made it worse (3.30 us at ss_cold, 1.34 us at tt)
   and was not kept. The acquire stage's offset at ss_cold is the cause to remove next, and the row
   wake_time_60 stays in the pending list until then.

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

Benches
-------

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
   Under the default solver, which .noise needs because KLU breaks it, the channel's operating point fails
   gmin and source stepping and is found by ngspice's transient fallback. Printed beside the ac bench's
   operating point (found directly with KLU) at tt, the output, input, control-voltage, bias and READY
   nodes agree to every printed digit, with fast acquire off, so the noise figure rests on the right state.

d_cosim in an AC analysis
   An AC run of the channel with the controller in place voided the testpath run with a warning of
   mismatched co-simulator port counts. The testpath bench now measures the optical path in its own
   transient, with a 10 MHz photocurrent ahead of the test sequence.

Controller outputs unknown at the start of a run
   The controller's reset is asserted by a falling edge of TMODE, EN and READY together. A run that starts
   with all three high leaves its registers unknown. On the chip READY is low at every power-up, so the
   benches raise TMODE after the supply and EN, as a tester does.
