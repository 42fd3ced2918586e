Horvan model parameters: time constant of a bottom plate tracking the input through its gate

.include header.spice
.include cells.spice
.include sources.inc

xsupply AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs

* input through 1 kohm, stepping 20 mV up at 50 ns
* 20 mV keeps the step well above the transient's tolerance at 0.9 V and small enough
* that the gates' resistance does not move with it.
.param vin=0.6 step=0.02
vinp inp_src 0 pwl(0 {vin} 50n {vin} 50.01n {vin + step})
rinp inp_src VINP 1k
vinn inn_src 0 {1.2 - vin}
rinn inn_src VINN 1k

* sampling from hold, so that the bootstrap circuits start as in a conversion
xsmp SMP bench_step t=1n from=0 to=1
xsmpb SMPB bench_step t=1n from=1 to=0
xcmv CMV bench_level level=0
xcmvb CMVB bench_level level=1
xtop TOP bench_level level=1
xtopb TOPB bench_level level=0
xsample VINP VINN BOOTP BOOTN XP AP XN AN VCM SMP SMPB TOP TOPB AVDD 0 sampler

* every plate on its own switch, as in the converter
xswp8 BP8 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=16
xswp7 BP7 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswp6 BP6 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswp5 BP5 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswp4 BP4 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswp3 BP3 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswp2 BP2 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswp1 BP1 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswp0 BP0 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswpt BTP 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswn8 BN8 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=16
xswn7 BN7 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswn6 BN6 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswn5 BN5 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswn4 BN4 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswn3 BN3 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswn2 BN2 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswn1 BN1 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswn0 BN0 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswnt BTN 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xarray XP AP XN AN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BTP BTN 0 cdac_array

.control
set num_threads=1
save BP8 BP0
setplot const
let tau = vector(3)
let spread = vector(3)
let run = 0

* 63 % of the step on the 16 Cu plate and on the 1 Cu plate, which should agree
foreach level 0.3 0.6 0.9
  alterparam vin = $level
  reset
  tran 0.02n 70n 0 0.1n
  meas tran before find v(bp8) at=49.9n
  meas tran after find v(bp8) at=69.9n
  let mark = before + 0.632*(after - before)
  meas tran crossing when v(bp8)=$&mark cross=1 from=50n
  meas tran before_unit find v(bp0) at=49.9n
  meas tran after_unit find v(bp0) at=69.9n
  let mark = before_unit + 0.632*(after_unit - before_unit)
  meas tran crossing_unit when v(bp0)=$&mark cross=1 from=50n
  let const.tau[const.run] = crossing - 50.005n
  let const.spread[const.run] = (crossing_unit - crossing)/(crossing - 50.005n)
  let const.run = const.run + 1
end
setplot const
let low = tau[0]
let mid = tau[1]
let high = tau[2]
echo "tracking_tau_s = $&mid"
echo "tracking_tau_0v3_s = $&low"
echo "tracking_tau_0v6_s = $&mid"
echo "tracking_tau_0v9_s = $&high"
let unit_spread = vecmax(abs(spread))
echo "tracking_unit_spread = $&unit_spread"
.endc
.end
