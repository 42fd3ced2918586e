Horvan comparator trip points, latch memory, regeneration time and noise

.include benches/sources.inc
.include circuits/comparator.spice

.param tclk = 83.3333n
.param tfirst = 100n

* supplies and clock; the noise run sets the clock's DC value high, for an evaluation
xsup AVDD DVDD bench_supply
vclk clk_src 0 dc 0 pulse(0 {dvdd} {tfirst} 0.5n 0.5n 41.1667n {tclk})
rclk clk_src CLKIN 100
xbck CMPCK CLKIN DVDD 0 sg13g2_buf_2

* Cycle 0 presets a 0 through the integrator leg, cycle 1 reads the array leg,
* cycle 2 presets a 1 and cycle 3 reads again. CMPSEL moves just after each
* falling edge, so X has the whole low half to recover from the charge sharing.
vsel sel_src 0 pulse(0 {dvdd} {tfirst-tclk+45n} 0.5n 0.5n {tclk-0.5n} {2*tclk})
rsel sel_src SELIN 100
xbsel CMPSEL SELIN DVDD 0 sg13g2_buf_1
xisel CMPSELB SELIN DVDD 0 sg13g2_inv_1

* preset group, 1 for the pair of cycles that presets a 0
vgrp grp 0 pulse(0 1 {tfirst-tclk+45n} 1n 1n {2*tclk-1n} {4*tclk})

* integrator side forces the preset, IP above IN gives a 0
* The preset leaves IP and IN once CMPSEL falls, because in a conversion the OTA holds
* both at VCM. A difference left on the idle pair's gates reaches the array pair's
* decision through that pair's floating tail (0.86 mV for 100 mV at tt). With vpreset
* at 0 the integrator leg's own trip point is searched through vidiff.
vpreset preset 0 1
vidiff idiff 0 0
bip ip_src 0 v = 0.6 + 0.05*(2*v(grp) - 1)*v(preset)*v(sel_src)/{dvdd} + 0.5*v(idiff)
rip ip_src IP 1k
bin in_src 0 v = 0.6 - 0.05*(2*v(grp) - 1)*v(preset)*v(sel_src)/{dvdd} - 0.5*v(idiff)
rin in_src IN 1k

* array side, one level per preset group
vcen0 cen0 0 0
vcen1 cen1 0 0
bdiff diff 0 v = v(cen1) + (v(cen0) - v(cen1))*v(grp)
bxp xp_src 0 v = 0.6 + 0.5*v(diff)
rxp xp_src XP 2k noisy=0
bxn xn_src 0 v = 0.6 - 0.5*v(diff)
rxn xn_src XN 2k noisy=0

* array load
* The drive behind the 330 fF stands in for the bottom plates and adds no noise, so
* the noise below is the comparator's own.
cxp XP 0 330f
cxn XN 0 330f

* zero sources at the gates: vprobe carries the pulses that map the decision's
* sensitivity in time, vnoise is the input of the noise run
vprobe XP XPG dc 0 pulse(0 0 0 1p 1p 1p 1)
vnoise XN XNG dc 0 ac 1

xdut XPG XNG IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator

* first phase held for the noise run
* Each node is pulled to its level at DC through a 1 S source driven by its own voltage
* slowed to a time constant of 1e6 s, so the pull is open at every frequency of the noise
* run and the noiseless sources add nothing to it. vheld turns the pulls on for the held
* runs only; inductors in their place stalled the transient at the clock edge.
vheld held 0 0
vhdrain hdrain 0 0.9
vhout hout 0 {vdd}
ecopydp copydp 0 xdut.dp 0 1
rslowdp copydp slowdp 1g noisy=0
cslowdp slowdp 0 1m
bholddp xdut.dp 0 i = v(held)*(v(slowdp) - v(hdrain))
ecopydn copydn 0 xdut.dn 0 1
rslowdn copydn slowdn 1g noisy=0
cslowdn slowdn 0 1m
bholddn xdut.dn 0 i = v(held)*(v(slowdn) - v(hdrain))
ecopyop copyop 0 xdut.op 0 1
rslowop copyop slowop 1g noisy=0
cslowop slowop 0 1m
bholdop xdut.op 0 i = v(held)*(v(slowop) - v(hout))
ecopyon copyon 0 xdut.on 0 1
rslowon copyon slowon 1g noisy=0
cslowon slowon 0 1m
bholdon xdut.on 0 i = v(held)*(v(slowon) - v(hout))

* breakpoints each 40 ps through a decision, moved in only for the runs that map its
* sensitivity, where responses of a few uV must not depend on the step
vfine fine 0 pulse(0 1 1 1p 1p 19p 40p)
rfine fine 0 1k

