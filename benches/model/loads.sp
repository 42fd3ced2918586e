Horvan model parameters: what the sampler, comparator and integrator hang on X and A in a conversion

.include header.spice
.include cells.spice
.include sources.inc

xsupply AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs
xvin VINP VINN bench_input vin=0.6

* decision phase: TOP and SMP open, the bootstrap circuits holding, comparator in reset, OTA off
xsmp SMP bench_level level=0
xsmpb SMPB bench_level level=1
xtop TOP bench_level level=0
xtopb TOPB bench_level level=1
xsample VINP VINN BOOTP BOOTN XP AP XN AN VCM SMP SMPB TOP TOPB AVDD 0 sampler
xcmpsel CMPSEL bench_level level=0
xcmpselb CMPSELB bench_level level=1
xcmpck CMPCK bench_level level=0
xcmp XP XN OSP OSN CMPSEL CMPSELB CMPCK Q QB AVDD 0 comparator
xsx SX bench_level level=0
xsxb SXB bench_level level=1
xrup RUP bench_level level=0
xrdn RDN bench_level level=0
xirst IRST bench_level level=0
xirstb IRSTB bench_level level=1
xten TEN bench_level level=0
xtenb TENB bench_level level=1
xclk CLK bench_level level=0
xint XP XN OSP OSN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK AVDD DVDD 0 integrator

* X and A held at VCM, driven differentially one pair at a time
.param onx=1 ona=0
vxp XP 0 dc 0.6 ac {onx}
vxn XN 0 dc 0.6 ac {onx} 180
vap AP 0 dc 0.6 ac {ona}
van AN 0 dc 0.6 ac {ona} 180

.control
set num_threads=1
ac lin 1 1meg 1meg
let cx = -imag(i(vxp))/(2*pi*1e6)
set x_load = "$&cx"
alterparam onx=0
alterparam ona=1
reset
ac lin 1 1meg 1meg
let ca = -imag(i(vap))/(2*pi*1e6)
echo "x_load_f = $x_load"
echo "a_load_f = $&ca"
.endc
.end
