Input core layout
=================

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
reach their combs by routes of the same layers and lengths, and the EN trunk below the array and the VBN_IB
trunk above it sit at the same distance from the combs.

RFA and RFB are single strips side by side on the axis between two dummy strips, and so are RDA and RDB.
Splitting a resistor into strips in series would add the model's end resistance (about 255 Ohm) for each extra
strip and move Rf. The dummy units and strips are tied to VSS at every terminal, so LVS drops them. Every
substrate tap ring carries metal 1 and joins two VSS rails in metal 1 above and below the bottom row, and every
well ring reaches VDD, which runs on metal 4 along both edges and across the top. Every port of the schematic
is labelled on metal in the top cell, and so are VHA, VHB, SA and SB, which the op bench probes.

``make layout`` also writes ``build/layout/input_core.spice``, the netlist that the sign-off simulates. It is
Magic's C-only extraction of the flattened layout with one change. Magic extracts the drawn ESD diodes as the
kit's plain ``diode_pd2nw_05v5`` and ``diode_pw2nd_05v5``, which stall a transient (see the design notes), so those two
model names become the schematic's ``_esd`` models, and the diodes' area and perimeter are written in um2 and
um. Every extracted capacitance stays in. Once the core was drawn, its estimated wire loads (CWPD, CWPDD, CWDA
and CWDB) left the schematic, and ``signoff/illux.toml`` simulates this netlist in every channel bench.

The figures below come from the ``signoff run signoff/input_core.toml`` of the run named in the README.

================================================  ======================  ==============================
Figure                                            Value                   Check
================================================  ======================  ==============================
Area                                              92.1 x 62.9 um,         lvs
                                                  5790 um2
DRC, the kit's KLayout deck and Magic             0 errors                drc
Own netlist against the schematic (netgen)        match                   pex
Magic's netlist against the schematic             ESD diodes differ       lvs
core.mismatch_pct, tt, ss_cold, ff_hot            0.146, 0.157, 0.127 %   spec, core bench (limit 1 %)
Layout fault (input comb width)                   caught, 6.7 to 7.9 %    faults
================================================  ======================  ==============================

The lvs check compares Magic's own extraction, in which the four ESD diodes carry the kit's plain model names,
with the schematic, which uses the ``_esd`` models, so the check fails on those four devices alone and stands
in the pending list. With the two model names read as the plain models, Magic's extraction matches the
schematic (``signoff extract`` on such a copy of the schematic netlist, not committed).

The channel benches below ran on the extracted core and on the schematic without its wire loads, at tt and
ss_cold (``signoff sim signoff/illux.toml ac noise symmetry tia_loop --corner tt,ss_cold``, with and without
``--schematic``).

==================================  ===========  ===========  ===========  ===========  =========
Figure                              Extracted,   Schematic,   Extracted,   Schematic,   Bench
                                    tt           tt           ss_cold      ss_cold
==================================  ===========  ===========  ===========  ===========  =========
Transimpedance at 10 MHz (dBOhm)    79.48        79.44        79.68        79.64        ac
Bandwidth (MHz)                     561          487          531          459          ac
Input noise, 1 to 150 MHz (nA)      70.9         70.9         62.5         62.6         noise
Input admittance mismatch (%)       0.136        0.050        0.142        0.046        symmetry
TIA phase margin (deg)              69.0         73.4         65.6         69.5         tia_loop
==================================  ===========  ===========  ===========  ===========  =========

The wiring raises the bandwidth and lowers the TIA's phase margin. The bleed's interleaved DA and VHA columns
put about 16 fF between DA and VHA and 15 fF between DA and VBP_GM, where the schematic's estimate for DA
was 8 fF. The worst figures over the five corners on the extracted core are in the README, from the last
whole run.
