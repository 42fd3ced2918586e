Horvan comparator kick on the floating array

.include benches/sources.inc
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include benches/floating_x.inc

* supplies and references
xsup AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs

* differential input through 1 kohm, set by the search below
vdiff diff 0 0
binp inp_src 0 v = 0.6 + 0.5*v(diff)
rinp inp_src VINP 1k
binn inn_src 0 v = 0.6 - 0.5*v(diff)
rinn inn_src VINN 1k

* sampling: SMP up from the operating point, then TOP off, SMP off and CMV up
* The bootstrap circuits hold at the operating point, because their capacitors would
* leave BOOT undefined there.
vsmp smp_src 0 pwl(0 0 0.5n 0 1n {dvdd} 17n {dvdd} 17.5n 0)
rsmp smp_src smpin 100
vcmv cmv_src 0 pwl(0 {dvdd} 0.5n {dvdd} 1n 0 19n 0 19.5n {dvdd})
rcmv cmv_src cmvin 100
xtop topin bench_step t=15n from=1 to=0
XBTOP top topin DVDD 0 sg13g2_buf_4
XITOP topb top DVDD 0 sg13g2_inv_4
XBSMP smp smpin DVDD 0 sg13g2_buf_4
XISMP smpb smp DVDD 0 sg13g2_inv_4
XBCMV cmv cmvin DVDD 0 sg13g2_buf_4
XICMV cmvb cmv DVDD 0 sg13g2_inv_4

* capacitor 8 moves at 28 ns when vpattern is 1, as after a first decision of 1
vpattern pattern 0 0
xstep step bench_step t=28n from=0 to=1
bup8 up8in 0 v = v(step)*v(pattern)
XBUP8 up8 up8in DVDD 0 sg13g2_buf_1
XBDN8 dn8 0 DVDD 0 sg13g2_buf_1

* comparator clock 41.7 ns after the capacitor moved, as in the converter; at slow X
* still settles with a time constant near 5 ns, so an earlier edge reads settling as kick
vck ck_src 0 pwl(0 0 69.7n 0 70.2n {dvdd})
rck ck_src ckin 100
XBCK cmpck ckin DVDD 0 sg13g2_buf_2
XBSEL cmpsel 0 DVDD 0 sg13g2_buf_1
XISEL cmpselb cmpsel DVDD 0 sg13g2_inv_1

* capacitors 7 to 0 stay on VCM
vup0 up0 0 0
vdn0 dn0 0 0
vup1 up1 0 0
vdn1 dn1 0 0
vup2 up2 0 0
vdn2 dn2 0 0
vup3 up3 0 0
vdn3 dn3 0 0
vup4 up4 0 0
vdn4 dn4 0 0
vup5 up5 0 0
vdn5 dn5 0 0
vup6 up6 0 0
vdn6 dn6 0 0
vup7 up7 0 0
vdn7 dn7 0 0

.control
set num_threads=1
save xp xn Q

* trip point at X, all capacitors at VCM (vpattern 0) and capacitor 8 moved (vpattern 1)
* Each search starts from the input that the first two runs put on the trip point by the
* sampled residue, then halves a 5 mV interval 8 times.
setplot const
let trip_vcm = 0
let trip_moved = 0
let start = 0
let lo = 0
let hi = 0
let mid = 0
let slope = 0
let residue = 0
let residue_lo = 0
let residue_hi = 0
let found = 0
foreach state 0 1
  let start = 0.3*$state
  alter vpattern dc = $state
  alter vdiff dc = start
  tran 0.05n 90n 0 0.05n
  meas tran xp_level find v(xp) at=69.6n
  meas tran xn_level find v(xn) at=69.6n
  let residue = xp_level - xn_level
  alter vdiff dc = start + 1e-3
  tran 0.05n 90n 0 0.05n
  meas tran xp_level find v(xp) at=69.6n
  meas tran xn_level find v(xn) at=69.6n
  let slope = (xp_level - xn_level - residue)/1e-3
  let mid = start - residue/slope
  let lo = mid - 2.5e-3
  let hi = mid + 2.5e-3
  let residue_lo = 1
  let residue_hi = 1
  repeat 8
    let mid = (lo + hi)/2
    alter vdiff dc = mid
    tran 0.05n 90n 0 0.05n
    meas tran q_level find v(q) at=89.7n
    meas tran xp_level find v(xp) at=69.6n
    meas tran xn_level find v(xn) at=69.6n
    let residue = xp_level - xn_level
    if q_level gt 0.5
      let hi = mid
      let residue_hi = residue
    else
      let lo = mid
      let residue_lo = residue
    end
  end
  if (residue_lo lt 1) and (residue_hi lt 1)
    let found = found + 1
  end
  if $state eq 0
    let trip_vcm = 1000*(residue_lo + residue_hi)/2
  else
    let trip_moved = 1000*(residue_lo + residue_hi)/2
  end
end
let kick_shift = trip_moved - trip_vcm
if found eq 2
  echo "trip_vcm_mv = $&trip_vcm"
  echo "trip_moved_mv = $&trip_moved"
  echo "kick_shift_mv = $&kick_shift"
else
  echo trip point outside the search range
end
.endc
.end
