Horvan model parameters: comparator held in its evaluation phase, for its offset and noise

.include header.spice
.include cells.spice
.include sources.inc

xsup AVDD DVDD bench_supply

* array inputs at 0.6 V with the difference on its own source, the integrator leg off
vxp XP 0 0.6
vdiff XN XP dc 0 ac 1
vip IP 0 0.6
vin IN 0 0.6
xsel CMPSEL bench_level level=0
xselb CMPSELB bench_level level=1
xck CMPCK bench_level level=1
xcmp XP XN IP IN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator

* The first phase of a decision, held: the tail conducts and the pair's drains sit
* where the latch has not yet turned on. The inductors fix that point at DC and are
* open at every frequency of the noise run, where the integration caps load the drains.
.param hold=0.9
vhdp hdp 0 {hold}
ldp xcmp.dp hdp 1e9
vhdn hdn 0 {hold}
ldn xcmp.dn hdn 1e9
vhop hop 0 {vdd}
lop xcmp.op hop 1e9
vhon hon 0 {vdd}
lon xcmp.on hon 1e9

.control
set num_threads=1
save i(ldp) i(ldn)

* offset from the pair's current difference and its slope
dc vdiff -1m 1m 2m
let split = i(ldp) - i(ldn)
let slope = (split[1] - split[0])/2m
let offset = -split[0]/slope - 1m
let gm = abs(slope)
echo "comparator_offset_raw_v = $&offset"
echo "comparator_gm_s = $&gm"

* input-referred density, white between 1 and 100 MHz
save all
noise v(xcmp.dp, xcmp.dn) vdiff dec 10 1meg 100meg
setplot noise1
let density = mean(inoise_spectrum)
echo "comparator_density_v_rthz = $&density"
.endc
.end
