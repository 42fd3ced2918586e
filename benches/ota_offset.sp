Horvan OTA input-referred offset, integrator in reset

.include benches/sources.inc
.include circuits/cdac_switch.spice
.include circuits/ota.spice
.include circuits/integrator.spice

* supplies, references and a static clock, so that the CMFB sits in CK2
xsup AVDD DVDD bench_supply
xref VREFP VREFN VCM bench_refs
xclk CLK bench_level level=0

* test mode on, reset closed, X and CsR at VCM as in PH1
xten TENIN bench_level level=1
xbten TEN TENIN DVDD 0 sg13g2_buf_1
xiten TENB TEN DVDD 0 sg13g2_inv_1
xirst IRSTIN bench_level level=1
xbirst IRST IRSTIN DVDD 0 sg13g2_buf_1
xiirst IRSTB IRST DVDD 0 sg13g2_inv_1
xtop TOPIN bench_level level=1
xbtop TOP TOPIN DVDD 0 sg13g2_buf_4
xitop TOPB TOP DVDD 0 sg13g2_inv_4
xsx SXIN bench_level level=0
xbsx SX SXIN DVDD 0 sg13g2_buf_1
xisx SXB SX DVDD 0 sg13g2_inv_1
xrup RUPIN bench_level level=0
xbrup RUP RUPIN DVDD 0 sg13g2_buf_1
xrdn RDNIN bench_level level=0
xbrdn RDN RDNIN DVDD 0 sg13g2_buf_1

* array and its top-plate reset
cap XP BP 330f
can XN BP 330f
vbp bp_src 0 0.6
rbp bp_src BP 100
XTXPN XP TOP VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTXPP XP TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTXNN XN TOP VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTXNP XN TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xint XP XN OSP OSN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK AVDD DVDD 0 integrator

* comparator input mux and wire estimate
ccmpp OSP 0 10f
ccmpn OSN 0 10f

* CMFB sense
* VC hangs on capacitors alone, and the refresh leaves it at the output common mode less
* VCM plus VR. With the clock stopped this source holds it there, so the common-mode loop
* is closed at every frequency and the operating point has a value for VC.
bvc vcdc 0 v = 0.5*(v(OSP) + v(OSN)) - v(VCM) + v(xint.xcore.xota.vr)
rvc vcdc xint.xcore.xota.vc 1k

* start-up aid for the reset loop
* The unity-gain reset also has a stable state with summing nodes and outputs at ground.
* This aid pulls a summing node back only when it is more than 100 mV from VCM, so at the
* working point it carries no current and the reset alone sets the summing nodes.
vgp xint.xcore.sp gpn 0
bgp gpn 0 i = 10m*(max(v(gpn) - v(VCM) - 0.1, 0) + min(v(gpn) - v(VCM) + 0.1, 0))
vgn xint.xcore.sn gnn 0
bgn gnn 0 i = 10m*(max(v(gnn) - v(VCM) - 0.1, 0) + min(v(gnn) - v(VCM) + 0.1, 0))

.control
set num_threads=1
op
let offset = v(osp) - v(osn)
let ocm = 0.5*(v(osp) + v(osn)) - v(vcm)
let bias = v(xint.xcore.xota.rs)
let aid = abs(i(vgp)) + abs(i(vgn))

* a state away from the working one prints no offset, so the row fails
if abs(ocm) < 0.1 & bias > 0.02 & aid < 1e-10
  let value = 1000*offset
  echo "offset_mv = $&value"
end
let value = 1000*ocm
echo "output_cm_error_mv = $&value"
let value = 1000*bias
echo "bias_mv = $&value"
let value = 1e9*aid
echo "aid_current_na = $&value"
.endc
.end
