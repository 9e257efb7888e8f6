ILLUX model fit, bias start-up and fast acquire
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/photodiode.spice
.include @ROOT@/benches/lib/fixture.spice
.include @ROOT@/spice/illux.spice

* dark channel on its bench, EN rising at 0.2 us
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 0.2u 0 0.201u @VDD@)
xbench 0 en_drive outp outn vdd receiver_bench cblock=1p

.control
set num_threads=1
save outp outn xbench.test xbench.en xbench.ready xbench.xrx.xchannel.xloop.fast
tran 1n 2.2u
meas tran off_outp find v(outp) at=0.15u
meas tran off_outn find v(outn) at=0.15u
meas tran off_test find v(xbench.test) at=0.15u
meas tran en_time when v(xbench.en)=@HALF@ rise=1
meas tran ready_time when v(xbench.ready)=@HALF@ rise=1
meas tran acquire_end when v(xbench.xrx.xchannel.xloop.fast)=@HALF@ fall=1
meas tran idle_test find v(xbench.test) at=2.2u
let ready_delay = ready_time - en_time
let acquire_time = acquire_end - ready_time
echo "off_outp = $&off_outp"
echo "off_outn = $&off_outn"
echo "off_test = $&off_test"
echo "ready_delay = $&ready_delay"
echo "acquire_time = $&acquire_time"
echo "idle_test = $&idle_test"
.endc
.end
