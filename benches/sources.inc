* Horvan bench sources: supplies, references, inputs and clock as a system drives them

* supplies through 1 ohm
.subckt bench_supply AVDD DVDD
vavdd avdd_src 0 {vdd}
ravdd avdd_src AVDD 1
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src DVDD 1
.ends bench_supply

* references and common mode through 100 ohm
.subckt bench_refs VREFP VREFN VCM
vrefp refp_src 0 0.9
rrefp refp_src VREFP 100
vrefn refn_src 0 0.3
rrefn refn_src VREFN 100
vvcm vcm_src 0 0.6
rvcm vcm_src VCM 100
.ends bench_refs

* differential input through 1 kohm, common mode 0.6 V
.subckt bench_input VINP VINN vin=0.6
vinp inp_src 0 {vin}
rinp inp_src VINP 1k
vinn inn_src 0 {1.2-vin}
rinn inn_src VINN 1k
.ends bench_input

* 12 MHz clock, 0.5 ns edges, through 100 ohm; it stops low after cycles periods, or runs on with 0
.subckt bench_clock CLK delay=0 cycles=0
vclk clk_src 0 pulse(0 {dvdd} {delay} 0.5n 0.5n 41.1667n 83.3333n {cycles})
rclk clk_src CLK 100
.ends bench_clock

* one logic level step at time t and back at time back, 0.5 ns edges, through 100 ohm
.subckt bench_step OUT t=0 from=0 to=1 back=1k
vstep step_src 0 pwl(0 {from*dvdd} {t} {from*dvdd} {t+0.5n} {to*dvdd} {back} {to*dvdd} {back+0.5n} {from*dvdd})
rstep step_src OUT 100
.ends bench_step

* a constant logic level through 100 ohm
.subckt bench_level OUT level=0
vlevel level_src 0 {level*dvdd}
rlevel level_src OUT 100
.ends bench_level

* time points through comparator decisions, on a node of their own
* The comparator fires about 2.7 ns after a rising edge of the bench clock (input
* bridge 1 ns, logic 1.5 ns), and its latch regenerates with a time constant of 20 ps at
* fast to 110 ps at slow (comparator bench). The transient's error control let the step
* grow past 0.2 ns there, and one such step at reltol 1e-3 turned a decision on 2.6 mV
* over. Every corner of this wave, each 0.15 ns from 2.9 ns after the clock edge at time
* at and again each period later, is a breakpoint, after which the step starts again at
* a tenth of the gap, so the regeneration runs in steps of at most 0.08 ns. The
* defaults put them after every clock edge.
.subckt bench_decision_steps period=83.3333n at=0
vsteps steps 0 pwl(0 0 2.90n 0 3.05n 1 3.20n 0 3.35n 1 3.50n 0 3.65n 1 3.80n 0 3.95n 1
+ 4.10n 0 4.25n 1 4.40n 0 4.55n 1 4.70n 0 4.85n 1 5.00n 0 5.15n 1 5.30n 0 5.45n 1
+ 5.60n 0 5.75n 1 5.90n 0 6.05n 1 {period} 0) r=0 td={at}
rsteps steps 0 1k
* A tied decision parts OP and ON by 0.5 V 4.9 ns after the edge at tt, so the steps run
* to 6.05 ns. At the bottom of the supply range it parts at 7.5 ns (slow, -20 C), and this
* source carries them on to 8.6 ns; at 1.2 V and above it starts after any run.
vlate late 0 pwl(0 0 6.20n 0 6.35n 1 6.50n 0 6.65n 1 6.80n 0 6.95n 1 7.10n 0 7.25n 1
+ 7.40n 0 7.55n 1 7.70n 0 7.85n 1 8.00n 0 8.15n 1 8.30n 0 8.45n 1 8.60n 0 {period} 0) r=0 td={vdd < 1.1 ? at : 1}
rlate late 0 1k
.ends bench_decision_steps
