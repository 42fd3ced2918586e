Horvan sampling path on 32 coherent samples of a near-Nyquist sine

.include benches/sources.inc
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include benches/floating_x.inc

* frame timing
* Each frame puts the last sample's code on the bottom plates, then runs the converter's
* sampling sequence: SMP up with TOP on the falling edge of slot 0, TOP off one clock later
* (the sampling instant), SMP off half a clock after that and CMV up half a clock later
* still. The sample is read where the converter's first decision would be.
.param tclk=83.3333n frame=210n first=250n
.param window={15n} instant={window + tclk} release={window + 1.5*tclk} park={window + 2*tclk}
.param reading={park + 25n}
.csparam first={first}
.csparam frame={frame}
.csparam reading={reading}

* sine at -0.5 dBFS, 15 cycles in 32 samples at 1 MS/s
.param amplitude={0.6*pow(10, -0.5/20)} frequency=468.75k
.func code_bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* Frames 32 to 39 add the stress cases that the sine leaves out: full scale either way
* from the opposite code's plates, and EN falling mid-sample (frame 34 once settled, and
* frames 35 to 39 across the boost, with VINP at 0.9 V over VREFN plates and VINN at
* 0.3 V over VREFP plates).
* ngspice calls no .func from another, so the ideal code is written out here.
.func previous_code(n) {n < 31.5 ? min(1023, max(0, floor((amplitude*sin(2*pi*15*(n - 1)/32) + 0.6)/1.2*1024)))
+ : (n > 32.5 && n < 33.5 ? 1023 : 0)}
.func input(n, t) {n < 31.5 ? amplitude*sin(2*pi*frequency*t + 2*pi*15*n/32) : (n > 32.5 && n < 33.5 ? -0.6 : 0.6)}

* supplies ramp up through 1 ohm with EN low, then the frames start
vavdd avdd_src 0 pwl(0 0 20n 0 220n {vdd})
ravdd avdd_src AVDD 1
vdvdd dvdd_src 0 pwl(0 0 20n 0 220n {dvdd})
rdvdd dvdd_src DVDD 1
xrefs VREFP VREFN VCM bench_refs

* frame count, a ramp of one a frame from the first frame on
vcount count 0 pwl(0 -1 {first} 0 {first + 45*frame} 45)
rcount count 0 1k

* windows, repeated each frame
* The input only matters while the gates conduct, so it rests at 0.6 V around frame
* boundaries, where the frame's phase steps.
vinwin inwin 0 pwl(0 0 3n 0 9n 1 {frame - 9n} 1 {frame - 3n} 0 {frame} 0) r=0 td={first}
vpatwin patwin 0 pwl(0 0 1n 0 1.5n 1 {window} 1 {window + 0.5n} 0 {frame} 0) r=0 td={first}
vsmpwin smpwin 0 pwl(0 0 {window} 0 {window + 0.5n} 1 {release} 1 {release + 0.5n} 0 {frame} 0) r=0 td={first}
vtopwin topwin 0 pwl(0 0 {window} 0 {window + 0.5n} 1 {instant} 1 {instant + 0.5n} 0 {frame} 0) r=0 td={first}
vcmvwin cmvwin 0 pwl(0 1 {window} 1 {window + 0.5n} 0 {park} 0 {park + 0.5n} 1 {frame} 1) r=0 td={first}
renw inwin 0 1k
rpatw patwin 0 1k
rsmpw smpwin 0 1k
rtopw topwin 0 1k
rcmvw cmvwin 0 1k

* EN, high 10 ns after the supplies and low from 40 ns into frame 34's window to frame 35
venable enbase 0 pwl(0 0 230n 0 230.5n 1 {first + 34*frame + window + 40n} 1 {first + 34*frame + window + 40.5n} 0
+ {first + 35*frame} 0 {first + 35*frame + 0.5n} 1)
renbase enbase 0 1k

