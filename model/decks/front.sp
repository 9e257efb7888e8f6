ILLUX model fit, input core and DC-balance loop
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/photodiode.spice
.include @ROOT@/benches/lib/fixture.spice
.include @ROOT@/spice/illux.spice

* supply, bias and the bench around the pads
vdd vdd 0 {vdd}
ven en 0 {vdd}
xibias ibias bench_ibias
vlight light 0 dc 0 ac 0
vdark dark 0 dc 0 ac 0
xpd pd vdd light bench_photodiode
xpdd pdd vdd dark bench_photodiode
cpad_pd pd 0 32f
cpad_pdd pdd 0 32f

* blocks joined as in the channel
xbias vdd 0 en ibias ready vbn_ib vbp_ib vbn_gm vbp_gm bias
xclamp vdd 0 rail_clamp
xcore vdd 0 en pd pdd fa fb inj sw_inj sw_injb da db vbn_ib vbp_gm input_core
xbuffer vdd 0 da db outp outn vbn_gm buffer
cloadp outp 0 100f
cloadn outn 0 100f
xmux vdd 0 en ready 0 0 0 0 0 vbn_ib vbp_ib outp outn vctl inj sw_inj sw_injb test test_mux
ctest test 0 5p

* Feed the loop's sense inputs through a 1 MH and 1 F break, so the loop is
* closed at DC and open for AC, and drive the sense from vsensep and vsensen.
lbreakp outp sensep 1meg
lbreakn outn sensen 1meg
cbreakp sensep drivep 1
cbreakn sensen driven 1
vsensep drivep 0 dc 0 ac 0
vsensen driven 0 dc 0 ac 0
xloop vdd 0 en ready sensep sensen steerp steern vbp_ib vbn_gm vbp_gm vctl dc_loop
vsteerp steerp joinp 0
vsteern steern joinn 0
xjoinp pd joinp 0 steering_join
xjoinn pdd joinn 0 steering_join

* Hold the acquire timer's capacitor at zero for the fast-mode run only
rfast xloop.dly 0 1e15

.control
set num_threads=1
save pd pdd da db outp outn vctl xloop.fast vsteerp#branch vsteern#branch
op
echo "op_pd = $&v(pd)"
echo "op_pdd = $&v(pdd)"
echo "op_da = $&v(da)"
echo "op_db = $&v(db)"
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
echo "op_vctl = $&v(vctl)"

echo "op_steer_a = $&i(vsteerp)"
echo "op_steer_b = $&i(vsteern)"
echo "op_fast = $&v(xloop.fast)"

* TIA halves, light on the signal pad then on the dummy pad
set wr_singlescale
set wr_vecnames
alter vlight acmag=1
ac dec 20 1e5 3e9
wrdata front_signal.txt v(da) v(db) v(outp) v(outn)
alter vlight acmag=0
alter vdark acmag=1
ac dec 20 1e5 3e9
wrdata front_dummy.txt v(da) v(db)
alter vdark acmag=0

* Steering current from a differential sense voltage, slow mode
alter vsensep acmag=0.5
alter vsensen acmag=0.5
alter vsensen acphase=180
ac dec 20 1e3 1e8
let steer = i(vsteerp) - i(vsteern)
wrdata loop_slow.txt steer v(vctl)

* The same in fast acquire, with the timer held at its start
alter rfast r=1
op
echo "fast_fast = $&v(xloop.fast)"
ac dec 20 1e3 1e8
let steer = i(vsteerp) - i(vsteern)
wrdata loop_fast.txt steer v(vctl)
.endc
.end
