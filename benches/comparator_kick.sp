Horvan comparator kick on the floating array

.include benches/sources.inc
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice

* supplies and references
xsup AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs

* differential input through 1 kohm, set by the search below
vdiff diff 0 0
binp inp_src 0 v = 0.6 + 0.5*v(diff)
rinp inp_src VINP 1k
binn inn_src 0 v = 0.6 - 0.5*v(diff)
rinn inn_src VINN 1k

* sampling from the operating point: TOP opens, then SMP, then CMBUS goes to VCM
xtop topin bench_step t=2n from=1 to=0
xsmp smpin bench_step t=4n from=1 to=0
xcmv cmvin bench_step t=6n from=0 to=1
XBTOP top topin DVDD 0 sg13g2_buf_4
XITOP topb top DVDD 0 sg13g2_inv_4
XBSMP smp smpin DVDD 0 sg13g2_buf_4
XISMP smpb smp DVDD 0 sg13g2_inv_4
XBCMV cmv cmvin DVDD 0 sg13g2_buf_4
XICMV cmvb cmv DVDD 0 sg13g2_inv_4

* capacitor 8 moves at 15 ns when vpattern is 1, as after a first decision of 1
vpattern pattern 0 0
xstep step bench_step t=15n from=0 to=1
bup8 up8in 0 v = v(step)*v(pattern)
XBUP8 up8 up8in DVDD 0 sg13g2_buf_1
XBDN8 dn8 0 DVDD 0 sg13g2_buf_1

* comparator clock at 45 ns, array leg selected
vck ck_src 0 pwl(0 0 45n 0 45.5n {dvdd})
rck ck_src ckin 100
XBCK cmpck ckin DVDD 0 sg13g2_buf_2
XBSEL cmpsel 0 DVDD 0 sg13g2_buf_1
XISEL cmpselb cmpsel DVDD 0 sg13g2_inv_1

* sampler, switches and array as in the converter; capacitors 7 to 0 stay on CMBUS
XSAMPLE VINP VINN cmbp cmbn xp ap xn an VCM smp smpb cmv cmvb top topb AVDD 0 sampler
XSWP0 bp0 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP1 bp1 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP2 bp2 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP3 bp3 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP4 bp4 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP5 bp5 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP6 bp6 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch
XSWP7 bp7 0 0 cmbp VREFP VREFN AVDD 0 cdac_switch units=2
XSWP8 bp8 up8 dn8 cmbp VREFP VREFN AVDD 0 cdac_switch units=4
XSWN0 bn0 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN1 bn1 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN2 bn2 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN3 bn3 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN4 bn4 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN5 bn5 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN6 bn6 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch
XSWN7 bn7 0 0 cmbn VREFP VREFN AVDD 0 cdac_switch units=2
XSWN8 bn8 dn8 up8 cmbn VREFP VREFN AVDD 0 cdac_switch units=4
XARRAY xp ap xn an bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 cmbp cmbn 0 cdac_array

* integrator's SX gates on X, open, with the OTA side held at VCM
XSXPN xp 0 VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSXPP xp AVDD VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSXNN xn 0 VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSXNP xn AVDD VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XCMP xp xn VCM VCM cmpsel cmpselb cmpck Q QB AVDD 0 comparator
XLQ QL Q DVDD 0 sg13g2_buf_1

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
  tran 0.05n 60n 0 0.05n
  meas tran xp_level find v(xp) at=44.9n
  meas tran xn_level find v(xn) at=44.9n
  let residue = xp_level - xn_level
  alter vdiff dc = start + 1e-3
  tran 0.05n 60n 0 0.05n
  meas tran xp_level find v(xp) at=44.9n
  meas tran xn_level find v(xn) at=44.9n
  let slope = (xp_level - xn_level - residue)/1e-3
  let mid = start - residue/slope
  let lo = mid - 2.5e-3
  let hi = mid + 2.5e-3
  let residue_lo = 1
  let residue_hi = 1
  repeat 8
    let mid = (lo + hi)/2
    alter vdiff dc = mid
    tran 0.05n 60n 0 0.05n
    meas tran q_level find v(q) at=58n
    meas tran xp_level find v(xp) at=44.9n
    meas tran xn_level find v(xn) at=44.9n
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
