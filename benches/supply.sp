ILLUX supply rejection
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

.param iavg=0
vdd vdd 0 dc {vdd} ac 1
ven en 0 {vdd}
vlight light 0 dc {iavg*1e6} ac 0
xbench light en outp outn vdd receiver_bench

.control
save outp outn

* output from 1 V of supply ripple
ac dec 20 1e5 1e8
let from_supply = v(outp) - v(outn)

* transimpedance, LIGHT is 1 V per uA
alter @vdd[acmag] = 0
alter @vlight[acmag] = 1
ac dec 20 1e5 1e8
let zt_ohm = (v(outp) - v(outn)) * 1e6

* worst input-referred sensitivity
let sensitivity = 1e6 * mag(ac1.from_supply) / mag(zt_ohm)
let supply_ua_per_v = vecmax(sensitivity)
echo "supply_ua_per_v = $&supply_ua_per_v"

* keep the curve for the datasheet
set wr_singlescale
wrdata supply_curve.txt sensitivity
.endc
.end
