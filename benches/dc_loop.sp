ILLUX DC-balance loop gain
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

* The loop is differential and crosses the pads on two wires, so the probe
* drives both steering joins at their pad ends (lp, lpd) in antiphase. The
* controller holds its outputs low while TMODE is low, so TMODE and the CTL
* lines are tied to VSS.
xrx pd pdd fa fb la lb outp outn test en ibias 0 0 0 0 0 ready vdd 0 illux_channel
xjoina lp la 0 steering_join
xjoinb lpd lb 0 steering_join

* bench: photodiode at iavg
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
vlight light 0 {iavg*1e6}
xaround light en_drive pd pdd outp outn test ibias en vdd bench_around

* Tian probe, voltage and current injection in antiphase on the two wires
vpa pd lp dc 0 ac 0
vpb pdd lpd dc 0 ac 0
iia 0 lp dc 0 ac 0
iib 0 lpd dc 0 ac 0

.control
save lp lpd pd pdd vpa#branch vpb#branch

* voltage injection
alter @vpa[acmag] = 1
alter @vpb[acmag] = 1
alter @vpb[acphase] = 180
ac dec 40 1e3 1e8
let tv = -(v(lp) - v(lpd)) / (v(pd) - v(pdd))

* current injection
alter @vpa[acmag] = 0
alter @vpb[acmag] = 0
alter @iia[acmag] = 1
alter @iib[acmag] = 1
alter @iib[acphase] = 180
ac dec 40 1e3 1e8
let ix = ac2.vpb#branch - ac2.vpa#branch
let ti = (2 - ix) / ix

* combine the two into the loop gain
let t = (ac1.tv * ti - 1) / (2 + ac1.tv + ti)
let tmag = db(t)
let tphase = 180 / pi * cph(t)
meas ac ugf_hz when tmag=0 fall=1
meas ac phase_deg find tphase when tmag=0 fall=1
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz / 1e3
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
