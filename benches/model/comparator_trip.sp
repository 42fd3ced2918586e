Horvan model parameters: the nominal comparator's trip point on its integrator leg

.include header.spice
.include cells.spice
.include sources.inc

.param tclk=83.3333n

xsup AVDD DVDD bench_supply

* one decision at 50 ns, integrator leg selected as in test mode
vck ck_src 0 pwl(0 0 50n 0 50.5n {dvdd} {50n+0.5*tclk} {dvdd} {50.5n+0.5*tclk} 0)
rck ck_src CKIN 100
xbck CMPCK CKIN DVDD 0 sg13g2_buf_2
xbsel CMPSEL DVDD DVDD 0 sg13g2_buf_1
xisel CMPSELB CMPSEL DVDD 0 sg13g2_inv_1

* integrator outputs through the OTA's output resistance, the array held near VCM
vdiff diff 0 0
bip ip_src 0 v = 0.6 + 0.5*v(diff)
rip ip_src IP 1k
bin in_src 0 v = 0.6 - 0.5*v(diff)
rin in_src IN 1k
vx x_src 0 0.6
rxp x_src XP 2k
rxn x_src XN 2k
cxp XP 0 330f
cxn XN 0 330f

xcmp XP XN IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator
xlq QL Q DVDD 0 sg13g2_buf_1

.control
set num_threads=1
save q

* A decision of 1 means IP below IN. Halving 64 uV 12 times leaves 30 nV, far
* finer than any offset or noise; what matters is the side of zero it lands on,
* because the first test-mode decision reads an integrator that sits at exactly zero.
setplot const
let lo = -64e-6
let hi = 64e-6
let mid = 0
repeat 12
  let mid = (lo + hi)/2
  alter vdiff dc = mid
  tran 0.5n 85n 0 0.05n
  meas tran q_level find v(q) at=84n
  if q_level gt 0.5
    let lo = mid
  else
    let hi = mid
  end
end
if (lo gt -63e-6) and (hi lt 63e-6)
  let trip = (lo + hi)/2
  echo "comparator_trip_v = $&trip"
else
  echo trip point outside the search range
end
.endc
.end
