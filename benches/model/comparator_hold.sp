Horvan model parameters: comparator held in its evaluation phase, for its offset and noise

.include header.spice
.include cells.spice
.include sources.inc

xsup AVDD DVDD bench_supply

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

* The first phase of a decision, held: the tail conducts and the pair's drains sit
* where the latch has not yet turned on. The inductors fix that point at DC and are
* open from 1 kHz up, where the integration caps load the drains. Their series
* resistors are 1 Tohm in the transients and 1 ohm for the held runs. Note that 1 GH
* inductors stopped the transient at the clock edge with a timestep too small.
.param hold=0.9
vhdrain hdrain 0 {hold}
vhout hout 0 {vdd}
ldp xcmp.dp hdp 1e3
rhdp hdp hdrain 1e12 noisy=0
ldn xcmp.dn hdn 1e3
rhdn hdn hdrain 1e12 noisy=0
lop xcmp.op hop 1e3
rhop hop hout 1e12 noisy=0
lon xcmp.on hon 1e3
rhon hon hout 1e12 noisy=0

.control
set num_threads=1
save cmpck avdd xcmp.op xcmp.on

* decision window, as in the comparator bench: a decision 50 uV off zero, once with 20 uV
* more, and once with a 20 uV pulse in each of 12 slots from the clock edge to where OP
* and ON have parted by 20 mV; T = (integral w)^2 / (integral w^2)
setplot const
let store = vector(4)
let window = vector(12)
let level = vector(2)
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
let store[0] = edge
let store[1] = parted
let store[2] = split_base
setplot const
alter vdiff dc = -70u
tran 0.5n 16n 0 0.05n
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
  tran 0.5n 16n 0 0.05n
  let split_signed = v(xcmp.op) - v(xcmp.on)
  meas tran split_slot find split_signed at=$parted_at
  let window[$k] = (split_slot - store[2])/(20u*slot)
end
setplot const
let window_integral = mean(window)*12*slot
let window_square = mean(window*window)*12*slot
let integration_time = window_integral^2/window_square
let coverage = window_integral/gain
let integration_time_ns = integration_time/1n
echo "comparator_window_ns = $&integration_time_ns"
echo "comparator_window_coverage = $&coverage"

* held first phase from here on
alter @vprobe[pulse] = [ 0 0 0 1p 1p 1p 1 ]
alter vck dc = 2*level[0]
alter @rhdp[resistance] = 1
alter @rhdn[resistance] = 1
alter @rhop[resistance] = 1
alter @rhon[resistance] = 1
save i(ldp) i(ldn)

* offset from the pair's current difference and its slope
dc vdiff -1m 1m 2m
let split = i(ldp) - i(ldn)
let slope = (split[1] - split[0])/2m
let offset = -split[0]/slope - 1m
let gm = abs(slope)
echo "comparator_offset_raw_v = $&offset"
echo "comparator_gm_s = $&gm"

* noise, an estimate from .noise: the input-referred density of the held stage weighted
* by the window's |sin(pi f T)/(pi f T)|^2, from 1 kHz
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
let covered = (coverage gt 0.8) and (coverage lt 1.2)
echo "comparator_density_v_rthz = $&white"
if covered
  echo "comparator_noise_v = $&noise_rms"
end
.endc
.end
