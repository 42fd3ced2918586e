Horvan comparator noise: the .noise estimate against a seeded transient decision curve

.include benches/sources.inc
.include circuits/comparator.spice

.param amplitude=0

xsup AVDD DVDD bench_supply

* decisions every 12 ns from 10 ns, array leg; the held runs set the clock's DC value high
vck ck_src 0 dc 0 pulse(0 {dvdd} 10n 0.5n 0.5n 5.5n 12n)
rck ck_src CKIN 100
xbck CMPCK CKIN DVDD 0 sg13g2_buf_2
xsel CMPSEL bench_level level=0
xselb CMPSELB bench_level level=1

* array inputs on the array's 330 fF through a drive that adds no noise
vx xs 0 0.6
vdiff xns xs dc 0
rxp xs XP 2k noisy=0
rxn xns XN 2k noisy=0
cxp XP 0 330f
cxn XN 0 330f
vip IP 0 0.6
vin IN 0 0.6

* zero sources at the gates: window probe, noise input, and the random sources of the curve
* Each random source holds a Gaussian value for 50 ps, which is white to about 5 GHz,
* far past the decision window's band.
vprobe XP XPG dc 0 pulse(0 0 0 1p 1p 1p 1)
vnoise XN XNG dc 0 ac 1
vrandp XPG XPR dc 0 trrandom(1 50p 0 {amplitude} 0)
vrandn XNG XNR dc 0 trrandom(1 50p 0 {amplitude} 0)
xcmp XPR XNR IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator
xlq QL Q DVDD 0 sg13g2_buf_1
xlqb QBL QB DVDD 0 sg13g2_buf_1

* first phase held for the noise run
* Each node is pulled to its level at DC through a 1 S source driven by its own voltage
* slowed to a time constant of 1e6 s, so the pull is open at every frequency of the noise
* run and the noiseless sources add nothing to it. vheld turns the pulls on for the held
* runs only; inductors in their place stalled the transient at the clock edge.
vheld held 0 0
vhdrain hdrain 0 0.9
vhout hout 0 {vdd}
ecopydp copydp 0 xcmp.dp 0 1
rslowdp copydp slowdp 1g noisy=0
cslowdp slowdp 0 1m
bholddp xcmp.dp 0 i = v(held)*(v(slowdp) - v(hdrain))
ecopydn copydn 0 xcmp.dn 0 1
rslowdn copydn slowdn 1g noisy=0
cslowdn slowdn 0 1m
bholddn xcmp.dn 0 i = v(held)*(v(slowdn) - v(hdrain))
ecopyop copyop 0 xcmp.op 0 1
rslowop copyop slowop 1g noisy=0
cslowop slowop 0 1m
bholdop xcmp.op 0 i = v(held)*(v(slowop) - v(hout))
ecopyon copyon 0 xcmp.on 0 1
rslowon copyon slowon 1g noisy=0
cslowon slowon 0 1m
bholdon xcmp.on 0 i = v(held)*(v(slowon) - v(hout))

.control
set num_threads=1
save cmpck avdd xcmp.op xcmp.on

* decision window, as in the comparator bench, in steps of at most 20 ps
setplot const
let store = vector(4)
let window = vector(12)
let level = vector(2)
alter vdiff dc = -50u
tran 0.5n 16n 0 0.02n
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
tran 0.5n $end_at 0 0.02n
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
  tran 0.5n $end_at 0 0.02n
  let split_signed = v(xcmp.op) - v(xcmp.on)
  meas tran split_slot find split_signed at=$parted_at
  let window[$k] = (split_slot - store[2])/(20u*slot)
end
setplot const
let window_integral = mean(window)*12*slot
let window_square = mean(window*window)*12*slot
let integration_time = gain^2/window_square
let integration_time_ns = integration_time/1n
let coverage = window_integral/gain
echo "integration_time_ns = $&integration_time_ns"
echo "window_coverage = $&coverage"

