* ILLUX receiver channel

* channel with the TIA feedback probe points and the steering drains brought out
.subckt illux_channel PD PDD FA FB LA LB OUTP OUTN TEST EN IBIAS TMODE CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP READY VDD VSS

* bond pads, 60 um met5, estimated from the kit's area and fringe figures
cpad_pd PD VSS 32f
cpad_pdd PDD VSS 32f

xbias VDD VSS EN IBIAS READY VBN_IB VBP_IB VBN_GM VBP_GM bias
xclamp VDD VSS rail_clamp
xcore VDD VSS EN PD PDD FA FB INJ SW_INJ SW_INJB DA DB VBN_IB VBP_GM input_core
xbuffer VDD VSS DA DB OUTP OUTN VBN_GM buffer
xloop VDD VSS EN READY OUTP OUTN LA LB VBP_IB VBN_GM VBP_GM VCTL dc_loop
xmux VDD VSS EN READY TMODE CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP VBN_IB VBP_IB OUTP OUTN VCTL INJ SW_INJ SW_INJB TEST test_mux
.ends illux_channel

* Steering drain's wire from the loop to its pad, estimated until the loop is
* drawn: 150 um of metal 4, 0.4 um wide, from the steering units on the axis of
* a loop block beside the core, out along the core's edge and down its outer
* side to the pad band. The kit's 0.046 Ohm/sq over its 0.375 um electrical
* width gives 18.4 Ohm at tt, and Magic's metal 4 figures over field
* (8.42 aF/um2, 36.68 aF/um of edge) give 11.5 fF to VSS, half at each end.
.subckt steering_join PAD LOOP VSS
rwire PAD LOOP sky130_fd_pr__res_generic_m4 W=0.4 L=150
cpad PAD VSS 5.75f
cloop LOOP VSS 5.75f
.ends steering_join

* analog channel, controller lines as ports
.subckt illux_analog PD PDD OUTP OUTN TEST EN IBIAS TMODE CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP READY VDD VSS
xchannel PD PDD FA FB LA LB OUTP OUTN TEST EN IBIAS TMODE CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP READY VDD VSS illux_channel
xjoina PD LA VSS steering_join
xjoinb PDD LB VSS steering_join
.ends illux_analog

* whole channel with the test controller
.subckt illux PD PDD OUTP OUTN TEST EN IBIAS TCK TDI TMODE VDD VSS
xanalog PD PDD OUTP OUTN TEST EN IBIAS TMODE CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP READY VDD VSS illux_analog
xctl TCK TDI TMODE EN READY CTL_INJ CTL_CHOP CTL_TOUT CTL_TLOOP VDD VSS test_controller
.ends illux
