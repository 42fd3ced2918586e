Horvan supply and reference current converting at 1 MS/s
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include benches/converter.inc
xdut vinp vinn vrefp vrefn vcm clk rst_n en test tsel3 tsel2 tsel1 tsel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid tidx3 tidx2 tidx1 tidx0 tdone
+ avdd dvdd horvan_adc
xsteps bench_decision_steps
* the logic's outputs follow its inputs by 1.5 ns and no transient step is longer than
* 1 ns, so d_cosim never cuts an analog step back to an output time (such cuts collapsed
* the step); 1.2 ns, with 0.2 ns for Icarus keeping time in 100 ps steps, still let the
* step collapse as CLK crossed the input bridge's threshold in the MSB test
.model horvan_ctrl_model d_cosim delay=1.5n simulation="ivlng" sim_args=["$ROOT/build/rtl/horvan_ctrl.vvp"]

* a 50 kHz sine near full scale, so every conversion takes another code
vinp inp_src 0 sin(0.6 0.28 50k)
rinp inp_src vinp 1k
vinn inn_src 0 sin(0.6 -0.28 50k)
rinn inn_src vinn 1k

.control
set num_threads=1
save valid v.xsupply.vavdd#branch v.xrefs.vrefp#branch v.xrefs.vrefn#branch v.xrefs.vvcm#branch
tran 5n 6.4u 0 1n uic

* four whole conversions, from the second VALID to the sixth
meas tran tstart when v(valid)=0.5 rise=2
meas tran tstop when v(valid)=0.5 rise=6
meas tran iavdd avg i(v.xsupply.vavdd) from=$&tstart to=$&tstop
meas tran irefp avg i(v.xrefs.vrefp) from=$&tstart to=$&tstop
meas tran irefn avg i(v.xrefs.vrefn) from=$&tstart to=$&tstop
meas tran ivcm avg i(v.xrefs.vvcm) from=$&tstart to=$&tstop
let total = (abs(iavdd) + abs(irefp) + abs(irefn) + abs(ivcm))/1u
let avdd_ua = abs(iavdd)/1u
let refs_ua = (abs(irefp) + abs(irefn) + abs(ivcm))/1u
echo "avdd_current_ua = $&avdd_ua"
echo "reference_current_ua = $&refs_ua"
echo "supply_current_ua = $&total"
.endc
.end
