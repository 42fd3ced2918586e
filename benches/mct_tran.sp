Horvan MSB-test transition from 16 incremental cycles
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include benches/converter.inc
.model horvan_ctrl_model d_cosim delay=200p simulation="ivlng" sim_args=["$ROOT/build/rtl/horvan_ctrl.vvp"]

* TEST rises once the converter runs; bit selects the capacitor under test
.param bit=8
.param tsel={bit} test_at=200n test_to=1
xinput vinp vinn bench_input vin=0.6

.control
set num_threads=1
save xdut.cmpck xdut.cmpq xdut.irst xdut.osp xdut.osn dvdd
tran 2n 34.5u uic

* integrator cycles start when the reset is released
meas tran dvdd_level find v(dvdd) at=1u
let half = dvdd_level/2
meas tran trelease when v(xdut.irst)=$&half fall=1

* decisions 1 to 16 drive the 16 feedback steps; the 17th reads the result
let ones = 0
foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran tdecide when v(xdut.cmpck)=$&half fall=$cycle td=$&trelease
  let tread = tdecide + 5n
  meas tran decision find v(xdut.cmpq) at=$&tread
  if decision > half
    let ones = ones + 1
  end
end
meas tran tfinal when v(xdut.cmpck)=$&half rise=17 td=$&trelease
let tout = tfinal - 1n
meas tran osp_final find v(xdut.osp) at=$&tout
meas tran osn_final find v(xdut.osn) at=$&tout

* m from V16 = K (16 m - 8 (2 ones - 16)), with K = 0.6 V / 128 a LSB at nominal Cf
let integrator = osn_final - osp_final
let k_lsb = 0.6/128
let transition = (integrator/k_lsb + 8*(2*ones - 16))/16
let error = abs(transition - 1)
let integrator_mv = 1000*integrator
echo "ones = $&ones"
echo "integrator_mv = $&integrator_mv"
echo "mct_lsb = $&transition"
echo "mct_error_lsb = $&error"
.endc
.end
