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

* 12 MHz clock, 0.5 ns edges, through 100 ohm
.subckt bench_clock CLK delay=0
vclk clk_src 0 pulse(0 {dvdd} {delay} 0.5n 0.5n 41.1667n 83.3333n)
rclk clk_src CLK 100
.ends bench_clock

* one logic level step at a given time, 0.5 ns edge, through 100 ohm
.subckt bench_step OUT t=0 from=0 to=1
vstep step_src 0 pwl(0 {from*dvdd} {t} {from*dvdd} {t+0.5n} {to*dvdd})
rstep step_src OUT 100
.ends bench_step

* a constant logic level through 100 ohm
.subckt bench_level OUT level=0
vlevel level_src 0 {level*dvdd}
rlevel level_src OUT 100
.ends bench_level
