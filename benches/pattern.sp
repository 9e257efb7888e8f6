ILLUX PRBS7 pattern at 200 Mb/s
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbench light en outp outn vdd receiver_bench

* KLU solves this channel a little faster than the default solver
.options klu

* photocurrent: 30 uA average, PRBS7 of ipp from 10 ns on
alight %vd([light 0]) prbs
.model prbs filesource (file="$ROOT/build/stim/prbs7.pwl" amploffset=[30] amplscale=[{ipp*1e6}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

.control
save outp outn vdd#branch
tran 0.1n 1.93u
meas tran idd_avg avg i(vdd) from=10n to=1.93u
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"
let vdiff = v(outp) - v(outn)
set wr_singlescale
wrdata eye.txt vdiff
.endc
.end
