ILLUX output offset after wake-up
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

* The controller holds its outputs low while TMODE is low, so the fixture
* ties TMODE and the CTL lines to VSS. The 1 pF block capacitor keeps the
* photodiode from pushing a false current into PD after a lit power-down.
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 0.2u 0 0.2005u {vdd})
vlight light 0 30
xbench light en_drive outp outn vdd receiver_bench cblock=1p

* KLU solves this channel about a quarter faster than the default solver
.options klu

.control
save outp outn vdd#branch
tran 5n 3.6u
let vdiff = v(outp) - v(outn)

* worst excursion from 3.0 to 3.6 us, with its sign
meas tran high_v max vdiff from=3.0u to=3.6u
meas tran low_v min vdiff from=3.0u to=3.6u
let offset_mv = 1e3 * ((abs(high_v) ge abs(low_v)) * high_v + (abs(high_v) lt abs(low_v)) * low_v)
echo "offset_mv = $&offset_mv"
.endc
.end
