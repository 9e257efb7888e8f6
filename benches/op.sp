ILLUX operating-point margins
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

.param iavg=30e-6
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlight light 0 {iavg*1e6}
xbench light en outp outn vdd receiver_bench

* Every margin is in mV and must stay positive. Each allows 0.15 V of signal
* swing at 60 uA p-p; a current source also keeps 0.1 V of V_DSAT and 0.15 V
* beyond it. Each buffer tail follows its own gate through the degeneration,
* about 0.1 V at 60 uA p-p, which is more than the 70 mV common-mode dip.
.control
op
let swing = 0.15
let core_a = v(xbench.xrx.xchannel.xcore.vha)
let drain_a = v(xbench.xrx.xchannel.da)
let follower_a = v(xbench.xrx.xchannel.xcore.sa)
let core_b = v(xbench.xrx.xchannel.xcore.vhb)
let drain_b = v(xbench.xrx.xchannel.db)
let follower_b = v(xbench.xrx.xchannel.xcore.sb)
let tail_a = v(xbench.xrx.xchannel.xbuffer.taila)
let tail_b = v(xbench.xrx.xchannel.xbuffer.tailb)

* header in triode, at most 0.1 V dropped
let header_a = 0.1 - (v(vdd) - core_a)
let header_b = 0.1 - (v(vdd) - core_b)
let header_mv = 1000 * ((header_a lt header_b) * header_a + (header_a ge header_b) * header_b)
echo "header_mv = $&header_mv"

* bleed source from the header node to the drain
let bleed_a = core_a - drain_a - swing - 0.25
let bleed_b = core_b - drain_b - swing - 0.25
let bleed_mv = 1000 * ((bleed_a lt bleed_b) * bleed_a + (bleed_a ge bleed_b) * bleed_b)
echo "bleed_mv = $&bleed_mv"

* follower sink
let sink_a = follower_a - swing - 0.25
let sink_b = follower_b - swing - 0.25
let sink_mv = 1000 * ((sink_a lt sink_b) * sink_a + (sink_a ge sink_b) * sink_b)
echo "sink_mv = $&sink_mv"

* buffer tails
let tail = (tail_a lt tail_b) * tail_a + (tail_a ge tail_b) * tail_b
let tail_mv = 1000 * (tail - 0.1 - 0.25)
echo "tail_mv = $&tail_mv"

* steering units and their tail, V_SD above V_DSAT
let steer_pair_mv = 1e6
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmsa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmsa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let steer_pair_mv = (margin lt steer_pair_mv) * margin + (margin ge steer_pair_mv) * steer_pair_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmsa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmsa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let steer_pair_mv = (margin lt steer_pair_mv) * margin + (margin ge steer_pair_mv) * steer_pair_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmsa3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmsa3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let steer_pair_mv = (margin lt steer_pair_mv) * margin + (margin ge steer_pair_mv) * steer_pair_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmsb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmsb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let steer_pair_mv = (margin lt steer_pair_mv) * margin + (margin ge steer_pair_mv) * steer_pair_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmsb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmsb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let steer_pair_mv = (margin lt steer_pair_mv) * margin + (margin ge steer_pair_mv) * steer_pair_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmsb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmsb3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let steer_pair_mv = (margin lt steer_pair_mv) * margin + (margin ge steer_pair_mv) * steer_pair_mv
echo "steer_pair_mv = $&steer_pair_mv"
let steer_tail_mv = 1e6
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))
let steer_tail_mv = (margin lt steer_tail_mv) * margin + (margin ge steer_tail_mv) * steer_tail_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmt2.msky130_fd_pr__pfet_01v8[vdsat]))
let steer_tail_mv = (margin lt steer_tail_mv) * margin + (margin ge steer_tail_mv) * steer_tail_mv
let margin = 1000 * (abs(@m.xbench.xrx.xchannel.xloop.xmt3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbench.xrx.xchannel.xloop.xmt3.msky130_fd_pr__pfet_01v8[vdsat]))
let steer_tail_mv = (margin lt steer_tail_mv) * margin + (margin ge steer_tail_mv) * steer_tail_mv
echo "steer_tail_mv = $&steer_tail_mv"

* loop sinks and the slow tail, V_DS above V_DSAT
let loop_sinks_mv = 1e6
let margin = 1000 * (@m.xbench.xrx.xchannel.xloop.xmbs1.msky130_fd_pr__nfet_01v8[vds] - @m.xbench.xrx.xchannel.xloop.xmbs1.msky130_fd_pr__nfet_01v8[vdsat])
let loop_sinks_mv = (margin lt loop_sinks_mv) * margin + (margin ge loop_sinks_mv) * loop_sinks_mv
let margin = 1000 * (@m.xbench.xrx.xchannel.xloop.xmbs2.msky130_fd_pr__nfet_01v8[vds] - @m.xbench.xrx.xchannel.xloop.xmbs2.msky130_fd_pr__nfet_01v8[vdsat])
let loop_sinks_mv = (margin lt loop_sinks_mv) * margin + (margin ge loop_sinks_mv) * loop_sinks_mv
let margin = 1000 * (@m.xbench.xrx.xchannel.xloop.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xbench.xrx.xchannel.xloop.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let loop_sinks_mv = (margin lt loop_sinks_mv) * margin + (margin ge loop_sinks_mv) * loop_sinks_mv
let margin = 1000 * (@m.xbench.xrx.xchannel.xloop.xmts.msky130_fd_pr__nfet_01v8[vds] - @m.xbench.xrx.xchannel.xloop.xmts.msky130_fd_pr__nfet_01v8[vdsat])
let loop_sinks_mv = (margin lt loop_sinks_mv) * margin + (margin ge loop_sinks_mv) * loop_sinks_mv
echo "loop_sinks_mv = $&loop_sinks_mv"
.endc
.end
