Horvan MSB-test transition from 16 incremental cycles
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include benches/converter.inc
* the logic's outputs follow its inputs by 1.5 ns and no transient step is longer than
* 1 ns, so d_cosim never cuts an analog step back to an output time (such cuts collapsed
* the step); 1.2 ns, with 0.2 ns for Icarus keeping time in 100 ps steps, still let the
* step collapse as CLK crossed the input bridge's threshold in the MSB test
.model horvan_ctrl_model d_cosim delay=1.5n simulation="ivlng" sim_args=["$ROOT/build/rtl/horvan_ctrl.vvp"]
* the test-mode decision's clock in each 16-clock cycle: DECIDE_PHASE of the logic, one clock before the first PH2 step
.param decide_clock=7
.include benches/mct_tran.inc
.end
