# Design failures

Each entry is a failure met while building Horvan, with its cause and the fix that went in.

## The logic saw extra clock edges and lost a conversion step

The first whole-converter run at tt with VIN = 0.75 V gave code 640 instead of 768, and one frame was 11 clocks long. A VCD from the RTL inside ngspice showed CLK going 0 to X to 1 at one edge, and Verilog counts both 0 to X and X to 1 as rising edges. The adc_bridge gives X whenever a time point falls between its two thresholds. The input bridges now have one threshold at half of DVDD.

## A 47-bit cosimulation port hung ngspice

With the state machine's outputs on one 47-bit port, ngspice sat at full CPU even for a 50 ns run. The Icarus shim of d_cosim passes at most 32 bits a port. The wrapper now splits the outputs into a 23-bit and a 24-bit port, with the bits in the same order.

## The cosimulation vectors were wired least significant bit first

The first top level listed din[0] and dout[0] first. The shim maps the first node to the most significant bit, so the clock drove CMPQ and reset never released. Both vectors are now listed from the most significant bit down.

## Logic outputs arrived 1 ns late

d_cosim has its own output delay, 1 ns by default, on top of the bridges. Every deck now gives the model delay=10p.

## The whole converter took 12 s of CPU a clock

The first conversion bench ran 3.4 minutes for 17 clocks. Half of that went into a failed operating point (the top plates float until the logic runs), and most of the rest into a transient step held small because XSPICE cuts trtol to 1 whenever A devices are present. The decks now start the transient with uic, since the logic holds reset for 20 ns while everything settles, and the options give xtrtol=7. The same conversion, 768 at VIN = 0.75 V, came out of both settings; the run took 66 s instead of 119 s.

## DOUT read as half DVDD

At the slow corner every conversion read as code 0, although the logic had 512 in its DOUT register. The digital nets between d_cosim and the output bridge were named dout0 to dout9, the same as the pins DOUT0 to DOUT9 once SPICE folds case, so the bit was driven both as an event net and as an analog net, and the pin sat at the bridge's unknown level. At tt the same fault passed by a rounding error. The digital nets are now named dcode0 to dcode9.

## Timestep too small at a comparator decision

At fast with VIN = 0.89 V, and in one mismatch sample of dc8 at tt, the transient stopped with a timestep of 1e-21 s about 1.3 ns after a CMPCK edge, while the StrongARM was regenerating. The input bridge put the CMPQ event 10 ps after the analog edge, inside the steps the solver was already cutting. With 100 ps of bridge delay the same run at fast finished and gave 1007 at 0.89 V, but dc8 still stopped the same way at tt (8.08 us) and in one slow mismatch sample (5.59 us). With 1 ns of bridge delay the CMPQ event lands after the latch has settled, and the dc8 run at tt that had stopped finished with a largest error of 0.31 LSB. Taking xtrtol back to 1 also let it finish, at twice the run time, so we kept xtrtol at 7 and the 1 ns delay. The d_cosim output delay went from 10 ps to 200 ps at the same time, so that outputs reach the analog side directly rather than through a truncated step.

## The shim reported a step back in time as an error

At fast every conversion printed "time reversal" errors from the Icarus shim, which void a run. ngspice steps back a few ps whenever it rejects a time point, and the shim reports any step back longer than one Verilog time unit, which was 1 ps. The RTL now runs with a 100 ps time unit.

## End codes one low at the slow corner

At slow, 0.31 V converted to 18 and 0.89 V to 1005, about 1.4 LSB from the ideal 17.07 and 1006.9. The top plates had not returned to VCM when TOP opened: X_P was still 1.05 mV low and X_N 0.07 mV high. At 1.08 V and -20 C both devices of the 1u/2u reset gate have under 0.5 V of drive at mid-rail, so the gate settled with a time constant near 13 ns against one clock of sampling. The X gates are now 3u/6u and the A gates 1.5u/3u, and the same run gave 17.

