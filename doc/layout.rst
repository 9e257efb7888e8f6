Input core layout
=================

The input core is drawn by ``layout/input_core.tcl``, which ``make layout`` runs in Magic with the kit's rc
file. The script places the kit's device generators with ``magic::gencell`` and draws every wire at explicit
coordinates. It finds each device's terminals by asking Magic where the generator put its source and drain
contacts, gate contacts and guard ring contacts, so no rule of the generator is repeated in the script. The ESD
diodes are the exception, because the script paints them itself (see "ESD pairs" below). Every device size is
one line near the top of the script, and the floorplan follows from those sizes, so a resized bleed or load is a
one-line change. The GDS and the extracted netlist are written under
``build/layout/`` and are not committed. ``make picture`` draws the picture below from the GDS.

.. image:: input_core_layout.png

Half A (PD) is on the left and half B (PDD) is its mirror image on the right. The rows are placed as follows.

==============  =====================================================================================
Row             Contents
==============  =====================================================================================
Bottom          ESD pair at each outer edge, reaching past the VDD spine, the T-switch (MS1 and MS2 as
                one two-finger device that shares TA), its shunt and the power-down clamp, and the input
                pair on the axis
Second          Follower sinks and native followers, and the feedback resistors on the axis
Third           Load and follower headers, the load resistors on the axis, and the enable inverter
Top             Bleeds, with their gate bars joined across the axis as VBP_GM
==============  =====================================================================================

M1A and M1B are four two-finger units each, alternating A B A B A B A B between a dummy unit at each end, inside
one guard ring. An interdigitated pair can't be an exact mirror image, because PD would have to cross PDD on
the axis. The array is therefore point-symmetric: a half turn about its centre maps every A unit onto a B unit,
the PD gate comb above the array onto the PDD comb below it, and the DA strap onto the DB strap. PD and PDD
reach their combs by routes of the same layers and lengths, and the EN trunk below the array and the VBN_IB
trunk above it sit at the same distance from the combs.

RFA and RFB are single strips side by side on the axis between two dummy strips, and so are RDA and RDB.
Splitting a resistor into strips in series would add the model's end resistance (about 255 Ohm) for each extra
strip and move Rf. The dummy units and strips are tied to VSS at every terminal, so LVS drops them. Every
substrate tap ring carries metal 1 and joins two VSS rails in metal 1 above and below the bottom row, and every
well ring reaches VDD, which runs on metal 4 along both edges and across the top.

Ports
-----

Every port of the schematic is labelled on metal in the top cell. The supply and pad labels sit where the ESD
current leaves the core, once on each side, so the level above must join them there with straps of its own.

==========  ==========  ================================================================================
Port        Layer       Place
==========  ==========  ================================================================================
PD, PDD     metal 3     on the pad band between the two diodes of each pair
VDD         metal 4     on each VDD spine, between the cathode bars of DU, where the spine crosses DL
VSS         metal 2     on each VSS strap between DL and the T-switch, and on metal 3 at the two source
                        exits of the input pair
FA, FB      metal 2     at the top of each feedback resistor, the probe point of the loop bench
==========  ==========  ================================================================================

VHA, VHB, SA and SB are labelled too, because the op bench probes them.

ESD pairs
---------

Each pad has a P+/N-well diode to VDD (DU, ``diode_pd2nw_05v5``) and an N+/P-well diode to VSS (DL,
``diode_pw2nd_05v5``). Each diode is a row of junction stripes, 1.0 by 3.5 um with three columns of licon,
with a tap bar on each side of every stripe and a tap frame that joins the bars above and below the stripes,
so every stripe is ringed by its tap. The script paints the diodes itself (``esd_diode``), because the kit's
generator gives each tap line a single row of licon, and the licon count sets the path resistance of the pair.
DL sits beside the VSS strap, and DU sits outside DL in its own N-well, ringed by a P+ guard ring that is tied to
both VSS rails. The VDD spine crosses DL on metal 4, and a metal 3 pad band runs over both diodes. The two pairs
are mirror images.

