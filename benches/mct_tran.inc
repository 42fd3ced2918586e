* Horvan MSB-test bench body: the device, TEST and TSEL, 16 cycles and the transition
xdut vinp vinn vrefp vrefn vcm clk rst_n en test tsel3 tsel2 tsel1 tsel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid tidx3 tidx2 tidx1 tidx0 tdone
+ avdd dvdd horvan_adc

* TEST rises once the converter runs; bit selects the capacitor under test
.param bit=8
.param tsel={bit} test_at=200n test_to=1
xinput vinp vinn bench_input vin=0.6

* short steps through each test-mode decision (sources.inc). A decision comes on the
* rising edge of clock 16 m + decide_clock, which the deck sets; the loop below fails
* the bench if any of its 17 decisions comes elsewhere.
xsteps bench_decision_steps period={16*83.3333n} at={decide_clock*83.3333n}
.csparam decide_clock={decide_clock}

.control
set num_threads=1
* The run is 400 clocks long; at reltol 1e-3 it takes half the time, and a
* node error of 0.6 mV is a hundredth of an LSB at the integrator output. The latch's
* regeneration runs in short steps all the same (bench_decision_steps in sources.inc).
option reltol=1e-3
save xdut.xcore.cmpck xdut.xcore.rdn xdut.xcore.irst xdut.xcore.osp xdut.xcore.osn dvdd
tran 5n 30u 0 1n uic

* integrator cycles start when the reset is released
meas tran dvdd_level find v(dvdd) at=1u
let half = dvdd_level/2
meas tran trelease when v(xdut.xcore.irst)=$&half fall=1

* decisions 1 to 16 drive the 16 feedback steps; the 17th reads the result. The
* integrator output is printed before each decision for the model agreement.
* A decision is taken from RDN in the cycle it drives, which is what the logic
* captured: a latch that is still resolving when CMPCK falls can settle the
* other way a few ns later, so Q read after the edge can disagree.
let ones = 0
let missed = 0
let period = 16*83.3333e-9
foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  meas tran tread when v(xdut.xcore.cmpck)=$&half rise=$cycle td=$&trelease
  let late = tread - period*floor(tread/period) - decide_clock*83.3333e-9
  if late < 2.4e-9
    let missed = missed + 1
  end
  if late > 3.0e-9
    let missed = missed + 1
  end
end
foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran tread when v(xdut.xcore.cmpck)=$&half rise=$cycle td=$&trelease
  let tbefore = tread - 1n
  meas tran osp_before find v(xdut.xcore.osp) at=$&tbefore
  meas tran osn_before find v(xdut.xcore.osn) at=$&tbefore
  let before_mv = 1000*(osn_before - osp_before)
  echo "integrator_before_mv_$cycle = $&before_mv"
  meas tran tdecide when v(xdut.xcore.cmpck)=$&half fall=$cycle td=$&trelease
  let tend = tdecide + 1.2u
  meas tran decision max v(xdut.xcore.rdn) from=$&tdecide to=$&tend
  if decision > half
    let ones = ones + 1
  end
end
meas tran tfinal when v(xdut.xcore.cmpck)=$&half rise=17 td=$&trelease
let tout = tfinal - 1n
meas tran osp_final find v(xdut.xcore.osp) at=$&tout
meas tran osn_final find v(xdut.xcore.osn) at=$&tout

* m from V16 = K (16 m - 8 (2 ones - 16)), with K = 0.6 V / 128 a LSB at nominal Cf
let integrator = osn_final - osp_final
let k_lsb = 0.6/128
let transition = (integrator/k_lsb + 8*(2*ones - 16))/16
let error = abs(transition - 1)
let integrator_mv = 1000*integrator
echo "decision_steps_missed = $&missed"
if missed > 0
  echo "error: $&missed decisions came outside the short steps, so no figure is given"
else
  echo "ones = $&ones"
  echo "integrator_before_mv_17 = $&integrator_mv"
  echo "integrator_mv = $&integrator_mv"
  echo "mct_lsb = $&transition"
  echo "mct_error_lsb = $&error"
end
.endc
