Horvan one conversion of a DC input after enable
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include benches/converter.inc
* short steps through every decision (sources.inc)
xsteps bench_decision_steps
xdut vinp vinn vrefp vrefn vcm clk rst_n en test tsel3 tsel2 tsel1 tsel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid tidx3 tidx2 tidx1 tidx0 tdone
+ avdd dvdd horvan_adc
* the logic's outputs follow its inputs by 1.5 ns and no transient step is longer than
* 1 ns, so d_cosim never cuts an analog step back to an output time (such cuts collapsed
* the step); 1.2 ns, with 0.2 ns for Icarus keeping time in 100 ps steps, still let the
* step collapse as CLK crossed the input bridge's threshold in the MSB test
.model horvan_ctrl_model d_cosim delay=1.5n simulation="ivlng" sim_args=["$ROOT/build/rtl/horvan_ctrl.vvp"]
.param vin=0.6

xinput vinp vinn bench_input vin={vin}

.control
set num_threads=1
save valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xinput.inp_src xinput.inn_src dvdd xdut.xcore.xp xdut.xcore.xn
tran 5n 1.45u 0 1n uic

* code at the first VALID
meas tran tvalid when v(valid)=0.5 rise=1
let tread = tvalid + 20n
let tsample = tread
set inp = xinput.inp_src
set inn = xinput.inn_src
source benches/read_code.ngs

* ideal code point and error
let code_error = abs(code + 0.5 - code_ideal)
echo "code = $&code"
echo "code_ideal = $&code_ideal"
echo "code_error_lsb = $&code_error"

* the input's place within its code, against the ideal transfer
source benches/read_residue.ngs
let transfer_error = fine_code - code_ideal
let lsb_x_mv = 1000*lsb_x
echo "lsb_at_x_mv = $&lsb_x_mv"
echo "fine_code = $&fine_code"
echo "transfer_error_lsb = $&transfer_error"
.endc
.end