================================  =================  =================  ====================================
Figure                            DU                 DL                 Note
================================  =================  =================  ====================================
Stripes                           8                  5                  1.0 x 3.5 um, 3 x 10 licon each
Tap bars and frames               0.75 um wide       1.1 um wide        2 and 3 rows of licon
Drawn area                        28 um2             17.5 um2
Drawn perimeter                   72 um              45 um
Junction capacitance, tt          20.2 fF            19.2 fF            from the kit's model at PD = 0.7 V,
                                                                        VDD = 1.8 V
================================  =================  =================  ====================================

The schematic carries the plain kit models with ``rs_int = 0``, which are the devices Magic extracts. The kit's
default series resistance of about 1e-9 Ohm only adds a stiff internal node. The pads carry 48.1 fF of extracted
wiring each (``build/layout/input_core.spice``, PD and PDD against every other net), 10.7 fF more than with
the earlier pairs of six 0.45 by 3.5 um stripes, and the junctions add 39.4 fF against 19.8 fF. Each pad
therefore carries about 30 fF more than before, and the pair now costs about 74 fF a side, against 40 fF in
the input budget. The channel figures below were simulated with it.

The paths are sized for a 500 V human-body-model zap, whose peak of 0.33 A decays with 150 ns through the
1.5 kOhm and 100 pF of the model. One diode of a pair carries the whole peak in each polarity. The limits below
were used, and the last column gives the drawn figure at 0.33 A.

==============================  ================  ====================================================  ===============
Path element                    Limit             Source                                                Drawn
==============================  ================  ====================================================  ===============
Junction perimeter              10 mA/um          design target; the kit gives no pulsed rating of its  4.6 mA/um (DU),
                                                  diodes                                                7.3 mA/um (DL)
Metal 1 and metal 2             70 mA/um          adiabatic heating of 54 K over the pulse (1)          63 mA/um (VSS
                                                                                                        strap)
Metal 3 and metal 4             180 mA/um         adiabatic heating of 59 K over the pulse (1)          137 mA/um (pad
                                                                                                        band between
                                                                                                        the diodes)
mcon                            9 mA a cut        tech LEF DC figure times 25 (2)                       3.3 mA
via1                            7.2 mA a cut      tech LEF DC figure times 25 (2)                       2.2 mA
via2, via3                      12 mA a cut       tech LEF DC figure times 25 (2)                       4.1 mA
licon                           no figure         every licon on the stripes of DL                      2.2 mA
==============================  ================  ====================================================  ===============

(1) The method of LibreSilicon's "Physics-Based Wire Sizing for I/O Pad Cells", section 1, "Transient ESD Wire
Sizing (Human Body Model)": all the heat of the pulse, I\ :sup:`2` R tau / 2, stays in the wire, so the rise is
(I/W)\ :sup:`2` R\ :sub:`sheet` tau / (2 c t), with aluminium's 2.43 J/(cm3 K) and the sheet resistance and
thickness of each layer from the kit's technology LEF
(``libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``, LAYER met1 to met4: 0.125 Ohm and 0.35 um,
0.047 Ohm and 0.8 um).

(2) The same LEF gives each cut's average current at Tj = 90 C (mcon 0.36 mA, via 0.29 mA, via2 and via3
0.48 mA) and each metal's (met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um). No pulsed figure for a cut is
published, so each cut is counted at its DC figure times 25, the ratio of the metal 1 pulse limit above to its DC
limit.

Series resistance
~~~~~~~~~~~~~~~~~

The table gives each drawn path from the pad label to the diode's junction and from the junction to the supply
label, which ``scripts/hbm_bench.py`` puts in series with the kit's diode models (``PATH_OHM``, 3.3 Ohm for a
positive zap through DU and 2.9 Ohm for a negative one through DL). It is computed from the kit's sheet and
contact resistances (Magic technology file ``libs.tech/magic/sky130A.tech``, extract section: metal 1 and 2
0.125 Ohm, metal 3 and 4 0.047 Ohm, mcon 9.3 Ohm, via1 4.5 Ohm, via2 and via3 3.41 Ohm, licon 185 Ohm on N+ and
585 Ohm on P+ a contact) and the cuts counted in the GDS. A strap that collects current along its length counts
a third of its length. The resistance of the silicon itself is not included.

