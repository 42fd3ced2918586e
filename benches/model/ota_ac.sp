Horvan model parameters: OTA DC gain, gain-bandwidth product and feedback factor in PH2

.include header.spice
.include cells.spice
.include sources.inc

* configuration levels (0 or 1) before and after each control's step time
.param irst0=1 irst1=1 tirst=1u
.param top0=1 top1=1 ttop=1u
.param sx0=0 sx1=0 tsx=1u
.param clklo=0 clkhi=0
.param bstep=0 tbot=1u
.param ten0=1 tten=1n
.param rdc=1m

* loop probe: voltage and current injection at the OTA outputs
.param vdp=0 vdn=0 idp=0 idn=0

* supplies, with the integrator's analog current through its own meter
xsup AVDD DVDD bench_supply
vamm AVDD AVDDI 0
xref VREFP VREFN VCM bench_refs

* clock, static in the AC runs; same edges and period as bench_clock
vclk clk_src 0 pulse({clklo*dvdd} {clkhi*dvdd} 20n 0.5n 0.5n 41.1667n 83.3333n)
rclk clk_src CLK 100

* controls through kit buffers, as the logic drives them
xsirst IRSTIN bench_step t={tirst} from={irst0} to={irst1}
xbirst IRST IRSTIN DVDD 0 sg13g2_buf_1
xiirst IRSTB IRST DVDD 0 sg13g2_inv_1
xstop TOPIN bench_step t={ttop} from={top0} to={top1}
xbtop TOP TOPIN DVDD 0 sg13g2_buf_4
xitop TOPB TOP DVDD 0 sg13g2_inv_4
xssx SXIN bench_step t={tsx} from={sx0} to={sx1}
xbsx SX SXIN DVDD 0 sg13g2_buf_1
xisx SXB SX DVDD 0 sg13g2_inv_1
xsten TENIN bench_step t={tten} from={ten0} to=1
xbten TEN TENIN DVDD 0 sg13g2_buf_1
xiten TENB TEN DVDD 0 sg13g2_inv_1
xsrup RUPIN bench_step t=1n from=0 to=0
xbrup RUP RUPIN DVDD 0 sg13g2_buf_1
xsrdn RDNIN bench_step t=1n from=0 to=0
xbrdn RDN RDNIN DVDD 0 sg13g2_buf_1

* array: 32 units a side on bottom plates that step by bstep in opposite directions
vbpp bpp_src 0 pwl(0 0.6 {tbot} 0.6 {tbot+0.5n} {0.6+bstep})
rbpp bpp_src BPP 100
vbpn bpn_src 0 pwl(0 0.6 {tbot} 0.6 {tbot+0.5n} {0.6-bstep})
rbpn bpn_src BPN 100
XAP1 XP BPP cap_cmim w=2.6u l=2.6u
XAP2 XP BPP cap_cmim w=2.6u l=2.6u
XAP3 XP BPP cap_cmim w=2.6u l=2.6u
XAP4 XP BPP cap_cmim w=2.6u l=2.6u
XAP5 XP BPP cap_cmim w=2.6u l=2.6u
XAP6 XP BPP cap_cmim w=2.6u l=2.6u
XAP7 XP BPP cap_cmim w=2.6u l=2.6u
XAP8 XP BPP cap_cmim w=2.6u l=2.6u
XAP9 XP BPP cap_cmim w=2.6u l=2.6u
XAP10 XP BPP cap_cmim w=2.6u l=2.6u
XAP11 XP BPP cap_cmim w=2.6u l=2.6u
XAP12 XP BPP cap_cmim w=2.6u l=2.6u
XAP13 XP BPP cap_cmim w=2.6u l=2.6u
XAP14 XP BPP cap_cmim w=2.6u l=2.6u
XAP15 XP BPP cap_cmim w=2.6u l=2.6u
XAP16 XP BPP cap_cmim w=2.6u l=2.6u
XAP17 XP BPP cap_cmim w=2.6u l=2.6u
XAP18 XP BPP cap_cmim w=2.6u l=2.6u
XAP19 XP BPP cap_cmim w=2.6u l=2.6u
XAP20 XP BPP cap_cmim w=2.6u l=2.6u
XAP21 XP BPP cap_cmim w=2.6u l=2.6u
XAP22 XP BPP cap_cmim w=2.6u l=2.6u
XAP23 XP BPP cap_cmim w=2.6u l=2.6u
XAP24 XP BPP cap_cmim w=2.6u l=2.6u
XAP25 XP BPP cap_cmim w=2.6u l=2.6u
XAP26 XP BPP cap_cmim w=2.6u l=2.6u
XAP27 XP BPP cap_cmim w=2.6u l=2.6u
XAP28 XP BPP cap_cmim w=2.6u l=2.6u
XAP29 XP BPP cap_cmim w=2.6u l=2.6u
XAP30 XP BPP cap_cmim w=2.6u l=2.6u
XAP31 XP BPP cap_cmim w=2.6u l=2.6u
XAP32 XP BPP cap_cmim w=2.6u l=2.6u
XAN1 XN BPN cap_cmim w=2.6u l=2.6u
XAN2 XN BPN cap_cmim w=2.6u l=2.6u
XAN3 XN BPN cap_cmim w=2.6u l=2.6u
XAN4 XN BPN cap_cmim w=2.6u l=2.6u
XAN5 XN BPN cap_cmim w=2.6u l=2.6u
XAN6 XN BPN cap_cmim w=2.6u l=2.6u
XAN7 XN BPN cap_cmim w=2.6u l=2.6u
XAN8 XN BPN cap_cmim w=2.6u l=2.6u
XAN9 XN BPN cap_cmim w=2.6u l=2.6u
XAN10 XN BPN cap_cmim w=2.6u l=2.6u
XAN11 XN BPN cap_cmim w=2.6u l=2.6u
XAN12 XN BPN cap_cmim w=2.6u l=2.6u
XAN13 XN BPN cap_cmim w=2.6u l=2.6u
XAN14 XN BPN cap_cmim w=2.6u l=2.6u
XAN15 XN BPN cap_cmim w=2.6u l=2.6u
XAN16 XN BPN cap_cmim w=2.6u l=2.6u
XAN17 XN BPN cap_cmim w=2.6u l=2.6u
XAN18 XN BPN cap_cmim w=2.6u l=2.6u
XAN19 XN BPN cap_cmim w=2.6u l=2.6u
XAN20 XN BPN cap_cmim w=2.6u l=2.6u
XAN21 XN BPN cap_cmim w=2.6u l=2.6u
XAN22 XN BPN cap_cmim w=2.6u l=2.6u
XAN23 XN BPN cap_cmim w=2.6u l=2.6u
XAN24 XN BPN cap_cmim w=2.6u l=2.6u
XAN25 XN BPN cap_cmim w=2.6u l=2.6u
XAN26 XN BPN cap_cmim w=2.6u l=2.6u
XAN27 XN BPN cap_cmim w=2.6u l=2.6u
XAN28 XN BPN cap_cmim w=2.6u l=2.6u
XAN29 XN BPN cap_cmim w=2.6u l=2.6u
XAN30 XN BPN cap_cmim w=2.6u l=2.6u
XAN31 XN BPN cap_cmim w=2.6u l=2.6u
XAN32 XN BPN cap_cmim w=2.6u l=2.6u