* held first phase: .noise with the per-device summary
alter @vprobe[pulse] = [ 0 0 0 1p 1p 1p 1 ]
alter vck dc = 2*level[0]
alter vheld dc = 1
alter vdiff dc = 0
save all
noise v(xcmp.dp, xcmp.dn) vnoise dec 20 1k 100g 1
print all
setplot previous
let frequency_hz = real(frequency)
let phase = pi*frequency_hz*integration_time
let density = inoise_spectrum
let weighted = density*density*(sin(phase)/phase)^2
let points = length(weighted)
let area = 0.5*(weighted[0,points-2] + weighted[1,points-1])*(frequency_hz[1,points-1] - frequency_hz[0,points-2])
let estimate = 1000*sqrt(mean(area)*(points - 1))
let white = density[100]
set white_value = "$&white"
set estimate_value = "$&estimate"
setplot const
let white_density = $white_value
let estimate_mv = $estimate_value
let white_nv = 1e9*white_density
echo "density_100mhz_nv_rthz = $&white_nv"
echo "noise_mv = $&estimate_mv"

* random sources
* The summary above names the array pair (XNAP, XNAN) for nearly all of the noise, so
* a source at each gate carries half of the white input-referred density. A held value
* of rms s for 50 ps has a density of 2 s^2 x 50 ps. The realized rms is measured and the
* amplitude scaled to it, because trrandom's Gaussian values come out below the rms asked.
let target = sqrt(white_density^2/2/(2*50p))
alterparam amplitude = $&target
reset
save vrandp#branch xpg xpr
tran 0.5n 200n 0 50p
let random = v(xpg) - v(xpr)
let realized = sqrt(mean(random*random))
set realized_value = "$&realized"
setplot const
let amplitude_set = target*target/$realized_value
let shown = 1e6*target
let shown_realized = 1e6*$realized_value
echo "random source: $&shown uV asked, $&shown_realized uV realized"
alterparam amplitude = $&amplitude_set
reset

* decision curve: 200 decisions at each of seven inputs from -3 to +3 estimates
let sigma_white = sqrt(white_density^2/(2*integration_time))
let inputs = vector(7)
let ones = vector(7)
let rms_store = vector(2)
foreach k 0 1 2 3 4 5 6
  setplot const
  let inputs[$k] = ($k - 3)*sigma_white
  alter vdiff dc = -inputs[$k]
  save q xpg xpr
  tran 0.5n 2410n 0 50p
  linearize
  let random = v(xpg) - v(xpr)
  let rms_store[0] = sqrt(mean(random*random))
  let count = 0
  let cycle = 0
  while cycle < 200
    let index = floor((10n + cycle*12n + 5.9n)/0.5n)
    if v(q)[index] gt 0.5
      let count = count + 1
    end
    let cycle = cycle + 1
  end
  let ones[$k] = count
  let shown = 1e6*inputs[$k]
  echo "curve: input $&shown uV, $&count ones"

end

* probit fit of the share of ones, P(1) = Phi((trip - input)/sigma), on the inputs that
* gave neither 0 nor 200 (Abramowitz and Stegun 26.2.23 for the inverse of Phi)
setplot const
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let used = 0
foreach k 0 1 2 3 4 5 6
  let share = ones[$k]/200
  if (share gt 0) and (share lt 1)
    let tail = share
    if share gt 0.5
      let tail = 1 - share
    end
    let t = sqrt(-2*ln(tail))
    let z = t - (2.515517 + 0.802853*t + 0.010328*t^2)/(1 + 1.432788*t + 0.189269*t^2 + 0.001308*t^3)
    if share lt 0.5
      let z = -z
    end
    let sum_x = sum_x + inputs[$k]
    let sum_y = sum_y + z
    let sum_xx = sum_xx + inputs[$k]^2
    let sum_xy = sum_xy + inputs[$k]*z
    let used = used + 1
  end
end
if used ge 3
  let slope = (used*sum_xy - sum_x*sum_y)/(used*sum_xx - sum_x^2)
  let fitted_mv = 1000/abs(slope)
  let source_rms = 1e6*rms_store[0]
  let injected_mv = 1000*rms_store[0]*sqrt(2*50p/integration_time)
  let ratio = fitted_mv/injected_mv
  echo "source_rms_uv = $&source_rms"
  echo "estimate_of_injected_mv = $&injected_mv"
  echo "fitted_sigma_mv = $&fitted_mv"
  echo "fitted_over_estimate = $&ratio"
else
  echo fewer than three inputs between 0 and 200 ones
end
.endc
.end
