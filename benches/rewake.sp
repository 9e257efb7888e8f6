ILLUX wake-up after a short power-down in a lit burst
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

* The channel starts awake and settled at its operating point, with the
* pattern's average on PD, and EN drops for 0.3 us while the pattern runs on.
.param ipp=60e-6
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.2005u 0 0.5u 0 0.5005u {vdd})
xbench light en_drive outp outn vdd receiver_bench cblock=1p

* KLU solves this channel about a tenth faster than the default solver
.options klu

* photocurrent: PRBS7 of ipp on 30 uA from 10 ns on
alight %vd([light 0]) prbs
.model prbs filesource (file="$ROOT/build/stim/prbs7.pwl" amploffset=[30] amplscale=[{ipp*1e6}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
save outp outn en_drive
tran 0.4n 4.9u
let vdiff = v(outp) - v(outn)
set wr_singlescale
wrdata wake.txt vdiff v(en_drive)
.endc
.end
