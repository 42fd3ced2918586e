Horvan OTA wake-up from TEN with no current, reset closed and the CMFB clock running

.include benches/sources.inc
.include circuits/cdac_switch.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tten=2u
.param tstop=10u

* supplies, references and clock
xsup AVDD DVDD bench_supply
vamm AVDD AVDDI 0
xref VREFP VREFN VCM bench_refs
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
save OSP OSN CLK i(vamm) xint.xcore.xota.rs xint.xcore.xota.vsl xint.xcore.xota.o1p xint.xcore.xota.o1n xint.xcore.xota.vc xint.xcore.xota.vr xint.xcore.xota.nb xint.xcore.xota.pb xint.xcore.xota.md xint.xcore.xota.tail xint.xcore.sp xint.xcore.sn
tran 0.2n 10u 0 1n
let ocm = 0.5*(v(osp) + v(osn))
print v(osp)[length(ocm)-1] v(osn)[length(ocm)-1]
meas tran a1 find v(osp) at=9.9u
meas tran a2 find v(osn) at=9.9u
meas tran a3 find v(xint.xcore.xota.o1p) at=9.9u
meas tran a4 find v(xint.xcore.xota.vc) at=9.9u
meas tran a5 find v(xint.xcore.xota.vr) at=9.9u
meas tran a6 find v(xint.xcore.xota.md) at=9.9u
meas tran a7 find v(xint.xcore.xota.tail) at=9.9u
meas tran a8 find v(xint.xcore.xota.rs) at=9.9u
meas tran a9 find v(xint.xcore.sp) at=9.9u
meas tran b1 avg i(vamm) from=9u to=9.9u
meas tran b2 avg i(vamm) from=1u to=1.9u
.endc
.end
