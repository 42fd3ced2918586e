Horvan supply and reference current in power-down
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include benches/converter.inc
.model horvan_ctrl_model d_cosim delay=200p simulation="ivlng" sim_args=["$ROOT/build/rtl/horvan_ctrl.vvp"]

* EN never rises; the clock keeps running
.param enable_at=1
xinput vinp vinn bench_input vin=0.9

.control
set num_threads=1
save v.xsupply.vavdd#branch v.xrefs.vrefp#branch v.xrefs.vrefn#branch v.xrefs.vvcm#branch
tran 2n 3u uic

* mean over the last microsecond, once the nodes have settled
meas tran iavdd avg i(v.xsupply.vavdd) from=2u to=3u
meas tran irefp avg i(v.xrefs.vrefp) from=2u to=3u
meas tran irefn avg i(v.xrefs.vrefn) from=2u to=3u
meas tran ivcm avg i(v.xrefs.vvcm) from=2u to=3u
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
.endc
.end