## The MSB test read 3.35 LSB at tt

mct_tran gave a transition of 3.35 LSB at tt, 2.32 LSB at slow and 1.38 LSB at fast, against an ideal 1 LSB, and the same 3.35 LSB at tt with two clocks between the test-mode steps. Leakage would have been worst at fast, so it was not the cause. Cycle by cycle the circuit was right: the array delivered 1.2 to 1.5 LSB and CsR 8.2 LSB, and the logic sent CsR to VREFN in 9 of the 16 cycles, while the bench counted 11 ones. The bench read the comparator's Q 5 ns after CMPCK fell. On a near-zero input (the first read of the reset integrator, and one read at 0.33 mV) the latch was still resolving at the edge where the logic captured it, and settled the other way a few ns later. With the 9 ones that the logic acted on, the same run gives 1.35 LSB. The bench now takes each decision from RDN in the cycle that it drives.

## Comparator trip points 0.42 mV apart at fast

The comparator bench first found the two preset trip points 0.42 mV apart at fast. The transient step, up to 0.5 ns, under-resolved the 1 ns integration phase of the StrongARM. The bench caps the step at 50 ps, and the difference fell inside the bench's 0.03 mV resolution.

## Both latch inputs rising together

Without integration capacitance the first phase of the StrongARM lasted 0.6 ns and both outputs dipped to 0.56 V, below the threshold of the output inverters, so S and R started to rise together. An integration capacitor on each internal node and weaker inverter PMOS keep the shared dip at 0.78 V against a 0.55 V threshold.

## 70 nA of comparator leakage in power-down

The first integration capacitors were NMOS gates, and the internal nodes sit at AVDD in power-down, so about 16 um2 of thin oxide leaked 70 nA at fast, 85 C. They are now cap_cmim units, and the comparator leaks 4.4 nA.

## Comparator offset sigma of 4 to 5 mV

The input pair's gates dip about 0.1 V when the tail turns on and recover through the mux gates during the decision, so the mux resistance mismatch read as offset (about 2 mV sigma with 1u/2u gates), and 0.2 um cross-coupled NMOS added 1.7 mV. Mux gates of 2u/4u and 0.4 um cross-coupled NMOS bring the sigma to 2.3 to 3 mV over 10 seeds at tt.

## The integrator reset loop latched at ground

The OTA bench found an operating point with every node at 0 V, and the slow start-up latched there. The unity-gain reset loop around an NMOS input pair has a second stable state at ground, reached when the VCM holds opened together with TEN. The holds now open on the reference's READY signal, once the bias is up, and ota_wakeup reports a failure when the output common mode ends more than 50 mV from VCM.

## OTA gain of 61 dB

Long NMOS devices in this kit have a low Early voltage (about 2.5 V at 2 um at tt, 0.55 V on the fast corner). The mirrors use 0.5 um devices and the input pair has 0.3 um cascodes, which gives 73 dB at tt and 66 dB at fast.

## OTA output common mode off by 30 to 95 mV

Charge injection in the switched-capacitor CMFB gave about 30 mV, and a 12 % current imbalance in the first stage, from drain-voltage mismatch in the mirrors, about 95 mV. Equal switch widths on the VCM side, larger CMFB capacitors, and cascoded load and CMFB mirrors bring the error to 5.5 mV at tt, -4.7 mV at slow and 3.5 mV at fast.

## IRST phase margin of 31 deg, then 42 deg at fast

A 54 kohm nulling resistor put a shelf in the loop gain and pushed the beta = 1 crossover to 84 MHz; 19 kohm fixed it at tt. At fast the bias current doubles and the crossover rises to about 61 MHz, where the higher poles do not follow, and the margin was 42 deg. A Miller capacitor 11 % larger (9.5 um square) and a longer nulling resistor give 51 deg at fast.

## OTA bench void at slow

