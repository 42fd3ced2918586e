Horvan comparator trip point with the latch preset to 0 and to 1

.include benches/sources.inc
.include circuits/comparator.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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
save Q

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
  echo "trip_preset0_mv = $&trip0"
  echo "trip_preset1_mv = $&trip1"
  echo "trip_difference_mv = $&difference"
else
  echo trip point outside the search range
end
.endc
.end
