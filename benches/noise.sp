ILLUX input noise current
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vlight light 0 dc 0 ac 1
xbench light en outp outn vdd receiver_bench

* Hold every node to ground through 10 GOhm, so that Newton converges at the
* cold corners. The test mux's follower sources float on leakage outside test
* mode, and without the shunt the operating point fell back to a transient one
* that left the photodiodes' block capacitors unsettled.
.option rshunt=1e10

.control
* Use the default solver, because KLU breaks .noise
noise v(outp, outn) vlight dec 50 1e6 150e6
setplot noise2
* Totals are rms values, and the input source is in volts per uA
let in_rms_na = inoise_total * 1e3
echo "in_rms_na = $&in_rms_na"
let out_rms_uv = onoise_total * 1e6
echo "out_rms_uv = $&out_rms_uv"
.endc
.end
