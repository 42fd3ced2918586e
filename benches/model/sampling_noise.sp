Horvan model parameters: noise that the top plates hold as TOP opens, from .noise while tracking

.include header.spice
.include cells.spice
.include sources.inc

xsupply AVDD DVDD bench_supply
xrefs VREFP VREFN VCM bench_refs
xvin VINP VINN bench_input vin=0.6

* tracking: SMP and TOP closed, every bottom plate on its own input gate, VCM gates open
xsmp SMP bench_level level=1
xsmpb SMPB bench_level level=0
xcmv CMV bench_level level=0
xcmvb CMVB bench_level level=1
xtop TOP bench_level level=1
xtopb TOPB bench_level level=0
xsample VINP VINN BOOTP BOOTN XP AP XN AN VCM SMP SMPB TOP TOPB AVDD 0 sampler

* .noise needs an operating point, and a bootstrap capacitor has none of its own, so each
* BOOT node is held where the track bench sees it while sampling: VIN plus 0.86 of AVDD.
vbootp BOOTP 0 {0.6 + 0.86*vdd}
vbootn BOOTN 0 {0.6 + 0.86*vdd}

xswp0 BP0 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswp1 BP1 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswp2 BP2 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswp3 BP3 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswp4 BP4 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswp5 BP5 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswp6 BP6 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswp7 BP7 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswp8 BP8 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=16
xswpt BTP 0 0 CMV CMVB VINP BOOTP SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswn0 BN0 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswn1 BN1 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswn2 BN2 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswn3 BN3 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswn4 BN4 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xswn5 BN5 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=2
xswn6 BN6 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=4
xswn7 BN7 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=8
xswn8 BN8 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=16
xswnt BTN 0 0 CMV CMVB VINN BOOTN SMPB VREFP VREFN VCM AVDD 0 cdac_switch units=1
xarray XP AP XN AN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BTP BTN 0 cdac_array

* The charge that TOP freezes on X is that across the X capacitors, top plate against
* bottom plate, so the output is that voltage, weighted by the capacitors and differential.
bheld HELD 0 v = (16*(v(XP) - v(BP8)) + 8*(v(XP) - v(BP7)) + 4*(v(XP) - v(BP6)) + 2*(v(XP) - v(BP5))
+ + v(XP) - v(BP4) - 16*(v(XN) - v(BN8)) - 8*(v(XN) - v(BN7)) - 4*(v(XN) - v(BN6)) - 2*(v(XN) - v(BN5))
+ - v(XN) + v(BN4))/31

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
