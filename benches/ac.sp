ILLUX transimpedance and bandwidth
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vlight light 0 dc 0 ac 1
xbench light en outp outn vdd receiver_bench

.control
ac dec 50 1e5 3e9
let zt = db((v(outp) - v(outn)) * 1e6)
meas ac zt_dbohm find zt at=10e6
let corner_db = zt_dbohm - 3
meas ac bw_hz when zt=corner_db fall=last
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
meas ac peak_dbohm max zt from=10e6 to=3e9
let peaking_db = peak_dbohm - zt_dbohm
echo "peaking_db = $&peaking_db"

* measure the output balance, OUTP over OUTN single-ended
let balance = db(v(outp)) - db(v(outn))
meas ac balance_db find balance at=10e6

* keep the curve for the datasheet
set wr_singlescale
wrdata zt_curve.txt zt

* repeat at 10 MHz with 30 uA of average light
alter vlight dc=30
ac lin 1 10e6 10e6
let zt_lit = db((v(outp) - v(outn)) * 1e6)
let lit_shift_db = zt_lit - ac1.zt_dbohm
echo "lit_shift_db = $&lit_shift_db"
.endc
.end
