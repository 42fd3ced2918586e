Horvan comparator trip point, latch memory and regeneration time

.include benches/sources.inc
.include circuits/comparator.spice

.param tclk = 83.3333n
.param tfirst = 100n

* supplies and clock
xsup AVDD DVDD bench_supply
xclk CLKIN bench_clock delay={tfirst}
xbck CMPCK CLKIN DVDD 0 sg13g2_buf_2

* Cycle 0 presets a 0 through the integrator leg, cycle 1 reads the array leg,
* cycle 2 presets a 1 and cycle 3 reads again. CMPSEL moves just after each
* falling edge, so X has the whole low half to recover from the charge sharing.
vsel sel_src 0 pulse(0 {dvdd} {tfirst-tclk+45n} 0.5n 0.5n {tclk-0.5n} {2*tclk})
rsel sel_src SELIN 100
xbsel CMPSEL SELIN DVDD 0 sg13g2_buf_1
xisel CMPSELB SELIN DVDD 0 sg13g2_inv_1

* preset group, 1 for the pair of cycles that presets a 0
vgrp grp 0 pulse(0 1 {tfirst-tclk+45n} 1n 1n {2*tclk-1n} {4*tclk})

* integrator side forces the preset, IP above IN gives a 0
bip ip_src 0 v = 0.6 + 0.05*(2*v(grp) - 1)
rip ip_src IP 1k
bin in_src 0 v = 0.6 - 0.05*(2*v(grp) - 1)
rin in_src IN 1k

* array side, one level per preset group
vcen0 cen0 0 0
vcen1 cen1 0 0
bdiff diff 0 v = v(cen1) + (v(cen0) - v(cen1))*v(grp)
bxp xp_src 0 v = 0.6 + 0.5*v(diff)
rxp xp_src XP 2k
bxn xn_src 0 v = 0.6 - 0.5*v(diff)
rxn xn_src XN 2k

* array load
cxp XP 0 330f
cxn XN 0 330f

xdut XP XN IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator

* logic load, bridge input and wire estimate
xlq QL Q DVDD 0 sg13g2_buf_1
xlqb QBL QB DVDD 0 sg13g2_buf_1
cwq Q 0 5f
cwqb QB 0 5f

.control
set num_threads=1
save Q CMPCK DVDD

* halve the search interval 11 times, down to 31 uV
* Keep the 50 ps step limit. With 0.5 ns steps the fast corner showed a false
* 0.4 mV difference between the presets.
set lo0 = -0.032
set hi0 = 0.032
set lo1 = -0.032
set hi1 = 0.032
repeat 11
  let mid0 = ($lo0 + $hi0)/2
  let mid1 = ($lo1 + $hi1)/2
  alter vcen0 dc = mid0
  alter vcen1 dc = mid1
  tran 0.5n 400n 0 0.05n
  linearize
  let q0 = v(q)[floor((100n + 83.3333n + 38n)/0.5n)]
  let q1 = v(q)[floor((100n + 3*83.3333n + 38n)/0.5n)]
  if q0 > 0.5
    set lo0 = "$&mid0"
  else
    set hi0 = "$&mid0"
  end
  if q1 > 0.5
    set lo1 = "$&mid1"
  else
    set hi1 = "$&mid1"
  end
end

* report only when both searches stayed inside their range
let inside = ($lo0 gt -0.032) and ($hi0 lt 0.032) and ($lo1 gt -0.032) and ($hi1 lt 0.032)
if inside
  let trip0 = 1000*($lo0 + $hi0)/2
  let trip1 = 1000*($lo1 + $hi1)/2
  let difference = abs(trip0 - trip1)
  let offset = (trip0 + trip1)/2
  echo "trip_preset0_mv = $&trip0"
  echo "trip_preset1_mv = $&trip1"
  echo "trip_difference_mv = $&difference"
  echo "offset_mv = $&offset"
else
  echo trip point outside the search range
end

* preset-0 trip point down to 31 nV
* The runs stop after the first read. Their stimulus up to there is the search's,
* so the 31 uV interval found above still holds the trip point.
* Vectors that must outlive the runs below are made in the const plot.
setplot const
let lo = $lo0
let hi = $hi0
let mid = 0
let trip = 0
let clock_level = 0
let q_level = 0
repeat 10
  let mid = (lo + hi)/2
  alter vcen0 dc = mid
  tran 0.5n 225n 0 0.05n
  linearize
  let q0 = v(q)[floor((100n + 83.3333n + 38n)/0.5n)]
  if q0 gt 0.5
    let lo = mid
  else
    let hi = mid
  end
end
let trip = (lo + hi)/2

* regeneration: Q from 0 to 90 % after the CMPCK edge, 1 mV, 10 uV and 0.1 uV past the trip point
setplot const
let overdrive = vector(3)
let overdrive[0] = 1e-3
let overdrive[1] = 1e-5
let overdrive[2] = 1e-7
let resolve = vector(3)
foreach k 0 1 2
  alter vcen0 dc = trip - overdrive[$k]
  tran 0.5n 225n 0 0.05n
  meas tran dvdd_level find v(dvdd) at=150n
  let clock_level = dvdd_level/2
  let q_level = 0.9*dvdd_level
  meas tran clock_edge when v(cmpck)=$&clock_level rise=2
  meas tran q_edge when v(q)=$&q_level rise=1 from=150n
  let resolve[$k] = q_edge - clock_edge
end
let resolve_large = resolve[0]
let resolve_small = resolve[1]
let resolve_tiny = resolve[2]

* In the converter the logic takes Q on the falling CLK edge, 40.2 ns after CMPCK rises
* at the comparator at slow, because CMPCK comes through the logic and its buffer.
let tau = (resolve_tiny - resolve_small)/ln(100)
let unresolved = log10(1e-7) - (40n - resolve_tiny)/(tau*ln(10))
let resolve_1mv = resolve_large/1n
let resolve_10uv = resolve_small/1n
let resolve_100nv = resolve_tiny/1n
let tau_ps = tau/1p
echo "resolve_1mv_ns = $&resolve_1mv"
echo "resolve_10uv_ns = $&resolve_10uv"
echo "resolve_100nv_ns = $&resolve_100nv"
echo "regeneration_tau_ps = $&tau_ps"
echo "unresolved_input_log10_v = $&unresolved"
.endc
.end