=====  ===========  ======  =====  ======  ======  ===============================================
Diode  Side         licon   mcon   via1    via2    Other cuts
=====  ===========  ======  =====  ======  ======  ===============================================
DU     stripes      240     160    240     128
DU     taps         452     209    248     510     510 via3 from the cathode bars to metal 4
DL     stripes      150     100    150     80
DL     taps         474     296    276     none    via1 onto the VSS rails, not counted
=====  ===========  ======  =====  ======  ======  ===============================================

=====  =============================  ================  ================  ================  ================
Diode  Junction                       Pad to diode,     Pad to diode,     Diode to rail,    Diode to rail,
                                      metal and vias    with licon        metal and vias    with licon
=====  =============================  ================  ================  ================  ================
DU     PD (P+) to VDD (N-well)        0.21 Ohm          2.65 Ohm          0.26 Ohm          0.67 Ohm
DL     VSS (P-well) to PD (N+)        0.24 Ohm          1.47 Ohm          0.19 Ohm          1.43 Ohm
=====  =============================  ================  ================  ================  ================

The licon contacts on P+ still dominate (2.44 Ohm on the stripes of DU, 1.23 Ohm on the taps of DL). The
metal 4 bars that carry the current of DU past DL to the spine are the largest metal term (about 0.17 Ohm).

With these figures the hbm bench gives the peak voltage across any thin gate oxide below, on PD with the
extracted core and the other blocks' schematics, from the whole run at commit f181c8f. PDD reads the same to
within 0.01 V. The sign-off now runs the cases that bind each row, at ss_cold only (see "Zap cases" in the
design notes), and the whole run at commit a488782, with the steering drains' estimated wires in place, read
3.42 V for +500 V to VSS on PD. The bench's peak current is 0.30 A, so it reads 4.2 mA/um on the
perimeter of DU and 6.7 mA/um on DL.

=========================  =======  ======  ======  =======  ======
Zap on PD                  ss_cold  tt      ss_hot  ff_cold  ff_hot
=========================  =======  ======  ======  =======  ======
+500 V to VSS              3.47 V   3.24 V  3.19 V  3.22 V   3.01 V
-500 V to VSS              1.89 V   1.86 V  1.81 V  1.89 V   1.81 V
+500 V to VDD              1.95 V   1.86 V  1.78 V  1.92 V   1.76 V
-500 V to VDD              2.80 V   2.73 V  2.73 V  2.67 V   2.64 V
=========================  =======  ======  ======  =======  ======

TIA straps
----------

Each half's TIA carries 0.46 mA from its load header through VHA, the load and the bleed into DA and the input
device, and out of the input pair's sources. Its straps are sized for that current at 0.65 mA/um on metal 1 and
metal 2 and 1.5 mA/um on metal 3 and metal 4, the electromigration estimate that the open_pdks maintainer
published on the open-source silicon forum (thread "Are there any limitations on the width of the metal if
there is a large current running through?"), which is four times below the tech LEF's figures. Every via that
carries a whole half's current is an array of four cuts, twice what the tech LEF's DC figures ask for, and the
straps take each source and drain column through a via of its own.

=====================================  ===========================  =========================
Strap                                  Drawn                        Capacity
=====================================  ===========================  =========================
Header source and drain straps         metal 2, 0.8 um              0.52 mA
Header ring to VDD                     4 cuts of via1 to via3,      1.2 mA
                                       metal 4, 0.8 um
VHA and VHB trunks                     metal 3, 0.8 um, 4 via2      1.2 mA
                                       at each end
Load resistor pads                     2 via1 each, metal 2, 0.8    0.58 mA
                                       um to the DA trunk
M1A and M1B drain straps               metal 2, 0.8 um, 4 via2,     0.52 mA
                                       metal 3, 0.8 um
DA and DB trunks                       metal 3, 0.6 um              0.9 mA
Source strap of the input pair         metal 2, 0.8 um, 4 via2 at   0.52 mA each way
                                       each of two exits, metal 3
                                       0.8 um to the VSS labels
=====================================  ===========================  =========================

Feedback joins and the loop probe
---------------------------------

FA and FB are joined to PD and PDD inside the core, on metal 4 from the top of each feedback resistor across to
x = -13 um and down onto the pad trunk, as mirror images on the same layers and lengths. Next to each FA or FB
label, 0.6 um of each join is drawn as the kit's metal 4 resistor (``res_generic_m4``, 0.4 by 0.6 um, about
0.07 Ohm), which the schematic carries as RJA and RJB. The extracted netlist therefore carries the joins with
their capacitance, and the channel netlist (``spice/illux.spice``) leaves FA and FB as internal nets with no
short.

