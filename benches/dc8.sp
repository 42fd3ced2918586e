Horvan eight DC inputs across full scale in one run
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

* input steps half way through each conversion, well after SMP opens
* and ten clocks before the next sample
.param vstep={0.58/7}
.param tstep=791.7n
vinp inp_src 0 pwl(0 0.31
+ {tstep} 0.31 {tstep+1n} {0.31+vstep}
+ {tstep+1u} {0.31+vstep} {tstep+1.001u} {0.31+2*vstep}
+ {tstep+2u} {0.31+2*vstep} {tstep+2.001u} {0.31+3*vstep}
+ {tstep+3u} {0.31+3*vstep} {tstep+3.001u} {0.31+4*vstep}
+ {tstep+4u} {0.31+4*vstep} {tstep+4.001u} {0.31+5*vstep}
+ {tstep+5u} {0.31+5*vstep} {tstep+5.001u} {0.31+6*vstep}
+ {tstep+6u} {0.31+6*vstep} {tstep+6.001u} 0.89)
rinp inp_src vinp 1k
vinn inn_src 0 pwl(0 0.89
+ {tstep} 0.89 {tstep+1n} {0.89-vstep}
+ {tstep+1u} {0.89-vstep} {tstep+1.001u} {0.89-2*vstep}
+ {tstep+2u} {0.89-2*vstep} {tstep+2.001u} {0.89-3*vstep}
+ {tstep+3u} {0.89-3*vstep} {tstep+3.001u} {0.89-4*vstep}
+ {tstep+4u} {0.89-4*vstep} {tstep+4.001u} {0.89-5*vstep}
+ {tstep+5u} {0.89-5*vstep} {tstep+5.001u} {0.89-6*vstep}
+ {tstep+6u} {0.89-6*vstep} {tstep+6.001u} 0.31)
rinn inn_src vinn 1k


.control
set num_threads=1
save valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 inp_src inn_src dvdd xdut.xcore.xp xdut.xcore.xn
tran 5n 8.45u 0 1n uic

* code of each conversion, read at its VALID, and the input it sampled
* one clock before TOP opened, eleven clocks earlier
let codes = vector(8)
let ideal = vector(8)
let fines = vector(8)
set inp = inp_src
set inn = inn_src
foreach sample 1 2 3 4 5 6 7 8
  meas tran tvalid when v(valid)=0.5 rise=$sample
  let tread = tvalid + 20n
  let tsample = tvalid - 930n
  source benches/read_code.ngs
  let index = $sample - 1
  let codes[index] = code + 0.5
  let ideal[index] = code_ideal
  echo "code_$sample = $&code"
  source benches/read_residue.ngs
  let fines[index] = fine_code
  echo "fine_code_$sample = $&fine_code"
end

* least-squares line of code + 0.5 against the ideal code point
let n = 8
let sx = n*mean(ideal)
let sy = n*mean(codes)
let sxx = n*mean(ideal*ideal)
let sxy = n*mean(ideal*codes)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let intercept = (sy - slope*sx)/n
let residual = abs(codes - (intercept + slope*ideal))
let max_error = vecmax(residual)
let gain_error = 100*(slope - 1)
let offset = intercept + slope*512 - 512
echo "gain_error_percent = $&gain_error"
echo "offset_lsb = $&offset"
echo "max_error_lsb = $&max_error"

* the same fit on code plus residue, which places each input within its code
let sy = n*mean(fines)
let sxy = n*mean(ideal*fines)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let intercept = (sy - slope*sx)/n
let fine_residual = abs(fines - (intercept + slope*ideal))
let fine_error = vecmax(fine_residual)
echo "fine_error_lsb = $&fine_error"
.endc
.end