* logic load, bridge input and wire estimate
xlq QL Q DVDD 0 sg13g2_buf_1
xlqb QBL QB DVDD 0 sg13g2_buf_1
cwq Q 0 5f
cwqb QB 0 5f

.control
set num_threads=1
save Q CMPCK DVDD xdut.op xdut.on

* halve the search interval 11 times, down to 31 uV
* Keep the 50 ps step limit. With 0.5 ns steps the fast corner showed a false
* 0.4 mV difference between the presets.
set lo0 = -0.032
set hi0 = 0.032
set lo1 = -0.032
set hi1 = 0.032
repeat 11
  let mid0 = ($lo0 + $hi0)/2
  let mid1 = ($lo1 + $hi1)/2
  alter vcen0 dc = mid0
  alter vcen1 dc = mid1
  tran 0.5n 400n 0 0.05n
  linearize
  let q0 = v(q)[floor((100n + 83.3333n + 38n)/0.5n)]
  let q1 = v(q)[floor((100n + 3*83.3333n + 38n)/0.5n)]
  if q0 > 0.5
    set lo0 = "$&mid0"
  else
    set hi0 = "$&mid0"
  end
  if q1 > 0.5
    set lo1 = "$&mid1"
  else
    set hi1 = "$&mid1"
  end
end

* report only when both searches stayed inside their range
let inside = ($lo0 gt -0.032) and ($hi0 lt 0.032) and ($lo1 gt -0.032) and ($hi1 lt 0.032)
if inside
  let trip0 = 1000*($lo0 + $hi0)/2
  let trip1 = 1000*($lo1 + $hi1)/2
  let difference = abs(trip0 - trip1)
  let offset = (trip0 + trip1)/2
  echo "trip_preset0_mv = $&trip0"
  echo "trip_preset1_mv = $&trip1"
  echo "trip_difference_mv = $&difference"
  echo "offset_mv = $&offset"
  echo "array_offset_mv = $&offset"
else
  echo trip point outside the search range
end

* preset-0 trip point down to 31 nV
* The runs stop after the first read. Their stimulus up to there is the search's,
* so the 31 uV interval found above still holds the trip point.
* Vectors that must outlive the runs below are made in the const plot.
setplot const
let lo = $lo0
let hi = $hi0
let mid = 0
let trip = 0
let clock_level = 0
let q_level = 0
repeat 10
  let mid = (lo + hi)/2
  alter vcen0 dc = mid
  tran 0.5n 225n 0 0.05n
  linearize
  let q0 = v(q)[floor((100n + 83.3333n + 38n)/0.5n)]
  if q0 gt 0.5
    let lo = mid
  else
    let hi = mid
  end
end
let trip = (lo + hi)/2

* regeneration: Q from 0 to 90 % after the CMPCK edge, 1 mV, 10 uV and 0.1 uV past the trip point
setplot const
let overdrive = vector(3)
let overdrive[0] = 1e-3
let overdrive[1] = 1e-5
let overdrive[2] = 1e-7
let resolve = vector(3)
foreach k 0 1 2
  alter vcen0 dc = trip - overdrive[$k]
  tran 0.5n 225n 0 0.05n
  meas tran dvdd_level find v(dvdd) at=150n
  let clock_level = dvdd_level/2
  let q_level = 0.9*dvdd_level
  meas tran clock_edge when v(cmpck)=$&clock_level rise=2
  meas tran q_edge when v(q)=$&q_level rise=1 from=150n
  let resolve[$k] = q_edge - clock_edge
end
let resolve_large = resolve[0]
let resolve_small = resolve[1]
let resolve_tiny = resolve[2]

* In the converter the logic takes Q on the falling CLK edge, 40.2 ns after CMPCK rises
* at the comparator at slow, because CMPCK comes through the logic and its buffer.
let tau = (resolve_tiny - resolve_small)/ln(100)
let unresolved = log10(1e-7) - (40n - resolve_tiny)/(tau*ln(10))
let resolve_1mv = resolve_large/1n
let resolve_10uv = resolve_small/1n
let resolve_100nv = resolve_tiny/1n
let tau_ps = tau/1p
echo "resolve_1mv_ns = $&resolve_1mv"
echo "resolve_10uv_ns = $&resolve_10uv"
echo "resolve_100nv_ns = $&resolve_100nv"
echo "regeneration_tau_ps = $&tau_ps"
echo "unresolved_input_log10_v = $&unresolved"

