ILLUX TIA loop gain
.include $ROOT/benches/lib/photodiode.spice
.include $ROOT/benches/lib/fixture.spice
.include $ROOT/spice/illux.spice

vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
xaround 0 en_drive pd pdd outp outn test ibias en vdd bench_around
xrx pd pdd fa fb la lb outp outn test en ibias 0 0 0 0 0 ready vdd 0 illux_channel
xjoina pd la 0 steering_join
xjoinb pdd lb 0 steering_join

* Tian probes at the labelled ends of the feedback joins. Each join's metal resistor
* in the core is opened below, and a copy of it closes the loop through the probe.
rpa pa pd sky130_fd_pr__res_generic_m4 W=0.4 L=0.6
via fa pa dc 0 ac 1
iia 0 fa dc 0 ac 0
rpb pb pdd sky130_fd_pr__res_generic_m4 W=0.4 L=0.6
vib fb pb dc 0 ac 0
iib 0 fb dc 0 ac 0

.control
* Check the copies against the drawn joins, then open the joins
op
let join_a = @r.xrx.xcore.rja[resistance]
let join_b = @r.xrx.xcore.rjb[resistance]
let copy_a = @rpa[resistance]
let copy_b = @rpb[resistance]
if abs(join_a - copy_a) gt 1e-6 * copy_a
  echo "tia_loop: the probe's copy of RJA differs from the drawn join"
  quit 1
end
if abs(join_b - copy_b) gt 1e-6 * copy_b
  echo "tia_loop: the probe's copy of RJB differs from the drawn join"
  quit 1
end
alter @r.xrx.xcore.rja[resistance] = 1e15
alter @r.xrx.xcore.rjb[resistance] = 1e15

* Each half takes a voltage then a current injection; the return ratio is
* T = -1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2)) with V the return-side
* voltage and I the probe current.
ac dec 40 1e6 1e10
let va1 = v(fa)
let ia1 = i(via)
alter via acmag = 0
alter iia acmag = 1
ac dec 40 1e6 1e10
let ta = -1 / (1 - 1 / (2 * (ac1.ia1 * v(fa) - ac1.va1 * i(via)) + ac1.va1 + i(via)))
let ta_mag = mag(ta)
let ta_phase = 180 / pi * cph(ta)
meas ac ugf_a_hz when ta_mag=1 fall=last
meas ac phase_a find ta_phase at=ugf_a_hz
let pm_a_deg = 180 + phase_a
echo "pm_a_deg = $&pm_a_deg"

alter iia acmag = 0
alter vib acmag = 1
ac dec 40 1e6 1e10
let vb1 = v(fb)
let ib1 = i(vib)
alter vib acmag = 0
alter iib acmag = 1
ac dec 40 1e6 1e10
let tb = -1 / (1 - 1 / (2 * (ac3.ib1 * v(fb) - ac3.vb1 * i(vib)) + ac3.vb1 + i(vib)))
let tb_mag = mag(tb)
let tb_phase = 180 / pi * cph(tb)
meas ac ugf_b_hz when tb_mag=1 fall=last
meas ac phase_b find tb_phase at=ugf_b_hz
let pm_b_deg = 180 + phase_b
echo "pm_b_deg = $&pm_b_deg"

let pm_a = ac2.pm_a_deg
let pm_deg = (pm_a lt pm_b_deg) * pm_a + (pm_a ge pm_b_deg) * pm_b_deg
echo "pm_deg = $&pm_deg"
.endc
.end
