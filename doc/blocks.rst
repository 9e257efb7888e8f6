Block interfaces
================

Every leaf is an xschem schematic in ``sch/``, netlisted into ``build/sch/`` by ``make netlists``. The
channel above the leaves is ``spice/illux.spice``: ``illux_channel`` joins the leaves, ``illux_analog`` joins
its feedback ends to the pads and its steering drains through ``steering_join``, an estimated metal-4 wire, and
``illux`` adds the test controller. Port order is the subcircuit's order.

Bias lines
----------

Every block takes its currents from four gate lines of the bias cell. A copy is a separate instance of the
unit device below, or one instance with N fingers of it (nf = N) where the copies need not match one
another, with its own junction areas, held at a drain-source voltage of at least 0.25 V.

==========  ======================================  ======================  ===========================
Line        Unit device                             Current per unit        Tracks
==========  ======================================  ======================  ===========================
VBN_IB      nfet_01v8, W = 8 um, L = 2 um           20 uA, sinking          IBIAS (fixed over corners)
VBP_IB      pfet_01v8, W = 24 um, L = 2 um          20 uA, sourcing         IBIAS (fixed over corners)
VBN_GM      nfet_01v8, W = 4 um, L = 1 um           10 uA at tt, sinking    constant-gm core
VBP_GM      pfet_01v8, W = 12 um, L = 1 um          10 uA at tt, sourcing   constant-gm core
==========  ======================================  ======================  ===========================

With EN low the bias cell pulls VBN_IB and VBN_GM to VSS and VBP_IB and VBP_GM to VDD, so every copy is off.

Leaf ports
----------

============  =====================================================================================
Cell          Ports
============  =====================================================================================
bias          VDD VSS EN IBIAS READY VBN_IB VBP_IB VBN_GM VBP_GM
rail_clamp    VDD VSS
input_core    VDD VSS EN PD PDD FA FB INJ SW_INJ SW_INJB DA DB VBN_IB VBP_GM
buffer        VDD VSS DA DB OUTP OUTN VBN_GM
dc_loop       VDD VSS EN READY OUTP OUTN PD PDD VBP_IB VBN_GM VBP_GM VCTL
test_mux      VDD VSS EN READY TMODE CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP VBN_IB VBP_IB OUTP OUTN VCTL
              INJ SW_INJ SW_INJB TEST
============  =====================================================================================

Signals
-------

========================  ==============================================================================
Signal                    Meaning
========================  ==============================================================================
EN                        1 is active, 0 is power-down (CMOS level)
READY                     High once the bias cell's core current has started, low while EN is low
PD, PDD                   Signal and dummy inputs. Photocurrent flows into PD. In power-down both are held
                          at VDD by matched PMOS switches in input_core
FA, FB                    Input ends of the two feedback resistors. The channel joins them to PD and PDD,
                          and the tia_loop bench opens the loop there
LA, LB                    Steering drains of the DC-balance loop at the channel level, joined to PD and PDD
                          through equal estimated wires; the dc_loop bench opens that loop at the pad ends
DA, DB                    Drains of the two TIA common-source devices, 1.0 to 1.3 V, into the buffer
OUTP, OUTN                Differential output, near VDD - 0.2 V. Current into PD makes OUTP - OUTN positive
VCTL                      The DC-balance loop's control voltage, read out by the test mux in LOOP mode
INJ                       Chopped test current from the test mux into the injection T-switch on PD
SW_INJ, SW_INJB           Series and shunt gates of that T-switch, driven by the test mux. SW_INJ is high
                          only in GAIN mode with TMODE, EN and READY high
CTL_INJ, CTL_CHOP         Controller outputs: injection enabled, chopper phase
CTL_TOUT, CTL_TLOOP       Controller outputs: TEST pad from the OUTP follower, or from the VCTL follower
========================  ==============================================================================

The DC-balance loop sources current into PD and PDD from a PMOS steering pair with a 3 x IBIAS tail
(60 uA). When OUTP - OUTN averages positive, the loop moves tail current from PD towards PDD.
