Horvan model parameters: noise that the top plates hold as TOP opens, from .noise while tracking

.include header.spice
.include cells.spice
.include sources.inc

xsupply AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs
xvin VINP VINN bench_input vin=0.6

* tracking: SMP and TOP closed, CMBUS off VCM, every bottom plate on CMBUS
xsmp SMP bench_level level=1
xsmpb SMPB bench_level level=0
xcmv CMV bench_level level=0
xcmvb CMVB bench_level level=1
xtop TOP bench_level level=1
xtopb TOPB bench_level level=0
xsample VINP VINN CMBP CMBN XP AP XN AN VCM SMP SMPB CMV CMVB TOP TOPB AVDD 0 sampler
xarray XP AP XN AN CMBP CMBP CMBP CMBP CMBP CMBP CMBP CMBP CMBP
+ CMBN CMBN CMBN CMBN CMBN CMBN CMBN CMBN CMBN CMBP CMBN 0 cdac_array

* The charge that TOP freezes is that across the array, top plate against bottom plate,
* so the output is that voltage, differential.
bheld HELD 0 v = v(XP) - v(CMBP) - v(XN) + v(CMBN)

* .noise needs an input source with an AC value; only the output noise is used
vref nref 0 dc 0 ac 1
rref nref 0 1k

.control
set num_threads=1
noise v(HELD) vref dec 20 1 1t
setplot noise2
let value = onoise_total
echo "sampling_noise_v = $&value"
.endc
.end
