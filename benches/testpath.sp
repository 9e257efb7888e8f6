ILLUX test path at 10 MHz
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice
.include $ROOT/spice/controller.spice

* Fixed ratio of the test path to the optical path at 10 MHz, taken once
* from the tt schematic and never recomputed
.csparam ratio_db = -7.66

vdd vdd 0 {vdd}
ven en 0 {vdd}

* optical path first: 2 uA peak at 10 MHz on 2 uA, then dark from 2.25 us
venvelope envelope 0 pwl(0 2 2.2u 2 2.25u 0)
blight light 0 v = v(envelope) * (1 + sin(2 * pi * 10e6 * time))

* tester: TMODE rises at 2.4 us, which resets the controller first, then TCK
* at 20 MHz shifts the GAIN frame (key 10110100, code 01, complement 10)
vtmode tmode 0 pwl(0 0 2.4u 0 2.401u {vdd})
vtck tck 0 pulse(0 {vdd} 2.5u 1n 1n 24n 50n)
vtdi tdi 0 pwl(0 0 2.475u 0 2.476u {vdd} 2.525u {vdd} 2.526u 0 2.575u 0 2.576u {vdd}
+ 2.675u {vdd} 2.676u 0 2.725u 0 2.726u {vdd} 2.775u {vdd} 2.776u 0 2.925u 0 2.926u {vdd}
+ 3.025u {vdd} 3.026u 0)
xbench light en tck tdi tmode outp outn test vdd tester_bench

.control
* GAIN held for 2.35 us from 3.05 us; its last 0.5 us are measured
save outp outn test
tran 0.5n 5.4u
let frequency = 10e6
let light_peak = 2e-6
let optical_start = 1.2u
let optical_stop = 2.2u
let window_start = 4.9u
let window_stop = 5.4u
print ratio_db frequency light_peak optical_start optical_stop window_start window_stop > testpath_settings.txt
set wr_singlescale
let vdiff = v(outp) - v(outn)
wrdata testpath_out.txt vdiff
wrdata testpath_pad.txt v(test)
.endc
.end