The PH1 operating point diverged at slow, because with the reset open the summing nodes have only the bench's DC path and started too far from a solution. A nodeset at 0.6 V on the summing nodes and outputs fixes it, and the summing-node common mode now comes from the IRST operating point itself, as the real reset-then-hold sequence sets it.

## Input tracked too slowly near mid-rail at slow

At slow, dc8 read 1.54 LSB with 439 and 581 where 441.3 and 582.7 were due, and one of five mismatch samples read 2.02 LSB. A copy of the bench with the bottom plates saved showed the MSB plate still 4.5 mV short of a 0.5585 V input 2 ns before TOP opened, settling with a time constant near 22 ns, and X_P 0.59 mV away from X_N. The input passes two transmission gates in series, the sampler's input gate and each switch's CMBUS gate, and at 1.08 V and -20 C both devices of a gate sit at threshold near 0.55 V: a 1u/2u pair measured 74 kohm there and 3 kohm at 0.3 V. The sampler's input and CMBUS-to-VCM gates are now 12u/24u (4.8 kohm at 0.55 V), the CMBUS gates of the switches on capacitors 8 and 7 are four and two times the unit gate, and SMP and CMV are driven by kit buffers of size 4. The same case now leaves the plate 0.024 mV short and X_P 0.013 mV from X_N, and converts to 441 (ideal 441.17). dc8 at slow reads 0.42 LSB.

## Timestep too small again after the sampler grew

With the larger sampling gates, a scratch run at slow (0.31 V, then 0.5585 V) stopped with a timestep of 1e-21 s at 2.17 us, during a decision while the StrongARM was regenerating, the same signature as the earlier failure at a comparator decision. The circuit was healthy up to that point. A 1 Tohm shunt on every node (rshunt=1e12) let the same run finish, and so did abstol=1e-11, while maxord=2 and rseries did not. We kept the shunt, because it moves no figure: it adds 0.4 nA to the 68.9 nA of power-down current at fast, and it would discharge a floating top plate by 1.5 uV in a conversion.

## LSB array heavy on the first drawn array

The first extraction of the drawn array read every major-carrier transition of capacitors 4 to 8 near -1.1 LSB instead of +1 LSB, and array_linearity 2.5 to 2.9 LSB at every corner. The weights were right and the LSB array weighed about 14 % too much: the A top-plate stubs and spines faced X for 6.3 fF, which sits in parallel with the 16/15 Cu bridge, and the 41 fF from A to the substrate and the 3.3 fF between the two A nets did not make up for it. Shorter stubs and the two A spines 4 um apart brought the A-to-X wiring to 4.4 fF and A-to-A to 1.7 fF, and the bridge was sized on the extracted A node, 2.58 um square (10.4 fF) on both sides. The array bench now reads every transition within 0.04 LSB of 1 LSB at tt. The schematic array with this bridge and no wiring reads its LSB array about 9 % light, so every converter bench runs the extracted array.

## Array bench read its weights before the plates settled

With 1 kohm bottom-plate drives and a 3 ns hold, capacitor 8's transition was 0.11 LSB off. The bench now drives through 250 ohm and holds 4 ns, which agrees with a 20 ns hold within 1e-4 LSB.

## Capacitor 4 off the centre row

An early unit map placed capacitor 4's single unit one row above the centre, so a vertical gradient moved its weight. Every single unit (capacitors 0 and 4, the termination and the bridge) now sits on the centre row, where a vertical gradient leaves it alone and a horizontal one cancels between the P and N sides.

## Dummy stubs shorted X to AVSS

When the slot beside the X spine was narrowed, the rule that gave a dummy a stub only where the gap exceeded a pitch let dummies next to the slot grow stubs into the spine, which LVS reported as X shorted to AVSS and DRC as a TopMetal1 spacing error. A dummy now gets a stub only towards a plate exactly one pitch away.

## OTA offset samples with no working point

