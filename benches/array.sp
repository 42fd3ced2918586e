Horvan extracted array alone: differential weight of each capacitor, loaded as in the converter

.include benches/sources.inc
.include circuits/sampler.spice
.include circuits/comparator.spice
.include circuits/ota.spice
.include circuits/integrator.spice
.include circuits/cdac_switch.spice

xsupply avdd dvdd bench_supply
xrefs vrefp vrefn vcm bench_refs

* array, loaded by what horvan_adc hangs on X and A in a conversion
xarray xp ap xn an bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btp btn 0 cdac_array

* sampler
* Its bootstrap circuits hold, and every bottom plate is driven from its own source.
xsample vinp vinn bootp bootn xp ap xn an vcm smp smpb top topb avdd 0 sampler
xvin vinp vinn bench_input vin=0.6
xsmp smp bench_level level=0
xsmpb smpb bench_level level=1
xtop top bench_step t=10n from=1 to=0
xtopb topb bench_step t=10n from=0 to=1

* comparator on the array, in reset
xcmp xp xn osp osn cmpsel cmpselb cmpck cmpq cmpqb avdd 0 comparator
xcmpsel cmpsel bench_level level=0
xcmpselb cmpselb bench_level level=1
xcmpck cmpck bench_level level=0

* integrator off, SX open
xint xp xn osp osn vcm vrefp vrefn top topb sx sxb rup rdn irst irstb ten tenb clk avdd dvdd 0 integrator
xsx sx bench_level level=0
xsxb sxb bench_level level=1
xrup rup bench_level level=0
xrdn rdn bench_level level=0
xirst irst bench_level level=0
xirstb irstb bench_level level=1
xten ten bench_level level=0
xtenb tenb bench_level level=1
xclk clk bench_level level=0

* bottom-plate drivers
* Capacitor k steps by +swing on the P side and -swing on the N side in window k. In
* window 9 every plate that samples the input steps, the termination's too, which gives
* the input's own weight of 512 units. The swing is small so that the junctions on X and A
* stay at the VCM bias of a decision, and 250 ohm settles the 16 Cu plate to 1e-5 within
* the hold, since the weights need only the settled charge.
.param tfirst=15n window=8n hold=4n edge=0.2n swing=0.03
.param tall={tfirst+9*window}
.csparam tfirst={tfirst}
.csparam window={window}
.csparam hold={hold}
.subckt array_drive BOT at=0 again=0 sense=1
vbot src 0 pwl(0 0.6 {at} 0.6 {at+edge} {0.6+sense*swing} {at+hold} {0.6+sense*swing} {at+hold+edge} 0.6
+ {again} 0.6 {again+edge} {0.6+sense*swing} {again+hold} {0.6+sense*swing} {again+hold+edge} 0.6)
rbot src BOT 250
.ends array_drive
xdp0 bp0 array_drive at={tfirst+0*window} again={tall} sense=1
xdp1 bp1 array_drive at={tfirst+1*window} again={tall} sense=1
xdp2 bp2 array_drive at={tfirst+2*window} again={tall} sense=1
xdp3 bp3 array_drive at={tfirst+3*window} again={tall} sense=1
xdp4 bp4 array_drive at={tfirst+4*window} again={tall} sense=1
xdp5 bp5 array_drive at={tfirst+5*window} again={tall} sense=1
xdp6 bp6 array_drive at={tfirst+6*window} again={tall} sense=1
xdp7 bp7 array_drive at={tfirst+7*window} again={tall} sense=1
xdp8 bp8 array_drive at={tfirst+8*window} again={tall} sense=1
xdn0 bn0 array_drive at={tfirst+0*window} again={tall} sense=-1
xdn1 bn1 array_drive at={tfirst+1*window} again={tall} sense=-1
xdn2 bn2 array_drive at={tfirst+2*window} again={tall} sense=-1
xdn3 bn3 array_drive at={tfirst+3*window} again={tall} sense=-1
xdn4 bn4 array_drive at={tfirst+4*window} again={tall} sense=-1
xdn5 bn5 array_drive at={tfirst+5*window} again={tall} sense=-1
xdn6 bn6 array_drive at={tfirst+6*window} again={tall} sense=-1
xdn7 bn7 array_drive at={tfirst+7*window} again={tall} sense=-1
xdn8 bn8 array_drive at={tfirst+8*window} again={tall} sense=-1
xdtp btp array_drive at={tall} again={tall+window} sense=1
xdtn btn array_drive at={tall} again={tall+window} sense=-1

* The OTA is off, and its NMOS branches share a source that floats on leakage alone. At slow
* (-20 C) gmin stepping then fails and ngspice falls back to a transient operating point.
* 1 Tohm on every node lets gmin stepping finish; on X it leaks 0.6 pA, 0.1 uV in the run.
.option rshunt=1e12

.control
set num_threads=1
save xp xn
tran 0.1n 92n

* step of V(XP, XN) in each window, read just before the edge and just before the return
let vd = v(xp) - v(xn)
let steps = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let before_at = tfirst + $k*window - 0.1n
  let after_at = before_at + hold
  meas tran before find vd at=$&before_at
  meas tran after find vd at=$&after_at
  let steps[$k] = after - before
end

* weights in LSB of the input, which samples on 512 units
foreach k 0 1 2 3 4 5 6 7 8
  let weight = 512*steps[$k]/steps[9]
  echo "weight_$k = $&weight"
end
let full_step = steps[9]
echo "full_step_v = $&full_step"
.endc
.end
