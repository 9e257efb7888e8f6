ILLUX open test switch leakage
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vlight light 0 0
xbench light en outp outn vdd receiver_bench

* The open injection switch's series device on PD is the only path from the
* test mux into the input, so its drain current is the leakage. Its name
* differs between the schematic and the extracted core, so
* scripts/leakage_bench.py puts it in place of SWITCH.
.control
save @m.xbench.xrx.xchannel.xcore.SWITCH.msky130_fd_pr__nfet_01v8[id]
tran 10n 2u
meas tran ileak avg @m.xbench.xrx.xchannel.xcore.SWITCH.msky130_fd_pr__nfet_01v8[id] from=1.5u to=2u
let ileak_pa = abs(ileak) * 1e12
echo "ileak_pa = $&ileak_pa"
.endc
.end