With the first-stage load bias drawn at 0.5 um2, 4 of the 10 fixed-seed offset samples latched with every node at ground in the integrator reset: in seed 5 the load-bias device ran 60 % away from the reference (1.32 uA against 0.82 uA), more than the 27 % share of the CMFB could absorb, so the first stage could not balance. The load-bias leg is now 2 um2 at the tail's 1 um length, and the CMFB steers 40 % of the load current. The input pair grew to 40 um2 a device, which brought the offset sigma over the same seeds from 1.59 mV to 1.12 mV.

## OTA reset-loop margin fell with the larger pair

The 40 um2 pair left 33 deg of phase margin in the beta = 1 reset loop at fast with the 9.5 um Miller capacitor, and the CMFB margin fell to 39 deg because a 1:1 mirror put its pole near the common-mode crossover. The first-stage currents were doubled, Cc grew to 14.4 um square with a 7.5 um rhigh nulling resistor, and the CMFB mirror diode runs at twice the share, giving 61 deg and 76 deg at fast.

## OTA bench void at slow and fast

The ota bench's common-mode solve divided by almost zero at fast, because at both trial values the summing-node aid overpowered a saturated OTA, and the operating point landed in the state with every node at ground. At slow the transient stopped at its first step because 1e15 H aid inductors stayed in the circuit, and the PH2 gain never fell to 0 dB, so the GBW measure failed. The reset operating point is now the circuit's own with a dead-zone start-up aid that the bench checks to carry under 1 nA, the aid inductors are 1 nH in the transient, and GBW is read from the gain at 1 MHz.

## Timestep too small on mismatch samples

Two of the five mismatch samples of dc8 at slow stopped with a timestep of 6e-21 s, and with the extracted array the nominal run at slow and one sample at fast did too. The log gave no trouble node, so the step was not cut by a Newton failure. A copy that saved every node up to the failure at fast showed nothing analog moving: it came 1 ns after a rising clock edge, when the clock reached the logic through its input bridge. The logic runs in Icarus under d_cosim, which cannot take back a time step. When the logic answers an input with an output due more than its delay parameter before the analog time point, d_cosim cuts the analog step back to that output with a temporary breakpoint, and that cut sometimes left a step below the minimum. A 1 fF cap on the comparator's inner stack nodes and a tighter abstol each cleared one case and moved the failure to another. With the logic's output delay at 1 ns instead of 200 ps, outputs are placed directly and the failing cases ran to the end. The 1 ns is a plausible clock-to-output delay for the logic and its output buffers, and every control moves by the same amount.

## Crossings run on the schematic array

The first run of the crossings read 2.4 to 3.4 LSB of code error at 0.31 and 0.89 V at the three crossings with a 1.08 V supply and either 85 C or bcs passives, where the sign-off corners read under 0.6 LSB. The sampled plates had settled to 0.01 mV, and on X the steps of capacitors 3 to 0 came out about 8 % short of half the step before, the signature of the schematic array, whose bridge is sized for the drawn A node. The crossings configuration had no layout entry for the array. With the extracted array, as in the sign-off configuration, every crossing reads within 0.57 LSB.

## The comparator's kick depended on the code

With capacitor 8 moved, the comparator's trip point at X sat 0.22 mV away from where it sat with every capacitor at VCM at tt, and -0.24 mV away at slow. In a copy of the kick bench with the gates, TAIL and the bottom plates saved, TAIL fell 0.57 V within 0.25 ns of the CMPCK edge, the input pair's gates drew about 15 fC from X, and X fell 33 mV on both sides. That common-mode kick is harmless while both arrays look alike, but the moved capacitor's bottom plate on the P side hangs on VREFP through a PMOS and the N side's on VREFN through an NMOS: they dipped 5.5 and 4.9 mV, which left 0.28 mV across X while the latch decided, and the sign turned at slow, where the NMOS has 0.78 V of drive. Wider reference switches changed the shift little, and a capacitor from CMPCK itself to each gate overshot at slow, because its charge arrived before TAIL fell. The comparator now makes NK from CMPCK through two inverters, so that it rises as TAIL falls, and a 2.2 um MIM capacitor from NK to each gate returns over half the charge; the shift is 0.043, 0.000 and 0.056 mV at tt, slow and fast.

