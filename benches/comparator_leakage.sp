Horvan comparator leakage: droop of X over a conversion at 0.31 V and at 0.89 V

.include benches/sources.inc
.include circuits/sampler.spice
.include circuits/cdac_switch.spice
.include circuits/cdac_array.spice
.include circuits/comparator.spice
.include benches/floating_x.inc

.param tclk=83.3333n
* mirror 0 converts 0.31 V to code 17, mirror 1 converts 0.89 V to code 1006
.param mirror=0
* fire 1 clocks the comparator ten times as the converter does; fire 0 holds it in reset
.param fire=1

* supplies, references and input
xsup AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs
xin VINP VINN bench_input vin={0.31 + 0.58*mirror}

* sampling at the converter's edges: SMP up, TOP off, SMP off, CMV up
* The bootstrap circuits hold at the operating point, because their capacitors would
* leave BOOT undefined there.
vsmp smp_src 0 pwl(0 0 1n 0 1.5n {dvdd} {tclk} {dvdd} {tclk + 0.5n} 0)
rsmp smp_src smpin 100
vcmv cmv_src 0 pwl(0 {dvdd} 1n {dvdd} 1.5n 0 {1.5*tclk} 0 {1.5*tclk + 0.5n} {dvdd})
rcmv cmv_src cmvin 100
xtop topin bench_step t={0.5*tclk} from=1 to=0
XBTOP top topin DVDD 0 sg13g2_buf_4
XITOP topb top DVDD 0 sg13g2_inv_4
XBSMP smp smpin DVDD 0 sg13g2_buf_4
XISMP smpb smp DVDD 0 sg13g2_inv_4
XBCMV cmv cmvin DVDD 0 sg13g2_buf_4
XICMV cmvb cmv DVDD 0 sg13g2_inv_4

* the bottom plates of code 17 (code 1006 swaps UP and DN), one capacitor on each
* falling clock edge from capacitor 8 down, as the logic moves them after each decision
xu8 up8in bench_step t={2.5*tclk} from=0 to={mirror}
xd8 dn8in bench_step t={2.5*tclk} from=0 to={1-mirror}
XBUP8 up8 up8in DVDD 0 sg13g2_buf_1
XBDN8 dn8 dn8in DVDD 0 sg13g2_buf_1
xu7 up7in bench_step t={3.5*tclk} from=0 to={mirror}
xd7 dn7in bench_step t={3.5*tclk} from=0 to={1-mirror}
XBUP7 up7 up7in DVDD 0 sg13g2_buf_1
XBDN7 dn7 dn7in DVDD 0 sg13g2_buf_1
xu6 up6in bench_step t={4.5*tclk} from=0 to={mirror}
xd6 dn6in bench_step t={4.5*tclk} from=0 to={1-mirror}
XBUP6 up6 up6in DVDD 0 sg13g2_buf_1
XBDN6 dn6 dn6in DVDD 0 sg13g2_buf_1
xu5 up5in bench_step t={5.5*tclk} from=0 to={mirror}
xd5 dn5in bench_step t={5.5*tclk} from=0 to={1-mirror}
XBUP5 up5 up5in DVDD 0 sg13g2_buf_1
XBDN5 dn5 dn5in DVDD 0 sg13g2_buf_1
xu4 up4in bench_step t={6.5*tclk} from=0 to={mirror}
xd4 dn4in bench_step t={6.5*tclk} from=0 to={1-mirror}
XBUP4 up4 up4in DVDD 0 sg13g2_buf_1
XBDN4 dn4 dn4in DVDD 0 sg13g2_buf_1
xu3 up3in bench_step t={7.5*tclk} from=0 to={1-mirror}
xd3 dn3in bench_step t={7.5*tclk} from=0 to={mirror}
XBUP3 up3 up3in DVDD 0 sg13g2_buf_1
XBDN3 dn3 dn3in DVDD 0 sg13g2_buf_1
xu2 up2in bench_step t={8.5*tclk} from=0 to={mirror}
xd2 dn2in bench_step t={8.5*tclk} from=0 to={1-mirror}
XBUP2 up2 up2in DVDD 0 sg13g2_buf_1
XBDN2 dn2 dn2in DVDD 0 sg13g2_buf_1
xu1 up1in bench_step t={9.5*tclk} from=0 to={mirror}
xd1 dn1in bench_step t={9.5*tclk} from=0 to={1-mirror}
XBUP1 up1 up1in DVDD 0 sg13g2_buf_1
XBDN1 dn1 dn1in DVDD 0 sg13g2_buf_1
xu0 up0in bench_step t={10.5*tclk} from=0 to={mirror}
xd0 dn0in bench_step t={10.5*tclk} from=0 to={1-mirror}
XBUP0 up0 up0in DVDD 0 sg13g2_buf_1
XBDN0 dn0 dn0in DVDD 0 sg13g2_buf_1

* ten decisions from the third rising edge, array leg selected throughout, so X sees
* the same gates in both runs and only the charge that leaks while deciding differs
vck ck_src 0 pulse(0 {fire*dvdd} {2*tclk} 0.5n 0.5n 41.1667n {tclk})
rck ck_src ckin 100
XBCK cmpck ckin DVDD 0 sg13g2_buf_2
XBSEL cmpsel 0 DVDD 0 sg13g2_buf_1
XISEL cmpselb cmpsel DVDD 0 sg13g2_inv_1
xsteps bench_decision_steps at={2*tclk}

.control
set num_threads=1
setplot const
let first = vector(4)
let last = vector(4)
let run = 0

* X_P - X_N just before the first and the tenth decision, for each input, with the
* comparator deciding (fire 1) and held in reset (fire 0)
foreach m 0 1
  foreach f 1 0
    alterparam mirror = $m
    alterparam fire = $f
    reset
    save xp xn
    tran 0.1n 925n 0 1n
    meas tran xp_first find v(xp) at=166.4n
    meas tran xn_first find v(xn) at=166.4n
    meas tran xp_last find v(xp) at=916.5n
    meas tran xn_last find v(xn) at=916.5n
    let const.first[const.run] = xp_first - xn_first
    let const.last[const.run] = xp_last - xn_last
    let const.run = const.run + 1
  end
end
setplot const

* X moves about 0.9 mV for each mV of input; the two inputs give the exact factor
let attenuation = abs(first[3] - first[1])/1.16
let lsb_x = attenuation*1.2/1024
let droop_low = (last[0] - last[1])/lsb_x
let droop_high = (last[2] - last[3])/lsb_x
let droop = max(abs(droop_low), abs(droop_high))
echo "attenuation = $&attenuation"
echo "droop_low_lsb = $&droop_low"
echo "droop_high_lsb = $&droop_high"
echo "droop_lsb = $&droop"
.endc
.end
