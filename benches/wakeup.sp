Horvan enable to the first correct code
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

* EN rises after a long power-down; the input sits off mid-scale
* EN rises 1 ns after a rising CLK edge, the worst phase, so the synchroniser
* misses that edge and the latency is the longest the logic can give
xinput vinp vinn bench_input vin=0.45
.param enable_at=501n

.control
set num_threads=1
save en valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 xinput.inp_src xinput.inn_src dvdd
* The second code would come 1 us after the first, past the 2 us limit, so
* the run stops after the first.
tran 5n 1.9u 0 1n uic

meas tran tenable when v(en)=0.5 rise=1
meas tran tvalid when v(valid)=0.5 rise=1
let tread = tvalid + 20n
let tsample = tread
set inp = xinput.inp_src
set inn = xinput.inn_src
source benches/read_code.ngs
echo "code_1 = $&code"

if abs(code + 0.5 - code_ideal) <= 1
  let wake = (tvalid - tenable)/1u
  echo "enable_to_code_us = $&wake"
else
  echo "first code not within 1 LSB of the input"
  quit 1
end
.endc
.end