## Timestep too small again after the comparator changed

With the kick neutralisation in the comparator, the clean-clone run of `make test` lost dc8 at slow (at 7.0 us) and conv at fast for 0.89 V (at 0.586 us) to a timestep of 6e-21 s, with no trouble node in the log. A copy of the conv deck with the comparator's nodes saved showed nothing analog moving at the failure, which came 2.4 ns after a rising clock edge with CMPCK low, so the comparator was not the cause: its new nodes had only moved the time points. The 1 ns output delay of the logic had hidden the d_cosim cut-back rather than removed it. d_cosim cuts an analog step back whenever the step ends more than its delay after the logic's output time, and the benches let steps grow to tens of nanoseconds between edges. Every converter bench now limits the transient step to 1 ns, the same as the delay, so no step can end more than the delay after an output and the cut-back never runs. Both failing runs then ran to the end (conv at fast for 0.89 V: code 1006, 0.43 LSB from ideal; dc8 at slow: 0.46 LSB), and the dc8 run at slow took 4.3 minutes, no longer than before.

## The model took the first test-mode decision the other way

The first agreement run read 76.3 mV against the 10 mV limit, all of it in cycle 2: the transistors' integrator stood at +43.3 mV and the model's at -33.0 mV, and from cycle 3 on the two agreed within 0.4 mV. The first decision of a measurement reads an integrator that the reset leaves at exactly zero (0.0000 mV on the transistors), so it is a tie, which the model broke towards 1 and the transistor comparator towards 0. A trip search on the nominal comparator's integrator leg puts its trip point 16 nV below zero at tt, so an exact zero reads 0. The model bench now runs that search at its corner (benches/model/comparator_trip.sp) and gives the nominal part the offset it finds, and the agreement reads 0.42 mV.

## Timestep too small with steps as long as the delay

With steps limited to exactly the 1 ns delay, the next clean-clone run lost mct_tran at fast to the same collapse, at 16.83 us, while CLK crossed the input bridge's threshold and nothing analog moved. Icarus keeps the logic's time in 100 ps steps, so the time that d_cosim gets back for an output can lie up to 100 ps before the input event that caused it, and a step of 1 ns could still end more than the delay after it. The logic's output delay is now 1.2 ns with steps of at most 1 ns. A copy of the failing deck with the 1.2 ns delay ran past the failure to 17 us.

## A test-mode decision turned over between two time points

After the logic's delay became 1.2 ns, the agreement at tt read 76.1 mV: the transistors' eighth test-mode decision, on -2.62 mV at the integrator, went the other way from the model's, so cycle 9 differed by two CsR steps. A copy of the deck with the comparator's nodes saved showed the integrator and the gates still at -2.62 mV when CMPCK rose, and DP falling ahead of DN as it should; 0.80 ns after the edge OP led ON by 43 mV in the right direction, and at the next time point, 0.23 ns later, ON led OP by 178 mV. The latch regenerates with a time constant near 50 ps at tt, and at reltol 1e-3 the error control had let the step grow to more than four of them, so the integration, not the circuit, turned the decision over. With the delay at 1 ns the steps had fallen differently and the decision had come out right by chance. The same deck at reltol 1e-4 still took steps of up to 0.13 ns while the latch regenerated, and with trtol at 1 a step of 0.24 ns at the start of the first decision's regeneration turned that decision, an exact tie, over. The benches that judge decisions now put a breakpoint each 0.15 ns from 2.6 to 5.75 ns after a rising clock edge, where the comparator regenerates at every corner, so those steps stay under 0.08 ns: conv and dc8 after every edge, and the MSB test after the one edge of each 16-clock cycle on which the test-mode decision comes, checking that all 17 decisions came there. With breakpoints after every edge, the integrator values agreed within 0.2 mV with a run at reltol 1e-4, and with the final window the agreement reads 0.38 mV. dc8 gives the same codes as before at tt and in four of its five mismatch samples; in sample 2 the fourth code moved from 439 to 438 (0.46 to 0.57 LSB after offset and gain), and a run of that sample at reltol 1e-5 with a breakpoint every 0.1 ns from 2.2 to 6.6 ns gives 438 too, so the earlier code was the integration's. A tighter chgtol, which makes the error control watch the latch's femtofarad nodes, cost 1.8 times the run time on the MSB test and 2.4 times on dc8. A first version put the breakpoints after every edge in every converter bench and took `make test` from 135 to 185 CPU-minutes, most of it in the MSB test, where only one edge in 16 brings a decision; the final placement takes it to 164 CPU-minutes (clean-clone run of 3ef88c1).

