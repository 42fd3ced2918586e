Horvan OTA and integrator: open-loop gain, loop stability in PH1, PH2 and IRST, slew and current

.include benches/sources.inc
.include circuits/cdac_switch.spice
.include circuits/ota.spice
.include circuits/integrator.spice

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
save OSP OSN OFP OFN VCM xcore.sp xcore.sn i(vtp) i(vtn) i(vgp) i(vgn) i(vamm)

* IRST operating point on the circuit's own reset, CMFB held in CK2
alterparam rsum=1e15
reset
op
let value = 0.5*(v(xcore.sp) + v(xcore.sn)) - v(vcm)
set ecm = "$&value"
let value = 0.5*(v(osp) + v(osn)) - v(vcm)
set ocm = "$&value"
let value = 1e9*(abs(i(vgp)) + abs(i(vgn)))
set aid = "$&value"
alterparam ecm = $ecm

* configurations: 1 PH1, 0 IRST, 2 PH2
foreach k 1 0 2
  if $k = 1
    alterparam irst0=0
    alterparam irst1=0
    alterparam rsum=1m
  end
  if $k = 0
    alterparam irst0=1
    alterparam irst1=1
    alterparam rsum=1e15
  end
  if $k = 2
    alterparam irst0=0
    alterparam irst1=0
    alterparam rsum=1m
    alterparam top0=0
    alterparam top1=0
    alterparam sx0=1
    alterparam sx1=1
  end

  alterparam clklo=0
  alterparam clkhi=0

  * differential loop, voltage then current injection
  alterparam vdp=0.5
  alterparam vdn=-0.5
  alterparam idp=0
  alterparam idn=0
  reset
  ac dec 20 100 2g
  let tv = -(v(osp) - v(osn))/(v(ofp) - v(ofn))
  let adb = db((v(osp) - v(osn))/(v(xcore.sn) - v(xcore.sp)))
  if $k = 2
    meas ac gain find adb at=100
    meas ac a1m find adb at=1e6
    set gain = "$&gain"
    * gain-bandwidth product from the gain at 1 MHz, on the single-pole slope
    let value = 10^(a1m/20)
    set gbw = "$&value"
  end
  set vplot = $curplot
  alterparam vdp=0
  alterparam vdn=0
  alterparam idp=0.5
  alterparam idn=-0.5
  reset
  ac dec 20 100 2g
  let ia = i(vtn) - i(vtp)
  let ti = -ia/(ia + 1)
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=fu
  let value = 180 + phu
  let value = value - 360*floor(value/360 + 0.5)
  set pm$k = "$&value"

  * common-mode loop with the CMFB held in CK2, then in CK1
  foreach j 0 1
    if $j = 1
      alterparam clklo=1
      alterparam clkhi=1
    end
    alterparam vdp=0.5
    alterparam vdn=0.5
    alterparam idp=0
    alterparam idn=0
    reset
    ac dec 20 100 2g
    let tv = -(v(osp) + v(osn))/(v(ofp) + v(ofn))
    set vplot = $curplot
    alterparam vdp=0
    alterparam vdn=0
    alterparam idp=0.5
    alterparam idn=0.5
    reset
    ac dec 20 100 2g
    let ia = -i(vtn) - i(vtp)
    let ti = -ia/(ia + 1)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    meas ac fu when tmag=1 fall=1
    meas ac phu find tph at=fu
    let value = 180 + phu
    let value = value - 360*floor(value/360 + 0.5)
    set cm$k$j = "$&value"
  end
  alterparam idp=0
  alterparam idn=0
end

* current and slew from power-down with the DC aids open: TEN with the reset closed,
* then reset off, TOP off, bottom plates step, SX on
alterparam rdc=1e15
alterparam rsum=1e15
alterparam laid=1n
alterparam gaid=0
alterparam ten0=0
alterparam tten=50n
alterparam irst0=1
alterparam irst1=0
alterparam tirst=2.25u
alterparam top0=1
alterparam top1=0
alterparam ttop=2.33u
alterparam sx0=0
alterparam sx1=1
alterparam tsx=2.5u
alterparam bstep=0.06
alterparam tbot=2.41u
alterparam clklo=0
alterparam clkhi=1
reset
save OSP OSN i(vamm)
tran 0.1n 2.95u 1.45u 1n
let supply = i(vamm)
meas tran iavg avg supply from=1.5u to=2.1667u
let value = 1e6*iavg
set current = "$&value"

* slope between 20 % and 80 % of the differential step
let vod = v(osp) - v(osn)
meas tran vstart find vod at=2.49u
meas tran vend find vod at=2.9u
let v20 = vstart + 0.2*(vend - vstart)
let v80 = vstart + 0.8*(vend - vstart)
meas tran t20 when vod=v20 cross=1 from=2.5u
meas tran t80 when vod=v80 cross=1 from=2.5u
let slew = 0.5e-6*abs(v80 - v20)/(t80 - t20)

let pm = vector(3)
let pm[0] = $pm0
let pm[1] = $pm1
let pm[2] = $pm2
let cm = vector(6)
let cm[0] = $cm00
let cm[1] = $cm01
let cm[2] = $cm10
let cm[3] = $cm11
let cm[4] = $cm20
let cm[5] = $cm21
let pmin = vecmin(pm)
let cmin = vecmin(cm)

* an IRST point that leans on the start-up aid is not the circuit's own, so it prints no rows
let aid = $aid
if aid < 1
  echo "gain_db = $gain"
  echo "pm_irst_deg = $pm0"
  echo "pm_ph1_deg = $pm1"
  echo "pm_ph2_deg = $pm2"
  echo "phase_margin_deg = $&pmin"
  echo "cm_pm_irst_ck2_deg = $cm00"
  echo "cm_pm_irst_ck1_deg = $cm01"
  echo "cm_pm_ph1_ck2_deg = $cm10"
  echo "cm_pm_ph1_ck1_deg = $cm11"
  echo "cm_pm_ph2_ck2_deg = $cm20"
  echo "cm_pm_ph2_ck1_deg = $cm21"
  echo "cm_phase_margin_deg = $&cmin"
end
echo "gbw_mhz = $gbw"
echo "slew_v_per_us = $&slew"
let value = 1000*$ocm
echo "output_cm_error_mv = $&value"
echo "aid_current_na = $&aid"
echo "supply_current_ua = $current"
.endc
.end