* integrator leg trip point, read in cycle 0, down to 31 uV
setplot const
alter vpreset dc = 0
alter vcen0 dc = 0
alter vcen1 dc = 0
let ilo = -0.032
let ihi = 0.032
let imid = 0
repeat 11
  setplot const
  let imid = (ilo + ihi)/2
  alter vidiff dc = imid
  tran 0.5n 140n 0 0.05n
  linearize
  let iq = v(q)[floor(138n/0.5n)]
  if iq gt 0.5
    let ilo = imid
  else
    let ihi = imid
  end
end
setplot const
let iinside = (ilo gt -0.032) and (ihi lt 0.032)
if iinside
  let integrator_offset = 1000*(ilo + ihi)/2
  echo "integrator_offset_mv = $&integrator_offset"
else
  echo integrator trip point outside the search range
end
alter vpreset dc = 1
alter vidiff dc = 0

* decision window
* An array-leg decision 50 uV past the trip point is run once as it is, once with 20 uV
* more, and once with a 20 uV pulse in each of 12 slots that tile the time from the clock
* edge to where OP and ON have parted by 20 mV. The responses there give the window w(t)
* by which the decision weighs its input, and T = (integral w)^2 / (integral w^2) is the
* length of the flat window with the same noise bandwidth. The integral of w comes from
* the 20 uV step, because w has a long low tail before the edge (TAILA keeps the last
* input while the tail is off) that the slots miss; it adds to that integral and hardly
* to the integral of w^2.
setplot const
alter @vsel[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter @vfine[pulse] = [ 0 1 99.5n 1p 1p 19p 40p ]
let store = vector(4)
let window = vector(12)
let base = trip + 50u
alter vcen0 dc = base
tran 0.5n 106n 0 0.05n
meas tran edge when v(cmpck)=$&clock_level rise=1
let split = abs(v(xdut.op) - v(xdut.on))
meas tran parted when split=20m rise=1
let split_signed = v(xdut.op) - v(xdut.on)
meas tran split_base find split_signed at=parted
set parted_at = "$&parted"
let run_end = parted + 0.2n
set end_at = "$&run_end"
let store[0] = edge
let store[1] = parted
let store[2] = split_base
setplot const
alter vcen0 dc = base + 20u
tran 0.5n $end_at 0 0.05n
let split_signed = v(xdut.op) - v(xdut.on)
meas tran split_dc find split_signed at=$parted_at
let store[3] = split_dc
setplot const
alter vcen0 dc = base
let gain = (store[3] - store[2])/20u
let start = store[0] - 0.1n
let slot = (store[1] - start)/12
let width = slot - 2p
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  setplot const
  let delay = start + $k*slot
  alter @vprobe[pulse] = [ 0 -20u $&delay 1p 1p $&width 1 ]
  tran 0.5n $end_at 0 0.05n
  let split_signed = v(xdut.op) - v(xdut.on)
  meas tran split_slot find split_signed at=$parted_at
  let window[$k] = (split_slot - store[2])/(20u*slot)
end
setplot const
let window_integral = mean(window)*12*slot
let window_square = mean(window*window)*12*slot
let integration_time = gain^2/window_square
let coverage = window_integral/gain
let integration_time_ns = integration_time/1n
echo "integration_time_ns = $&integration_time_ns"
echo "window_coverage = $&coverage"

* noise, an estimate from .noise
* The first phase is held with the tail on, CMPCK high and CMPSEL low. Its input-referred
* density, weighted by the window's |sin(pi f T)/(pi f T)|^2, is integrated from 1 kHz,
* below which flicker noise moves the trip point slower than a record of a thousand
* conversions and reads as offset.
alter @vprobe[pulse] = [ 0 0 0 1p 1p 1p 1 ]
alter @vfine[pulse] = [ 0 1 1 1p 1p 19p 40p ]
alter vcen0 dc = 0
alter vcen1 dc = 0
alter vclk dc = 2*clock_level
alter vheld dc = 1
save all
noise v(xdut.dp, xdut.dn) vnoise dec 20 1k 100g
setplot previous
let frequency_hz = real(frequency)
let phase = pi*frequency_hz*integration_time
let density = inoise_spectrum
let weighted = density*density*(sin(phase)/phase)^2
let points = length(weighted)
let area = 0.5*(weighted[0,points-2] + weighted[1,points-1])*(frequency_hz[1,points-1] - frequency_hz[0,points-2])
let variance = mean(area)*(points - 1)
let noise_value = 1000*sqrt(variance)
let white_nv = 1e9*density[100]
let covered = (coverage gt 0.6) and (coverage lt 1.2)
echo "density_100mhz_nv_rthz = $&white_nv"
if covered
  echo "noise_mv = $&noise_value"
else
  echo the slots missed part of the decision window
end
.endc
.end