The loop bench needs the loop broken at one wire. Magic merges a label on a drawn wire into the wire's net, so
a labelled point alone gives no second node to break, and ``ext2spice short voltage`` would only insert an
ideal source into the product netlist. The metal resistor is a real drawn device that keeps FA and PD as two
nodes. ``benches/tia_loop.sp`` sets RJA and RJB to 1e15 Ohm with ``alter`` after its operating point and closes
each loop through its Tian probe in series with ``rpa`` or ``rpb``, a copy of the same kit resistor. The probed
circuit at zero injection is therefore exactly the product circuit, at every corner and temperature. The bench
first compares each copy's resistance with the drawn join's and stops if they differ, so a join resized in the
layout can't go unnoticed.

Extraction
----------

``make layout`` also writes ``build/layout/input_core.spice``, the netlist that the sign-off simulates. It is
Magic's C-only extraction of the flattened layout with four edits. The ESD diodes get ``rs_int = 0``, as in the
schematic, and their area and perimeter are written in um2 and um. The two metal resistors take the schematic's
names RJA and RJB, which the loop bench alters by name. Magic makes the metal body of each resistor a node that no
device touches, so its 0.06 fF are given to the resistor's FA or FB end, and any other such node stops the build.
Every other extracted capacitance stays in, and ``signoff/illux.toml`` simulates this netlist in every channel
bench.

Figures
-------

The figures below come from ``signoff run signoff/input_core.toml`` on the layout of this commit.

================================================  ======================  ==============================
Figure                                            Value                   Check
================================================  ======================  ==============================
Area                                              121.3 x 62.9 um,        lvs
                                                  7635 um2
DRC, the kit's KLayout deck and Magic             0 errors                drc
Magic's netlist against the schematic (netgen)    match, 32 devices       lvs
Own netlist against the schematic                 match                   pex
core.mismatch_pct, tt, ss_cold, ff_hot            0.085, 0.081, 0.081 %   spec, core bench (limit 1 %)
Layout fault (input comb width)                   caught, 6.6 to 6.9 %    faults
================================================  ======================  ==============================

The channel benches below ran on the extracted core with the other blocks' schematics, one bench at one corner
(``signoff sim signoff/illux.toml BENCH --corner CORNER``).

==================================  ======  =======  ======  =======  ======  =========
Figure                              tt      ss_cold  ss_hot  ff_cold  ff_hot  Bench
==================================  ======  =======  ======  =======  ======  =========
Transimpedance at 10 MHz (dBOhm)    79.47   79.68    80.75   78.04    79.12   ac
Bandwidth (MHz)                     529     500      440     605      548     ac
Input noise, 1 to 150 MHz (nA)      70.9    62.6     73.1    70.1     81.2    noise
Input admittance mismatch (%)       0.083   0.083    0.077   0.101    0.088   symmetry
TIA phase margin (deg)              70.7    67.4     71.8    72.6     76.5    tia_loop
==================================  ======  =======  ======  =======  ======  =========

The bleed's interleaved DA and VHA columns put about 16 fF between DA and VHA and 15 fF between DA and VBP_GM.
