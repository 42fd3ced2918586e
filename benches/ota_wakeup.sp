Horvan OTA wake-up from TEN with no current, reset closed and the CMFB clock running

.include benches/sources.inc
.include circuits/cdac_switch.spice
.include circuits/ota.spice
.include circuits/integrator.spice

.param tten=1u

* supplies, references and clock
xsup AVDD DVDD bench_supply
vamm AVDD AVDDI 0
xref VREFP VREFN VCMR bench_refs
vvcm VCMR VCM 0
xclk CLK bench_clock

* TEN and the first integrator reset rise together; X and CsR sit at VCM as in PH1
xsten TENIN bench_step t={tten} from=0 to=1
xbten TEN TENIN DVDD 0 sg13g2_buf_1
xiten TENB TEN DVDD 0 sg13g2_inv_1
xsirst IRSTIN bench_step t={tten} from=0 to=1
xbirst IRST IRSTIN DVDD 0 sg13g2_buf_1
xiirst IRSTB IRST DVDD 0 sg13g2_inv_1
xstop TOPIN bench_step t=1n from=1 to=1
xbtop TOP TOPIN DVDD 0 sg13g2_buf_4
xitop TOPB TOP DVDD 0 sg13g2_inv_4
xssx SXIN bench_step t=1n from=0 to=0
xbsx SX SXIN DVDD 0 sg13g2_buf_1
xisx SXB SX DVDD 0 sg13g2_inv_1
xsrup RUPIN bench_step t=1n from=0 to=0
xbrup RUP RUPIN DVDD 0 sg13g2_buf_1
xsrdn RDNIN bench_step t=1n from=0 to=0
xbrdn RDN RDNIN DVDD 0 sg13g2_buf_1

* array, 330 fF a side on bottom plates at VCM, with its top-plate reset
cap XP BP 330f
can XN BP 330f
vbp bp_src 0 0.6
rbp bp_src BP 100
XTXPN XP TOP VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTXPP XP TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTXNN XN TOP VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTXNP XN TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xint XP XN OSP OSN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK AVDDI DVDD 0 integrator

* comparator input mux and wire estimate
ccmpp OSP 0 10f
ccmpn OSN 0 10f

.control
set num_threads=1
save OSP OSN xint.xcore.xota.rs i(vamm) i(vvcm)
tran 0.2n 8u 0 1n
linearize

* power-down current of the OTA's supply and of VCM, before TEN rises
meas tran ipd avg i(vamm) from=0.5u to=0.9u
meas tran ivcm avg i(vvcm) from=0.5u to=0.9u

* bias (the reference resistor's voltage) and output common mode, sampled 1 ns
* before each rising CLK edge, as the comparator would read them
let tclk = 83.3333e-9
let dt = time[1] - time[0]
let first = ceil(1e-6/tclk) + 1
let last = floor(7.99e-6/tclk)
let n = last - first + 1
let bias = vector(n)
let ocm = vector(n)
let tk = vector(n)
let k = 0
while k < n
  let t = (first + k)*tclk - 1e-9
  let ix = floor(t/dt + 0.5)
  let bias[k] = v(xint.xcore.xota.rs)[ix]
  let ocm[k] = 0.5*(v(osp)[ix] + v(osn)[ix])
  let tk[k] = t
  let k = k + 1
end

* final values from the last five samples, then the last sample outside either band
let bfin = mean(bias[n-5,n-1])
let cfin = mean(ocm[n-5,n-1])
let settled = tk[0]
let k = 0
while k < n
  if abs(bias[k] - bfin) > 0.01*abs(bfin) | abs(ocm[k] - cfin) > 0.01
    let settled = tk[k] + tclk
  end
  let k = k + 1
end
* a reset loop that ends away from VCM has not started; report the whole window
let value = (settled - 1e-6)*1e6
if abs(cfin - 0.6) > 0.05
  let value = 7
end
echo "settle_us = $&value"
let value = 1000*(cfin - 0.6)
echo "output_cm_error_mv = $&value"
let value = 1e9*ipd
echo "avdd_powerdown_na = $&value"
let value = 1e9*ivcm
echo "vcm_powerdown_na = $&value"
.endc
.end
