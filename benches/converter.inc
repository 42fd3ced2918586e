* Horvan converter bench: supplies, references, clock, reset, controls and pin loads
.include benches/sources.inc
.include circuits/horvan_adc.spice

xsupply avdd dvdd bench_supply
xrefs vrefp vrefn vcm bench_refs
xclock clk bench_clock cycles={clock_cycles}
xreset rst_n bench_step t=20n from=0 to=1

* enable, test request and measurement select; decks override the defaults
.param enable_at=100n enable_until=1k test_at=200n test_to=0 tsel=15 clock_cycles=0
xenable en bench_step t={enable_at} from=0 to=1 back={enable_until}
xtest test bench_step t={test_at} from=0 to={test_to}
xtsel3 tsel3 bench_level level={floor(tsel/8)}
xtsel2 tsel2 bench_level level={floor(tsel/4) - 2*floor(tsel/8)}
xtsel1 tsel1 bench_level level={floor(tsel/2) - 2*floor(tsel/4)}
xtsel0 tsel0 bench_level level={tsel - 2*floor(tsel/2)}

* output pin loads
cdout9 dout9 0 5f
cdout8 dout8 0 5f
cdout7 dout7 0 5f
cdout6 dout6 0 5f
cdout5 dout5 0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cvalid valid 0 5f
ctidx3 tidx3 0 5f
ctidx2 tidx2 0 5f
ctidx1 tidx1 0 5f
ctidx0 tidx0 0 5f
ctdone tdone 0 5f
