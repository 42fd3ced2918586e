Horvan comparator offset of the array pair and of the integrator pair

.include benches/sources.inc
.include circuits/comparator.spice

xsup AVDD DVDD bench_supply

* both pairs' gates at 0.6 V, the difference on its own source
vxp XP 0 0.6
vxdiff XN XP 0
vip IP 0 0.6
vidiff IN IP 0
* selected 0 fires the array pair, 1 the integrator pair
.param selected=0
vsel CMPSEL 0 {selected*vdd}
vselb CMPSELB 0 {(1 - selected)*vdd}
vck CMPCK 0 {vdd}
xcmp XP XN IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator

* first phase held
* The tail conducts and the drains sit where the latch has not yet turned on. The
* latch's own mismatch reaches the input divided by the first phase's gain, and the
* comparator bench's trip search on the nominal part shows it is small.
vhdp hdp 0 0.9
ldp xcmp.dp hdp 1e9
vhdn hdn 0 0.9
ldn xcmp.dn hdn 1e9
vhop hop 0 {vdd}
lop xcmp.op hop 1e9
vhon hon 0 {vdd}
lon xcmp.on hon 1e9

.control
set num_threads=1
save i(ldp) i(ldn)

* array pair, CMPSEL low
dc vxdiff -1m 1m 2m
let split = i(ldp) - i(ldn)
let slope = (split[1] - split[0])/2m
let array_offset = 1000*(-split[0]/slope - 1m)
set array_value = "$&array_offset"

* integrator pair, CMPSEL high
alterparam selected=1
reset
dc vidiff -1m 1m 2m
let split = i(ldp) - i(ldn)
let slope = (split[1] - split[0])/2m
let integrator_offset = 1000*(-split[0]/slope - 1m)

* a pair whose current did not follow its input prints nothing, so the row fails
let array_offset = $array_value
let working = (abs(array_offset) lt 30) and (abs(integrator_offset) lt 30)
if working
  echo "array_offset_mv = $&array_offset"
  echo "integrator_offset_mv = $&integrator_offset"
end
.endc
.end