* top-plate reset of X, sized as in the sampler
XTXPN XP TOP VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTXPP XP TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTXNN XN TOP VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTXNP XN TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the integrator with its loop opened at the OTA outputs
xcore XP XN OSP OSN OFP OFN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK AVDDI DVDD 0
+ integrator_core
vtp OFP OSP dc 0 ac {vdp}
vtn OFN OSN dc 0 ac {vdn}
itp 0 OFP dc 0 ac {idp}
itn 0 OFN dc 0 ac {idn}

* comparator input mux and wire estimate
ccmpp OSP 0 10f
ccmpn OSN 0 10f

* DC point as the circuit sets it
* In IRST the reset itself sets the summing nodes. With the reset open (PH1, PH2) the
* summing nodes keep what the reset left: each at its output, with the common mode of the
* IRST operating point (ecm from VCM). The inductors carry these at DC and are open from
* 100 Hz up. The CMFB refresh leaves VC at the output common mode less VCM plus VR.
.param ecm=0 rsum=1m laid=1e15
bsp spdc 0 v = v(VCM) + ecm + 0.5*(v(OFP) - v(OFN))
bsn sndc 0 v = v(VCM) + ecm - 0.5*(v(OFP) - v(OFN))
lsp xcore.sp lspr {laid}
rsp lspr spdc {rsum}
lsn xcore.sn lsnr {laid}
rsn lsnr sndc {rsum}
bcm vcdc 0 v = 0.5*(v(OFP) + v(OFN)) - v(VCM) + v(xcore.xota.vr)
lvc xcore.xota.vc lvcr {laid}
rvc lvcr vcdc {rdc}

* start-up aid for the reset loop
* The unity-gain reset also has a stable state with summing nodes and outputs at ground.
* This aid pulls a summing node back only when it is more than 50 mV from VCM, so it
* carries no current and adds no conductance at the working point. With it every operating
* point here converges by gmin stepping at tt, slow and fast, with no transient fallback.
.param gaid=10m
vgp xcore.sp gpn 0
bgp gpn 0 i = gaid*(max(v(gpn) - v(VCM) - 0.05, 0) + min(v(gpn) - v(VCM) + 0.05, 0))
vgn xcore.sn gnn 0
bgn gnn 0 i = gaid*(max(v(gnn) - v(VCM) - 0.05, 0) + min(v(gnn) - v(VCM) + 0.05, 0))

.control
set num_threads=1
save OSP OSN OFP OFN VCM xcore.sp xcore.sn i(vgp) i(vgn)

* IRST operating point on the circuit's own reset, CMFB held in CK2
alterparam rsum=1e15
reset
op
let value = 0.5*(v(xcore.sp) + v(xcore.sn)) - v(vcm)
set ecm = "$&value"
let value = 1e9*(abs(i(vgp)) + abs(i(vgn)))
set aid = "$&value"
alterparam ecm = $ecm

* PH2: X on the summing nodes, loop opened at the outputs; an IRST point that
* leans on the start-up aid is not the circuit's own, so it prints no parameters
alterparam irst0=0
alterparam irst1=0
alterparam rsum=1m
alterparam top0=0
alterparam top1=0
alterparam sx0=1
alterparam sx1=1
alterparam vdp=0.5
alterparam vdn=-0.5
reset
ac dec 10 100 10meg
let gain = mag((v(osp) - v(osn))/(v(xcore.sn) - v(xcore.sp)))
let loop = mag((v(osp) - v(osn))/(v(ofp) - v(ofn)))
meas ac a0 find gain at=100
meas ac a1m find gain at=1e6
* the feedback factor at 1 MHz, where the capacitors outweigh every leakage path
meas ac t1m find loop at=1e6
let gbw = a1m*1e6
let beta = t1m/a1m
let aid = $aid
if aid < 1
  echo "ota_gain = $&a0"
  echo "ota_gbw_hz = $&gbw"
  echo "ota_beta = $&beta"
end
echo "aid_current_na = $&aid"
.endc
.end
