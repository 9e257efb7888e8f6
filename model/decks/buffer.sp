ILLUX model fit, buffer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/fixture.spice

* supply and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
xibias ibias bench_ibias
xbias vdd 0 en ibias ready vbn_ib vbp_ib vbn_gm vbp_gm bias

* TIA drains at their operating point, driven in antiphase
vda da 0 dc @OP_DA@ ac 0.5
vdb db 0 dc @OP_DB@ ac 0.5 180

* buffer into the next stage, the idle test followers and the loop's sense
xbuffer vdd 0 da db outp outn vbn_gm buffer
cloadp outp 0 100f
cloadn outn 0 100f
xmux vdd 0 en ready 0 0 0 0 0 vbn_ib vbp_ib outp outn vctl inj sw_inj sw_injb test test_mux
vvctl vctl 0 dc @OP_VCTL@
vinj inj 0 dc @OP_PD@

* the loop's sense network, its steering drains held at the inputs' level
xloop vdd 0 en ready outp outn steerp steern vbp_ib vbn_gm vbp_gm loopctl dc_loop
vsteerp steerp 0 dc @OP_PD@
vsteern steern 0 dc @OP_PDD@
ctest test 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
op
echo "op_outp = $&v(outp)"
echo "op_outn = $&v(outn)"
ac dec 20 1e5 3e9
wrdata buffer.txt v(outp) v(outn)
.endc
.end
