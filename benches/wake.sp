ILLUX wake-up from power-down with the pattern
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

* The controller holds its outputs low while TMODE is low, so the fixture
* ties TMODE and the CTL lines to VSS. The 1 pF block capacitor keeps the
* photodiode from pushing a false current into PD after a lit power-down.
.param ipp=10e-6
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 0.2u 0 0.2005u {vdd})
xbench light en_drive outp outn vdd receiver_bench cblock=1p

* KLU solves this channel about a tenth faster than the default solver
.options klu

* photocurrent: PRBS7 of ipp on 30 uA from 10 ns on, 12 periods to 7.6 us
alight %vd([light 0]) prbs
.model prbs filesource (file="$ROOT/build/stim/prbs7.pwl" amploffset=[30] amplscale=[{ipp*1e6}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
save outp outn en_drive
tran 0.4n 4.6u
let vdiff = v(outp) - v(outn)
set wr_singlescale
wrdata wake.txt vdiff v(en_drive)
.endc
.end