* EN fall across the boost
* The boost starts with the P side's START, whose delay after SMP differs about two-fold
* over the corners, so the sweep counts from there. The node below ramps at 1 V/ns while
* START is high in frames 35 to 39, holds once EN has fallen, and is cleared 2 ns before
* each frame ends. EN falls as it passes the frame's delay. At slow, frame 35 cuts START
* before EN rises, and frames 36 to 39 leave EN high for 0.3, 0.6, 1.0 and 1.9 ns.
.func sweep_delay(n) {n < 34.5 ? 1e3 : (n < 35.5 ? 0.1 : (n < 36.5 ? 0.4 : (n < 37.5 ? 0.7
+ : (n < 38.5 ? 1.1 : 2))))}
vclear clear 0 pwl(0 0 {frame - 3n} 0 {frame - 2.5n} 1 {frame - 1.5n} 1 {frame - 1n} 0 {frame} 0) r=0 td={first}
rclear clear 0 1k
bsince 0 since i = 1e-3*(floor(v(count)) > 34.5)*0.5*(1 + tanh((v(xsample.xbsp.start) - 0.5*v(avdd))/0.02))
+ - 1e-2*v(clear)*v(since)
csince since 0 1p
benable enable 0 v = v(enbase)*0.5*(1 - tanh((v(since) - sweep_delay(floor(v(count))))/0.05))
renable enable 0 1k

* differential input through 1 kohm
* Frame n sees the sine's own phase and slope around its sampling instant.
binp inp_src 0 v = 0.6 + 0.5*v(inwin)*input(floor(v(count)), time - first - floor(v(count))*frame - instant)
rinp inp_src VINP 1k
binn inn_src 0 v = 0.6 - 0.5*v(inwin)*input(floor(v(count)), time - first - floor(v(count))*frame - instant)
rinn inn_src VINN 1k

* sampling controls through the kit buffers, as in the converter
* EN low drops SMP and the pattern and raises TOP and CMV at once, as the logic does.
bsmp smpin_src 0 v = {dvdd}*v(smpwin)*v(enable)
btop topin_src 0 v = {dvdd}*max(v(topwin), 1 - v(enable))
bcmv cmvin_src 0 v = {dvdd}*max(v(cmvwin), 1 - v(enable))
rsmpin smpin_src smpin 100
rtopin topin_src topin 100
rcmvin cmvin_src cmvin 100
XBSMP smp smpin DVDD 0 sg13g2_buf_4
XISMP smpb smp DVDD 0 sg13g2_inv_4
XBCMV cmv cmvin DVDD 0 sg13g2_buf_4
XICMV cmvb cmv DVDD 0 sg13g2_inv_4
XBTOP top topin DVDD 0 sg13g2_buf_4
XITOP topb top DVDD 0 sg13g2_inv_4

* the previous code's plates: capacitor k on VREFP where code bit k + 1 is 1
.subckt track_plate UP DN DVDD COUNT PATWIN ENABLE k=0
bup up_src 0 v = {dvdd}*v(PATWIN)*v(ENABLE)*code_bit(previous_code(floor(v(COUNT))), {k + 1})
bdn dn_src 0 v = {dvdd}*v(PATWIN)*v(ENABLE)*(1 - code_bit(previous_code(floor(v(COUNT))), {k + 1}))
rup up_src upin 100
rdn dn_src dnin 100
XBUP UP upin DVDD 0 sg13g2_buf_1
XBDN DN dnin DVDD 0 sg13g2_buf_1
.ends track_plate
xplate0 up0 dn0 DVDD count patwin enable track_plate k=0
xplate1 up1 dn1 DVDD count patwin enable track_plate k=1
xplate2 up2 dn2 DVDD count patwin enable track_plate k=2
xplate3 up3 dn3 DVDD count patwin enable track_plate k=3
xplate4 up4 dn4 DVDD count patwin enable track_plate k=4
xplate5 up5 dn5 DVDD count patwin enable track_plate k=5
xplate6 up6 dn6 DVDD count patwin enable track_plate k=6
xplate7 up7 dn7 DVDD count patwin enable track_plate k=7
xplate8 up8 dn8 DVDD count patwin enable track_plate k=8

* comparator in reset on the array leg
XBCK cmpck 0 DVDD 0 sg13g2_buf_2
XBSEL cmpsel 0 DVDD 0 sg13g2_buf_1
XISEL cmpselb cmpsel DVDD 0 sg13g2_inv_1

.csparam supply={vdd}

.control
set num_threads=1
save xp xn avdd vinp vinn bootp bootn smpb smp
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 btp bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 btn
+ xsample.xbsp.ctop xsample.xbsp.cbot xsample.xbsp.gate xsample.xbsp.casc xsample.xbsp.late
+ xsample.xbsp.start xsample.xbsp.en xsample.xbsp.hold xsample.xbsp.enlate
+ xsample.xbsn.ctop xsample.xbsn.cbot xsample.xbsn.gate xsample.xbsn.casc xsample.xbsn.late
+ xsample.xbsn.start xsample.xbsn.en xsample.xbsn.hold xsample.xbsn.enlate
let stop = first + 40*frame
tran 0.2n $&stop 0 2n

