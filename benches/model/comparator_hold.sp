Horvan model parameters: comparator held in its evaluation phase, for its offset and noise

.include header.spice
.include cells.spice
.include sources.inc

xsup AVDD DVDD bench_supply

* offset_only 1 runs the held offset alone, for the mismatch seeds
.param offset_only=0
.csparam offset_only={offset_only}

* one decision at 10 ns; the held runs set the clock's DC value high, for an evaluation
vck ck_src 0 dc 0 pwl(0 0 10n 0 10.5n {dvdd})
rck ck_src CKIN 100
xbck CMPCK CKIN DVDD 0 sg13g2_buf_2
xsel CMPSEL bench_level level=0
xselb CMPSELB bench_level level=1

* array inputs at 0.6 V on the array's 330 fF, with the difference on its own source
* and a drive that adds no noise; the integrator leg is off
vx xs 0 0.6
vdiff xns xs dc 0
rxp xs XP 2k noisy=0
rxn xns XN 2k noisy=0
cxp XP 0 330f
cxn XN 0 330f
vip IP 0 0.6
vin IN 0 0.6

* zero sources at the gates, for the window's probe pulses and the noise run's input
vprobe XP XPG dc 0 pulse(0 0 0 1p 1p 1p 1)
vnoise XN XNG dc 0 ac 1
xcmp XPG XNG IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator

* breakpoints each 40 ps through the decision
vfine fine 0 pulse(0 1 9.5n 1p 1p 19p 40p)
rfine fine 0 1k

* first phase held for the noise run
* Each node is pulled to its level at DC through a 1 S source driven by its own voltage
* slowed to a time constant of 1e6 s, so the pull is open at every frequency of the noise
* run and the noiseless sources add nothing to it. vheld turns the pulls on for the held
* runs only; inductors in their place stalled the transient at the clock edge.
* The lag is 1 ohm into 1e6 F. With 1 Gohm into 1 mF, a 1 nS branch beside the 1 S pull,
* one mismatch sample at slow found no DC operating point.
vheld held 0 0
vhdrain hdrain 0 0.9
vhout hout 0 {vdd}
ecopydp copydp 0 xcmp.dp 0 1
rslowdp copydp slowdp 1 noisy=0
cslowdp slowdp 0 1e6
bholddp xcmp.dp 0 i = v(held)*(v(slowdp) - v(hdrain))
ecopydn copydn 0 xcmp.dn 0 1
rslowdn copydn slowdn 1 noisy=0
cslowdn slowdn 0 1e6
bholddn xcmp.dn 0 i = v(held)*(v(slowdn) - v(hdrain))
ecopyop copyop 0 xcmp.op 0 1
rslowop copyop slowop 1 noisy=0
cslowop slowop 0 1e6
bholdop xcmp.op 0 i = v(held)*(v(slowop) - v(hout))
ecopyon copyon 0 xcmp.on 0 1
rslowon copyon slowon 1 noisy=0
cslowon slowon 0 1e6
bholdon xcmp.on 0 i = v(held)*(v(slowon) - v(hout))

.control
set num_threads=1
save cmpck avdd xcmp.op xcmp.on

* decision window, as in the comparator bench: a decision 50 uV off zero, once with 20 uV
* more, and once with a 20 uV pulse in each of 12 slots from the clock edge to where OP
* and ON have parted by 20 mV; T = (integral w)^2 / (integral w^2), the first integral
* from the 20 uV step
setplot const
let level = vector(2)
if offset_only
  op
  let const.level[0] = v(avdd)/2
  setplot const
else
let store = vector(4)
let window = vector(12)
alter vdiff dc = -50u
tran 0.5n 16n 0 0.05n
meas tran supply find v(avdd) at=9n
let level[0] = supply/2
let clock_level = supply/2
meas tran edge when v(cmpck)=$&clock_level rise=1
let split = abs(v(xcmp.op) - v(xcmp.on))
meas tran parted when split=20m rise=1
let split_signed = v(xcmp.op) - v(xcmp.on)
meas tran split_base find split_signed at=parted
set parted_at = "$&parted"
let run_end = parted + 0.2n
set end_at = "$&run_end"
let store[0] = edge
let store[1] = parted
let store[2] = split_base
setplot const
alter vdiff dc = -70u
tran 0.5n $end_at 0 0.05n
let split_signed = v(xcmp.op) - v(xcmp.on)
meas tran split_dc find split_signed at=$parted_at
let store[3] = split_dc
setplot const
alter vdiff dc = -50u
let gain = (store[3] - store[2])/20u
let start = store[0] - 0.1n
let slot = (store[1] - start)/12
let width = slot - 2p
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  setplot const
  let delay = start + $k*slot
  alter @vprobe[pulse] = [ 0 -20u $&delay 1p 1p $&width 1 ]
  tran 0.5n $end_at 0 0.05n
  let split_signed = v(xcmp.op) - v(xcmp.on)
  meas tran split_slot find split_signed at=$parted_at
  let window[$k] = (split_slot - store[2])/(20u*slot)
end
setplot const
let window_integral = mean(window)*12*slot
let window_square = mean(window*window)*12*slot
let integration_time = gain^2/window_square
let coverage = window_integral/gain
let integration_time_ns = integration_time/1n
echo "comparator_window_ns = $&integration_time_ns"
echo "comparator_window_coverage = $&coverage"
end

* held first phase from here on
alter @vprobe[pulse] = [ 0 0 0 1p 1p 1p 1 ]
alter vck dc = 2*level[0]
alter vheld dc = 1
save xcmp.dp xcmp.dn

* offset from the pair's current difference and its slope; the pulls are 1 S, so the
* drains' difference in volts is the current difference in amps
dc vdiff -1m 1m 2m
let split = v(xcmp.dp) - v(xcmp.dn)
let slope = (split[1] - split[0])/2m
let offset = -split[0]/slope - 1m
let gm = abs(slope)
echo "comparator_offset_raw_v = $&offset"
echo "comparator_gm_s = $&gm"

* noise, an estimate from .noise: the input-referred density of the held stage weighted
* by the window's |sin(pi f T)/(pi f T)|^2, from 1 kHz
if offset_only = 0
alter vdiff dc = 0
save all
noise v(xcmp.dp, xcmp.dn) vnoise dec 20 1k 100g
setplot previous
let frequency_hz = real(frequency)
let phase = pi*frequency_hz*integration_time
let density = inoise_spectrum
let weighted = density*density*(sin(phase)/phase)^2
let points = length(weighted)
let area = 0.5*(weighted[0,points-2] + weighted[1,points-1])*(frequency_hz[1,points-1] - frequency_hz[0,points-2])
let variance = mean(area)*(points - 1)
let noise_rms = sqrt(variance)
let white = density[100]
let covered = (coverage gt 0.6) and (coverage lt 1.2)
echo "comparator_density_v_rthz = $&white"
if covered
  echo "comparator_noise_v = $&noise_rms"
end
end
.endc
.end
