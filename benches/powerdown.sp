Horvan supply and reference current in power-down
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include benches/converter.inc
xdut vinp vinn vrefp vrefn vcm clk rst_n en test tsel3 tsel2 tsel1 tsel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid tidx3 tidx2 tidx1 tidx0 tdone
+ avdd_sampler avdd_switch avdd_comparator avdd_integrator dvdd horvan_adc_core

* each block's analog supply through its own ammeter
vsampler avdd avdd_sampler 0
vswitch avdd avdd_switch 0
vcomparator avdd avdd_comparator 0
vintegrator avdd avdd_integrator 0
* the logic's outputs follow its inputs by 1.5 ns and no transient step is longer than
* 1 ns, so d_cosim never cuts an analog step back to an output time (such cuts collapsed
* the step); 1.2 ns, with 0.2 ns for Icarus keeping time in 100 ps steps, still let the
* step collapse as CLK crossed the input bridge's threshold in the MSB test
.model horvan_ctrl_model d_cosim delay=1.5n simulation="ivlng" sim_args=["$ROOT/build/rtl/horvan_ctrl.vvp"]

* By default EN never rises and the clock keeps running. With stop_after above 0,
* a TSEL 15 run starts instead, CLK stops low after stop_after clocks, and EN falls
* 0.5 us later with the clock still stopped. TEST rises after the first clock edge
* out of reset and before EN, so the run starts on the third edge after EN (edge 5)
* instead of after a first frame.
.param stop_after=0
.param enable_at={stop_after > 0 ? 200n : 1} test_at=90n test_to={stop_after > 0 ? 1 : 0} tsel=15
.param clock_cycles={stop_after} enable_until={stop_after > 0 ? stop_after*83.3333n + 0.5u : 1k}
.csparam stop_after={stop_after}
.csparam enable_until={enable_until}
xinput vinp vinn bench_input vin=0.9

.control
set num_threads=1
save vsampler#branch vswitch#branch vcomparator#branch vintegrator#branch v.xsupply.vavdd#branch v.xrefs.vrefp#branch v.xrefs.vrefn#branch v.xrefs.vvcm#branch xdut.ten dvdd
let tstart = 2u
if stop_after > 0
  let tstart = enable_until + 2u
end
let tstop = tstart + 1u
tran 2n $&tstop 0 1n uic

* with a stopped clock the case counts only if the OTA was still on when EN fell
if stop_after > 0
  let tcheck = enable_until - 10n
  meas tran dvdd_level find v(dvdd) at=$&tcheck
  meas tran ten_level find v(xdut.ten) at=$&tcheck
  meas tran iota_on avg i(vintegrator) from=$&tcheck to=$&enable_until
  let ota_on_ua = abs(iota_on)/1u
  echo "integrator_on_ua = $&ota_on_ua"
  if ten_level < dvdd_level/2
    echo "error: TEN was low when EN fell, so the OTA was already off"
    quit 1
  end
end

* mean over the last microsecond, once the nodes have settled
meas tran iavdd avg i(v.xsupply.vavdd) from=$&tstart to=$&tstop
meas tran irefp avg i(v.xrefs.vrefp) from=$&tstart to=$&tstop
meas tran irefn avg i(v.xrefs.vrefn) from=$&tstart to=$&tstop
meas tran ivcm avg i(v.xrefs.vvcm) from=$&tstart to=$&tstop
let avdd_na = abs(iavdd)/1n
let refp_na = abs(irefp)/1n
let refn_na = abs(irefn)/1n
let vcm_na = abs(ivcm)/1n
let total = avdd_na + refp_na + refn_na + vcm_na
echo "avdd_leakage_na = $&avdd_na"
echo "vrefp_leakage_na = $&refp_na"
echo "vrefn_leakage_na = $&refn_na"
echo "vcm_leakage_na = $&vcm_na"
echo "leakage_na = $&total"

* leakage of each block from AVDD over the same microsecond
foreach block sampler switch comparator integrator
  meas tran iblock avg i(v$block) from=$&tstart to=$&tstop
  let block_na = abs(iblock)/1n
  echo "block_leakage_na_$block = $&block_na"
end
.endc
.end