## The bootstrap boosted before the plates had moved

In the first bootstrap circuit the boost followed SMP by about 2 ns at tt, so BOOT rose to VIN + AVDD while the PMOS halves of the input gates had not yet brought a plate that the last code left at VREFN up to a high input, and the NMOS gate saw more than AVDD across it. The delay node now carries a 6.3 um MIM capacitor, discharged through four stacked 0.5 um NMOS, which puts the boost about 5 ns after SMP at tt and 9 ns at slow.

## The boost capacitor's bottom plate dipped below ground

As the boost capacitor shared its charge with BOOT at the start of a sample, its bottom plate, released from AVSS at the same moment, was pushed 0.09 to 0.12 V below AVSS, which took the track bench's largest device voltage 0.12 V over AVDD at tt. The bottom plate is now held about 0.3 ns longer (HOLD is a NAND of EN and a delayed EN), and the starting NMOS is smaller, so the charge shares over about 1 ns and the dip stays under 0.05 V.

## The bootstrap's cascode was overstressed as sampling ended

When SMP fell, the cascode's source dropped to AVSS in about 0.1 ns while BOOT still sat at VIN + AVDD, and the cascode saw 1.34 V at tt and 1.43 V at slow. Its source can only sit a threshold below AVDD, so it cannot protect the pull-down before BOOT has fallen. The pull-down now waits about 0.3 ns on a delayed EN, and a wider PMOS from the boost capacitor lets BOOT fall with the bottom plate first.

## Control edges kicked the bootstrap's gates beyond the rails

SMPB's fast edge pushed the bootstrap's START and EN nodes up to 0.1 V above AVDD and pulled HOLD below AVSS, and one NAND device saw 1.19 V at slow. The control gates were made smaller, which left their outputs less kick to pass on, and the figure at slow fell to 0.088 V over AVDD.

## Timestep too small as the boost started

The active bench stopped with a timestep of 6e-21 s at 5.298 us, just as START switched after a 0.6 ns step, with no analog node diverging in saved waveforms. A 1.6 um MIM capacitor on START slows its edge and the run completes. This is the same collapse of the step as in the notes above, moved rather than explained.

## The kick and leakage benches sampled from the operating point

comparator_kick and comparator_leakage started with SMP high at the DC solution, where the boost capacitor leaves BOOT undefined. Both now start in hold and raise SMP themselves, as the logic does.

## The logic testbench judged codes on exact code edges

After the mode-change logic went in, the testbench reported failures at inputs such as 0.225 V, exactly 192 LSB, where the model read 703 and the bench expected 704, and at inputs set in the middle of a frame, which were judged against the code already under way. The bench now converts at half-LSB points and skips a frame after it sets an input.

## A power-down case started no run