* A stopped run leaves the measures below at stale values, so it prints nothing.
let reached = vecmax(time)
if reached lt stop - 1n
  echo "error: the transient stopped at $&reached s"
else
* samples
  let vx = v(xp) - v(xn)
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let at = first + $n*frame + reading
    meas tran value find vx at=$&at
    echo "sample_$n = $&value"
  end

* largest voltage over the whole run between the node pairs of the bootstrap's boost
* path, of the outputs of its delay and control gates, and of the input gates
* The inner nodes of the stacked control gates (between XNA1 and XNA2, XPB1 and XPB2,
* XNH1 and XNH2 and the other stacks) are not read. When both gates of a stack switch,
* its inner node is coupled beyond the rail, and at fast that puts more than AVDD + 0.1 V
* across XNA1, XPB2 and XNH1.
* The bulk is left out: a boosted NMOS has VIN + AVDD from gate to bulk, but across
* its inverted channel, so its oxide sees VIN + AVDD less the channel at VIN.
  let across = 0
  foreach side p n
    set s = xsample.xbs$side
    set boot = boot$side
    set vin = vin$side
* charge, boost and hold devices
    let across = max(across, vecmax(abs(v({$s}.ctop) - v($boot))))
    let across = max(across, vecmax(abs(v({$s}.ctop) - v(avdd))))
    let across = max(across, vecmax(abs(v($boot) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.gate) - v({$s}.ctop))))
    let across = max(across, vecmax(abs(v({$s}.gate) - v($boot))))
    let across = max(across, vecmax(abs(v({$s}.cbot) - v($boot))))
    let across = max(across, vecmax(abs(v({$s}.cbot) - v($vin))))
    let across = max(across, vecmax(abs(v($boot) - v($vin))))
    let across = max(across, vecmax(abs(v({$s}.cbot) - v({$s}.hold))))
    let across = max(across, vecmax(abs(v({$s}.cbot))))
    let across = max(across, vecmax(abs(v({$s}.gate) - v({$s}.en))))
    let across = max(across, vecmax(abs(v({$s}.gate) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.gate) - v({$s}.cbot))))
    let across = max(across, vecmax(abs(v({$s}.en) - v({$s}.cbot))))
    let across = max(across, vecmax(abs(v({$s}.casc) - v($boot))))
    let across = max(across, vecmax(abs(v({$s}.casc) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.casc) - v({$s}.hold))))
    let across = max(across, vecmax(abs(v({$s}.casc))))
* outputs of the delay and control gates
    let across = max(across, vecmax(abs(v({$s}.late) - v(smp))))
    let across = max(across, vecmax(abs(v({$s}.late) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.start) - v(smpb))))
    let across = max(across, vecmax(abs(v({$s}.start) - v({$s}.late))))
    let across = max(across, vecmax(abs(v({$s}.start) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.en) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.hold) - v({$s}.en))))
    let across = max(across, vecmax(abs(v({$s}.hold) - v(avdd))))
  end

* ENLATE's gates: the pull-down, the cascode's holder and HOLD's delay
  foreach side p n
    set s = xsample.xbs$side
    let across = max(across, vecmax(abs(v({$s}.enlate))))
    let across = max(across, vecmax(abs(v({$s}.enlate) - v(avdd))))
    let across = max(across, vecmax(abs(v({$s}.casc) - v({$s}.enlate))))
  end

* input gates
  let across = max(across, vecmax(abs(v(smpb) - v(vinp))))
  let across = max(across, vecmax(abs(v(smpb) - v(vinn))))
  foreach plate bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 btp
    let across = max(across, vecmax(abs(v($plate) - v(bootp))))
    let across = max(across, vecmax(abs(v($plate) - v(vinp))))
    let across = max(across, vecmax(abs(v($plate) - v(smpb))))
  end
  foreach plate bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 btn
    let across = max(across, vecmax(abs(v($plate) - v(bootn))))
    let across = max(across, vecmax(abs(v($plate) - v(vinn))))
    let across = max(across, vecmax(abs(v($plate) - v(smpb))))
  end
  let overdrive = across - supply
  let gate_bulk = max(vecmax(v(bootp)), vecmax(v(bootn))) - supply
  echo "overdrive_v = $&overdrive"
  echo "gate_bulk_over_avdd_v = $&gate_bulk"
end
.endc
.end