The first power-down case with the clock stopped raised TEST 30 ns after reset, before the first clock edge. The TEST synchroniser resets high, so a level present at the first edge counts as held through reset, and no run started; the deck's own check that TEN was high when EN fell stopped it. TEST now rises at 90 ns and EN at 200 ns.

## The held comparator found no operating point at slow

The model's comparator block held its latch in evaluation through 1 S pulls, each driven from a copy of its node through 1 Gohm into 1 mF. In CI one mismatch sample at slow found no DC operating point for the offset sweep, and the bench printed no offset. The solver saw a 1 nS branch beside each 1 S pull. The lag is now 1 ohm into 1e6 F, the same 1e6 s, and the sample converges at once (offset -1.92 mV). On another sample the offset, window and noise moved by under 0.3 %.

## The active bench stopped in a comparator decision

The active bench stopped at 3.004 us at tt with a timestep of 1.25e-21 s. Saved waveforms show the comparator regenerating on the array pair 3 to 4 ns after the clock edge, with OP and ON falling together, in steps of about 0.2 ns that grew until the step through the output's crossing collapsed. The active bench, unlike conv and dc8, had no short steps through its decisions. It now has the same bench_decision_steps source and runs through at tt (6.23 uA, 5.7 CPU-minutes). The leakage bench takes the same source in place of a step limit of 0.1 ns over the whole run, with the same droop within 0.001 LSB at fast in half the time. The kick bench did the same with a 0.5 ns limit: it read the same at tt, but at slow its search lost the trip point and at fast it read -0.276 mV where the 0.05 ns limit reads 0.028 mV, so the kick bench keeps its 0.05 ns limit.

## The bootstrap's cascode was overstressed when EN fell during the boost

With the track bench's EN fall swept across the boost, the cascode's source sat 0.48 V below AVDD at slow while BOOT rose to 1.80 V with VINP at 0.9 V, and the cascode saw AVDD + 0.098 V. A source node floating at AVDD less a threshold leaves no margin. A 0.3 um PMOS from AVDD now holds the source at AVDD while boosting, and the cascode's drain to source stays under AVDD - 0.29 V in the same frames.

## The cascode's source was lifted above AVDD as sampling ended

The first holding PMOS was gated by HOLD, so that it would turn off before the pull-down. Between the two the source floated, and HOLD's rising edge coupled it 0.15 V above AVDD through the PMOS's gate overlap, which put AVDD + 0.15 V across the pull-down at slow and AVDD + 0.14 V at tt. The PMOS now shares ENLATE with the pull-down, so the source is always driven.

## ENLATE was kicked beyond the rails

Once the track bench's device list took in ENLATE's gates (the pull-down, the cascode's holding PMOS and HOLD's delay), it read AVDD + 0.117 V at slow and AVDD + 0.106 V at tt from ENLATE to AVSS, at the first boost after power-up. EN's rising edge coupled the node above AVDD through the gates of its weak inverter, and EN's falling edge pulled it 0.1 V below AVSS at tt. The same kick had reached the pull-down's gate before, unmeasured. A 1.6 um MIM capacitor on ENLATE, as on START, brings the kick down to 0.06 V at slow.

## Timestep too small on the delay node with a 2 kohm source

Two copies of the track deck with a 2 kohm source stopped with a timestep of 2.5e-21 s on the P side's delay node, about 5 ns after SMP rose: at 2.58 us with the circuit before the cascode's holding PMOS (the source shorted by a switch after the sampling instant), and at 2.37 us with it. The step collapses where START starts to switch, as in the active bench above, and the bench's own 1 kohm source runs through at every corner. It is not fixed.

## The wakeup bench stopped in a comparator decision at fast

In the clean-clone run after the active bench's fix, the wakeup bench stopped at fast at 1.587 us with a timestep of 1.25e-21 s, 3.5 ns after a rising clock edge, where the first conversion's comparator regenerates. It had no short steps through its decisions either. It now has the bench_decision_steps source, as conv, dc8, active and the MSB test do.
