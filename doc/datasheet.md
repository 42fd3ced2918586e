# Horvan datasheet

Horvan is a 10-bit, 1 MS/s differential SAR ADC with Vcm-based switching, for IHP SG13G2. Its input spans ±0.6 V differential around a 0.6 V common mode, so 1 LSB is 1.172 mV differential. The converter also contains its own static-linearity test: one pin starts ten reduced-code measurements, which a script turns into DNL and INL for every code.

Every figure here was run in ngspice 45 on the kit's models through `signoff sim` or `signoff run`, and the command is given with each table. The capacitor array is drawn (layout/cdac_array.py) and every converter bench simulates it as extracted by the sign-off's Magic extraction, with capacitance only. The other blocks are simulated from their schematics.

This revision samples through a bootstrapped gate on every bottom plate and has a comparator with two input pairs. Its figures come from the run of `make test` on a clean clone of commit d99dbc7, whose results the README gives. A figure marked as one of the earlier revision comes from a run made before the bootstrapped front end and the two-pair comparator, on the commit named beside it, and no figure of this revision has been recorded in its place.

## Ports

| Port | Direction | Function |
|---|---|---|
| AVDD | supply | analog supply, 1.08 to 1.32 V |
| DVDD | supply | logic supply, from the same rail as AVDD (see below) |
| AVSS, DVSS | supply | ground (node 0 in the benches) |
| VINP, VINN | input | differential input, each 0.3 to 0.9 V, common mode 0.6 V |
| VREFP, VREFN, VCM | input | 0.9, 0.3 and 0.6 V from the system |
| CLK | input | 12 MHz |
| RST_N | input | asynchronous reset, active low. Hold RST_N or EN low until AVDD and DVDD are within range: the logic has no power-on reset, and a measurement that starts while the supplies ramp can leave the OTA's outputs at ground for that whole run |
| EN | input | high converts continuously; low resets the sequencer and powers every analog block down at once, with or without CLK. A conversion cut by EN gives no VALID, and a measurement cut by EN runs again from its start |
| TEST | input | a rising edge starts the measurements that TSEL selects; an edge while EN is low, any number of clocks before EN rises, is kept, and one edge during a run is queued behind it (a further one is dropped). CLK must run while TEST is high for the edge to be seen |
| TSEL[3:0] | input | 15 runs all ten measurements in order, 0 to 9 runs that one alone, 10 to 14 start nothing and leave TDONE as it was |
| DOUT[9:0] | output | conversion code, or in test mode the count on DOUT[7:0] with DOUT[9:8] at 0 |
| VALID | output | high for one CLK period when DOUT is new |
| TIDX[3:0] | output | measurement on DOUT (0 to 8 capacitor, 9 offset), 15 whenever DOUT holds a conversion code |
| TDONE | output | high after the last measurement that TSEL selected when no run is queued, until the next TEST edge, EN low or reset |

AVDD and DVDD should come from the same rail. In power-down, the controls that stay high (TOP, CMV and the OTA's off signal) only drive transmission gates and power-down switches, so a DVDD up to 0.24 V below AVDD costs a few nA (see Power-down). No level shifter sits between the two domains.

## Conversion

The input is sampled on the bottom plates of both arrays while the top plates sit at VCM. Each bottom plate, the termination's too, takes its side's input through its own transmission gate, whose NMOS gate a bootstrap circuit holds at VIN + AVDD while SMP is high, so the gate's resistance hardly moves with the input. The PMOS halves close first and the boost follows about 5 ns later (9 ns at slow), so that no gate at VIN + AVDD faces a plate that the last code left at VREFN. After sampling, each plate reaches VCM through its own gate. The first decision needs no capacitor. Each later decision moves one capacitor a side from VCM to VREFP or VREFN, mirrored on the other side, from the 16 Cu capacitor down to the 1 Cu capacitor of the LSB array, and the tenth decision gives bit 0. A decision of 1 means that the P-side top plate is below the N-side one.

Each conversion takes twelve clock periods. The logic uses both clock edges, so that the array settles in the low half of each period and the comparator decides in the high half. With fN and rN the falling and rising edges of period N:

| Edge | Action |
|---|---|
| f0 | bottom plates leave their references and VCM, SMP and TOP close and the plates track the input; the previous code goes out on DOUT with VALID |
| f1 | TOP opens: the sample is taken |
| r2 | SMP opens |
| f2 | the bottom plates return to VCM |
| r3 to r12 | the comparator decides bits 9 to 0, one a period |
| f3 to f11 | each decision moves the capacitor of the next bit |

TOP opens before SMP and the VCM gates close last, each on its own edge, so the sampled charge does not depend on the input or on the order in which buffers happen to switch. After EN rises the logic takes two clocks to synchronise it, and the first code comes 14 clocks after EN.

### What the source sees

Each input sees 32 Cu of bottom plates while SMP is high, about 340 fF at tt (10.56 fF a unit) plus the input gates' junctions and about 14 fF of line, and the plates track it with a time constant of about 0.77 ns through the benches' 1 kohm source (tracking.sp in the model bench). At the start of each sample the plates come from the last code's references, so the source must deliver that charge within the first part of the 83 ns window. The benches drive the converter as a system would: VINP and VINN through 1 kohm each, VREFP, VREFN and VCM through 100 ohm each, digital inputs through 100 ohm with 0.5 ns edges, and the supplies through 1 ohm. Figures for other source impedances have not been run.

## Test mode

In test mode the array is the input capacitor of a first-order incremental converter. The OTA with its feedback capacitors Cf (8 Cu a side) integrates the charge that the array delivers, CsR (half a unit a side) subtracts 8 LSB or adds 8 LSB of charge each cycle according to the last decision, and the SAR comparator reads the integrator output. Each measurement resets the integrator for 64 clocks, which outlast the OTA's 5 us start-up limit (TEN powers the OTA up with the first reset), and then runs 256 cycles of 16 clocks, at 750 kHz. A run of all ten measurements (TSEL 15) takes 10 x 260 x 16 = 41,600 clocks, 3.47 ms at 12 MHz, from the first clock after TEST is seen.

Measurement k (0 to 8) puts capacitor k of the P side at VREFP and every lower capacitor at VREFN while the rest stay at VCM, with the N side mirrored, so the array delivers the charge of the major-carrier transition of bit k, ideally 1 LSB. Measurement 9 leaves every capacitor at VCM and gives the offset. One cycle runs as follows, one step a rising clock edge:

| Step | Action |
|---|---|
| PH1 | TOP holds X and CsR's top plate at VCM, the bottom plates sit at VCM; in the last clock of PH1 the comparator reads the integrator |
| 1 | TOP opens |
| 2 | the pattern is applied, and CsR's bottom plate moves to VREFN if the last decision was 1, to VREFP if it was 0 (N side mirrored) |
| 3 | SX joins X and CsR's top plate to the summing node, for 4 clocks |
| 4 | SX opens |
| 5 | the pattern and CsR return to VCM |
| 6 | TOP closes and PH1 begins |

A decision of 1 means that positive charge has built up on the P side. It is counted, and it sends the P-side CsR to VREFN in the next cycle, the opposite of what a 1 does to the array. The count of ones over 256 cycles goes to DOUT[7:0] with VALID and the measurement's number on TIDX. Count 128 is a transition of 0 LSB, and each count is 1/16 LSB, so an ideal transition of 1 LSB reads 144. The counter saturates at 255, and the reconstruction treats 0 and 255 as out of range. The transition of capacitor k is (count_k - count_9)/16 LSB.

Each step has its own clock edge because the MSB transition is a 1/256 difference of two charges of 16 Cu times 0.3 V, so a pattern that moves while SX or TOP still conducts costs several LSB. The logic can be built with two clocks between the steps (STEP_GAP = 2) to check that the result does not depend on the spacing.

## Capacitor array

Each side holds 16, 8, 4, 2 and 1 Cu on X (capacitors 8 to 4), 8, 4, 2 and 1 Cu on A (capacitors 3 to 0), a 1 Cu termination on A and the bridge between A and X. The unit is a 2.6 um square MIM capacitor. Both sides sit in a 7 by 7 grid each, with every capacitor of two or more units placed point-symmetric about its side's centre and the single units (capacitors 0 and 4, the termination and the bridge) on the centre row, so that a linear gradient in either direction leaves every weight unchanged. The sides are mirrored about the array's axis with their A and X routing alike, and a ring of 48 dummies surrounds them. The layout is 14,503 um2.

![Capacitor array layout](cdac_array.png)

The bridge is not 16/15 Cu. The drawn A node carries 41 fF to ground and the substrate, 1.7 fF to the other side's A and 4.4 fF to X, which sits in parallel with the bridge, so the bridge was sized on the extracted netlist at 2.58 um square (10.4 fF). The schematic with this bridge and no wiring reads its LSB array about 9 % light, which is why the converter benches use the extracted array.

The array bench (`signoff run signoff/cdac_array.toml`) steps each capacitor's bottom plates on the extracted array, loaded by the sampler, the comparator's array pair and the integrator with SX open as in the converter, and turns the weights into transition levels with the same function as the reconstruction script.

The figures of the table are of the earlier revision (run of commit d48b237), whose array bench loaded the top plates with the comparator's input mux. The run of d99dbc7 met array_linearity (at most 2 LSB) at every corner, and its figures are not recorded.

| Figure (earlier revision) | tt | slow | fast |
|---|---|---|---|
| largest transition-level error after offset and gain (max_error_lsb, limit 2 LSB) | 0.068 | 0.119 | 0.108 |
| major-carrier transitions of capacitors 0 to 3 (LSB) | 0.977 to 1.011 | 0.974 to 1.005 | 0.980 to 1.018 |
| major-carrier transitions of capacitors 4 to 8 (LSB) | 1.001 to 1.040 | 1.080 to 1.116 | 0.910 to 0.952 |

The spread of the MSB-array transitions over the corners follows the MIM capacitance corner against the fixed wiring on A. On this revision the test mode measures the MSB transition at 1.03, 1.11 and 0.94 LSB at tt, slow and fast (mct_tran, run of d99dbc7).

## OTA sizing

The OTA is a two-stage Miller amplifier with an NMOS input pair (16/2.5 um in four fingers, 40 um2 a device, with 0.3 um cascodes) on a 6.6 uA tail, PMOS loads of which 60 % are fixed and 40 % are steered by a switched-capacitor CMFB, and a beta-multiplier reference of 0.8 uA a branch on a kit rhigh resistor, with its own start-up and power-down. The CMFB capacitors (30 fF sense, 15 fF reference) refresh on a non-overlapping pair made from CLK by kit cells, from TEN on. While TEN is low the OTA draws only leakage, and switches hold its summing nodes and outputs at VCM. They let go only once the reference reports that it is up, because the integrator-reset loop at beta = 1 has a second stable state with every node at ground.

We sized it from the integrator equations of the reduced-code paper (Feitoza, Barragan, Gines and Mir, "Static linearity BIST for Vcm-based switching SAR ADCs using a reduced-code measurement technique", section III.A), with an 8-bit incremental converter (R = 8), a full scale of 16 converter LSB (xi = 16) and the integrator clocked at f_ck = 12 MHz / 16 = 750 kHz. In PH2 the summing node carries Cf (84 fF), the 32 Cu array (338 fF), CsR (5 fF) and the input gates (about 180 fF, of which the pair's gate is 167 fF at tt), so beta = Cf / (Cf + Cx + CsR + Cin) = 0.14.

| Quantity | Equation | Minimum | tt | slow | fast |
|---|---|---|---|---|---|
| DC gain | (1) A0 = 6.02 (R + 3) - 20 log(beta xi) | 59.3 dB | 72.8 dB | 75.7 dB | 67.9 dB |
| gain-bandwidth product, from the PH2 gain at 1 MHz | (2) f_ck (R + 3) ln 2 / pi = 1.82 MHz at beta = 1, divided by beta | 13.1 MHz | 33.4 MHz | 25.4 MHz | 46.3 MHz |
| PH2 loop crossover | beta GBW | 1.82 MHz | 4.4 MHz | 3.7 MHz | 5.6 MHz |
| slope of a 0.48 V output step, 20 to 80 % | (3) with beta GBW and the 0.3 V CsR step: (CsR/Cf) (VREFP - VREFN) 2 pi beta GBW | 0.45 V/us | 2.6 V/us | 2.1 V/us | 3.5 V/us |
| phase margin, least of PH1, PH2 and IRST | | 45 deg | 67.0 deg | 69.5 deg | 61.1 deg |
| CMFB phase margin, least of the three phases with the CMFB in CK1 and in CK2 | | 45 deg | 79.9 deg | 82.4 deg | 75.9 deg |
| OTA and bias current in test mode | | | 24.8 uA | 14.4 uA | 46.1 uA |

The figures come from `signoff sim signoff/horvan.toml ota --corner tt`, and likewise at slow and fast. The DC gain and the two phase margins are those of the run of d99dbc7. The gain-bandwidth product, the crossover, the slope and the current are of the earlier revision (run of commit 3ef88c1); the OTA's circuit has not changed since, and that run read the same gain and phase margins. The devices that set them are these, with their operating points at tt from the ota bench on commit 215299e, whose OTA is the one used now:

| Device | Size | At tt |
|---|---|---|
| input pair XM1, XM2 | 16/2.5 um, 4 fingers | 3.3 uA and 73 uS each |
| tail XM0 | 8/1 um, 8 fingers | 6.6 uA |
| fixed loads XM3A, XM4A | 4.6/4 um | 1.9 uA each |
| CMFB loads XM3B, XM4B | 2/2 um | 1.4 uA each |
| second stage XM5, XM6 over XM7, XM8 | 12/0.5 um over 5/0.5 um | 5.1 uA a side, gm 99 uS |
| Miller capacitor Cc | cap_cmim, 14.4 um square | 313 fF |
| nulling resistor Rz | rhigh, 0.5/7.5 um | 25 kohm (34 kohm at slow, 16 kohm at fast) |

The step response is not slew-limited. In the first 20 ns of the step at slow, in the ota bench on commit 215299e, the pair steers 55 % of its tail and XM5 still carries 0.7 uA, so the 20 to 80 % slope is the linear settling of the PH2 loop and follows its crossover. The second stage's own limit, its 5.1 uA into about 0.4 pF of Cc, Cf and comparator input, is 12 V/us at tt and 6 V/us at slow.

The input pair sets the offset. Over the 10 fixed-seed samples of the ota_offset row at tt its standard deviation is 1.12 mV against the 1.5 mV limit (run of d99dbc7), where the same seeds gave 1.59 mV with a 20 um2 pair. The pair's area costs phase in the beta = 1 loop, so with it we doubled the first stage's currents and made Cc 2.3 times larger. That keeps the gain-bandwidth product near its old value, and Rz places the zero where the IRST loop keeps 61 deg at fast. The fixed loads are mirrored from a 1.8 uA leg of 2 um2 so that their mismatch against the tail stays within what the CMFB's 40 % share can take up. Over the same samples the output common mode stayed within 28 mV of VCM on commit 215299e.

The gain needed care, because long NMOS devices in this kit have a low Early voltage (about 2.5 V at L = 2 um at tt). The reference and the second-stage sinks use 0.5 um devices and the input pair has cascodes. The tail, the load bias and the CMFB devices share L = 1 um, so their ratios, and with them the first stage's current balance, hold at every corner.

## Power-down

With EN low the logic holds every bottom plate and both top plates at VCM, keeps the comparator in reset and turns the OTA off with its summing nodes and outputs at VCM. Every gate on AVDD that stays powered has a stacked pair on its off side, and the logic and its buffers sit on DVDD, whose current is not part of the power-down limit.

The figures come from one transient at the fast corner (ff, 1.32 V, 85 C, bcs) with EN low, averaged over its last microsecond: the current into AVDD, VREFP, VREFN and VCM together (`signoff sim signoff/horvan.toml powerdown --corner fast`).

| Case | Current (nA) |
|---|---|
| EN low, CLK running | 141.3 |
| DVDD at 1.08 V and AVDD at 1.32 V, the widest split the supply ranges allow (`--at dvdd=1.08`) | 144.9 |
| CLK stopped 80 clocks into a TSEL 15 run, with the OTA on and SX closed, then EN low with no clock (`--at stop_after=80`) | 141.5 |

The limit is 500 nA. The three figures come from the run of `make test` on a clean clone of commit d99dbc7. The bench also prints the current of each pin and of each block; those figures are not recorded for this revision.

## Crossings and mismatch

The sign-off corners pair process, supply, temperature and passives one way. The shortest bench of each block was run at the crossings that the specification's ranges allow, outside CI, with `make crossings` (configuration crossings/horvan_crossings.toml, extracted array). The figures below are of the earlier revision, run on the circuits of commit 83b9751, before the kick neutralisation, the bootstrapped front end and the two-pair comparator; the crossings have not been run on this revision. conv converts 0.31, 0.6 and 0.89 V once after enable and gives the largest code error of the three.

| Crossing | Process, supply, temperature, passives | conv, largest error (LSB) | comparator memory (mV) | OTA gain (dB) | OTA phase margin (deg) | CMFB phase margin (deg) | OTA start-up (us) |
|---|---|---|---|---|---|---|---|
| slow_hot | ss, 1.08 V, 85 C, wcs | 0.5 | 0.03 | 68.8 | 72.1 | 81.6 | 0.92 |
| fast_cold | ff, 1.32 V, -20 C, bcs | 0.57 | 0.03 | 74.1 | 57.2 | 77.4 | 0.83 |
| fast_hot_low | ff, 1.08 V, 85 C, bcs | 0.5 | 0.03 | 66.4 | 59.1 | 75.3 | 0.83 |
| slow_bcs | ss, 1.08 V, -20 C, bcs | 0.5 | 0.00 | 74.2 | 53.1 | 73.2 | 0.92 |
| fast_wcs | ff, 1.32 V, 85 C, wcs | 0.57 | 0.03 | 61.7 | 75.1 | 86.4 | 0.83 |

Every row that these benches judge held at every crossing on that revision.

On this revision the linearity_mismatch row reads 0.89 LSB at tt, the worst of five fixed-seed samples on dc8 (run of d99dbc7). `make mismatch` runs dc8 on five samples at slow and at fast; the table is of the earlier revision, run on the circuits of commit 83b9751. The largest error after offset and gain are removed:

| Corner | Nominal | Five samples |
|---|---|---|
| slow | 0.46 | 0.39 to 0.49 |
| fast | 0.31 | 0.31 to 0.46 |

On the schematic array, before the array was drawn, the same run gave 0.39 to 0.89 LSB at slow and 0.39 to 1.11 LSB at fast (see the design review, D1). The comparator's array pair has an offset of 3.20 mV standard deviation over ten fixed-seed samples at tt (row comparator_offset, `signoff sim signoff/horvan.toml comparator_offset --corner tt --samples 10`, run of d99dbc7).

## Real-number model

The model (model/horvan_adc_model.sv) stands in for the analog part around the unchanged horvan_ctrl in Icarus, so that the logic's testbench, the ramp histogram of twenty mismatch instances and a spectrum can run in minutes. Each side of the array is solved from the charges on X and A with one capacitance for every unit, the bridge and the wiring that the extraction finds. The comparator decides on CMPCK with its offset and, when noise is on, its input-referred noise, and the test-mode integrator carries the OTA's finite gain, its offset and its settling in the PH2 window. model/README.md describes the equations and every parameter.

The model bench (`signoff sim signoff/horvan.toml model --corner CORNER`) makes the block runs below at its corner, writes their results to model.params in its run folder and prints each with the run that gave it. The capacitances come from the extracted array and the kit's MIM at the corner, the OTA's gain and bandwidth from an AC run of the OTA in its PH2 loop, the offsets from ten fixed-seed runs each, and the noise from .noise. ngspice has no periodic noise analysis, so the comparator noise is an estimate: the input-referred density of its first stage held in evaluation, weighted by the window in which a decision weighs its input, the same estimate that the comparator bench makes for the comparator_noise row. The nominal comparator's trip point enters as the nominal part's offset, because the first test-mode decision reads an integrator that sits at exactly zero.

The last column names the run. A figure of the earlier revision comes from the model bench's model.params in each corner's run folder of the run of commit 3ef88c1. The kit's MIM and the OTA have not changed since; the loads on X and A, the comparator and the sampling path have.

| Parameter | tt | slow | fast | Block run | Run |
|---|---|---|---|---|---|
| unit capacitor | 10.56 fF | 11.57 fF | 9.54 fF | caps.sp, the kit's MIM at the corner | 3ef88c1, earlier revision |
| unit mismatch | 0.39 % | 0.39 % | 0.39 % | caps_mismatch.sp, 200 units | 3ef88c1, earlier revision |
| bridge with its wiring from A to X | 14.80 fF | 15.80 fF | 13.81 fF | extracted array | 3ef88c1, earlier revision |
| X to ground, with the blocks' loads | 122.3 fF | 121.8 fF | 122.0 fF | extracted array and loads.sp | 3ef88c1, earlier revision |
| A to ground, with the blocks' loads | 47.6 fF | 47.7 fF | 47.5 fF | extracted array and loads.sp | 3ef88c1, earlier revision |
| OTA DC gain | 4384 | 6077 | 2490 | ota_ac.sp | 3ef88c1, earlier revision |
| OTA gain-bandwidth product | 33.4 MHz | 25.4 MHz | 46.3 MHz | ota_ac.sp | 3ef88c1, earlier revision |
| OTA offset, sigma | 1.12 mV | 1.11 mV | 1.11 mV | the ota_offset deck, seeds 1 to 10 | 3ef88c1, earlier revision; at tt also d99dbc7 (row ota_offset) |
| comparator offset, sigma (first stage) | 2.24 mV | 2.20 mV | 2.55 mV | comparator_hold.sp, seeds 1 to 10 | 3ef88c1, earlier revision |
| nominal comparator offset | 16 nV | 47 nV | -47 nV | comparator_trip.sp | 3ef88c1, earlier revision |
| comparator noise, estimate | 0.094 mV | 0.070 mV | 0.116 mV | the comparator bench, .noise (row comparator_noise) | d99dbc7 |
| sampling noise, differential | 0.16 mV | 0.17 mV | 0.18 mV | sampling_noise.sp, .noise | 3ef88c1, earlier revision |

The model bench also takes the plates' tracking time constant at 0.3, 0.6 and 0.9 V from tracking.sp (What the source sees above), a parameter that the earlier revision did not have.

The bench then runs twenty mismatch instances, each with its own draw of every unit, the bridge, the OTA offset and the comparator offset. Each converts a ramp of 16 samples a code and runs the ten test measurements, and scripts/inl.py turns the counts into INL, which is compared with the histogram's INL under the same endpoint definition. With noise on, the nominal part converts a coherent sine of 127 cycles in 4096 samples (31 kHz), and every instance one of 1913 cycles (467 kHz), each 0.5 dB below full scale. The sndr row takes the median of the twenty near Nyquist.

| Figure (model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| inl_rms_error_lsb, worst of 20 instances | 0.048 | 0.044 | 0.049 | at most 0.3 LSB |
| inl_max_error_lsb (stretch) | 0.146 | 0.137 | 0.139 | at most 0.6 LSB |
| sndr_db, median of 20 instances near Nyquist (stretch, judged at tt) | 59.2 | | | at least 58 dB |

The figures come from the run of d99dbc7. doc/model_linearity.png shows the DNL and INL of the worst instance at tt from its histogram and from its ten counts, and doc/model_spectrum.png the spectrum of the nominal part's sine; both are of the earlier revision, made by `make datasheet` from the run of commit 3ef88c1.

## Model against transistors

The agreement bench runs the MSB test (TSEL 8) for 16 cycles on the transistors with the extracted array and on the model with the parameters of its own block runs, at tt, and compares the differential integrator output just before each decision. The row takes the largest difference over cycles 2 to 16, so that an array cut off from the integrator cannot agree by accident.

On this revision the largest difference over cycles 2 to 16 is 7.05 mV, against the 10 mV limit (run of d99dbc7). The model gains about 0.45 mV a cycle on the transistors whichever way the cycle steps, so each cycle of the transistors carries a charge that the model leaves out, about 0.1 LSB of the MSB test's transition over 16 cycles. Its cause has not been traced. The same run with CsR drawn at a full unit (the planted fault, run by the same sign-off) failed the row. Cycle 1 reads an integrator at exactly zero, a tie that the model breaks with the nominal comparator's trip point.

doc/agreement.png plots the 17 cycles of the earlier revision (run of commit 3ef88c1), on which the largest difference was 0.38 mV; the cycles of the run of d99dbc7 are not recorded.

The transistor side resolves each latch decision in steps under 0.08 ns. Without them, at reltol 1e-3, a 0.23 ns step in the regeneration once turned the eighth decision, on -2.62 mV, over, and the two parted by two CsR steps (doc/failures.md).

## Logic

The logic's testbench (rtl/tb/horvan_bench.sv, bench rtl_bench) runs horvan_ctrl around the ideal model in Icarus and counts failed checks. It converts every code at mid-code and inputs 0.05 LSB from the code edges, checks VALID once a conversion and TIDX 15 on every code, runs TSEL 15 (ten counts, TIDX 0 to 9 in order, TDONE after the tenth) and each single measurement, checks the counts of the nominal model (144 and 128) and saturation at 255 with an OTA offset pushed out of range, drops EN and asserts RST_N in a conversion and in a measurement, holds TEST high through reset, raises TEST one clock before EN and with it, and moves EN across 18 phases of the clock. It checks that the first code comes 13 to 15 clocks after EN. On the transistors the wakeup row reads 1.21 us (14.5 clocks) at every corner, with EN just after a rising clock edge (copies of the wakeup decks of the run of d99dbc7 with the decision steps of commit 2f06a6e). The reset test (rtl/tb/horvan_reset.sv, bench rtl_reset) drives reset with every input unknown and then known, and counts the output bits that are unknown afterwards.

The logic goes through the kit's stock OpenROAD flow (`make flow`, bench flow) with one SDC for the 12 MHz clock and both of its edges, the slow and fast Liberty corners and a 5 % derate.

| Figure | Value | Limit |
|---|---|---|
| rtl_bench failed checks | 0 | 0 |
| rtl_reset unknown output bits | 0 | 0 |
| route violations | 0 | 0 |
| worst setup slack, slow and fast | 2.70 ns | at least 0 |
| worst hold slack, slow and fast | 0.102 ns | at least 0 |

The figures come from the run of `make test` on a clean clone of commit d99dbc7, in which the planted logic fault (TIDX names the next measurement) was caught by rtl_bench.

## Tester flow

A tester raises TEST with TSEL 15 while the converter is enabled, reads the ten counts that follow with VALID (TIDX names each), writes them as ten `TIDX COUNT` lines and runs `make inl CODES=FILE`, which writes the DNL and INL of every code to build/inl/linearity.csv and prints the largest of each.

## Measured figures

The README holds the table of every row with its limit and its figure at each corner. The block figures below come from the run of `make test` on a clean clone of commit d99dbc7 where the last column names it, and are of the earlier revision where it names commit 3ef88c1:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| OTA gain-bandwidth product, from the PH2 gain at 1 MHz | 33.4 MHz | 25.4 MHz | 46.3 MHz | `signoff sim signoff/horvan.toml ota`, 3ef88c1, earlier revision |
| OTA slope of a 0.48 V output step, 20 to 80 % | 2.6 V/us | 2.1 V/us | 3.5 V/us | same |
| OTA and bias current in test mode | 24.8 uA | 14.4 uA | 46.1 uA | same |
| comparator offset of the array pair, sigma of 10 fixed-seed samples (row comparator_offset) | 3.20 mV | | | `signoff sim signoff/horvan.toml comparator_offset --corner tt --samples 10`, d99dbc7 |
| trip-point shift when capacitor 8 switches (kick on the floating array, row comparator_kick) | 0.028 mV | -0.071 mV | 0.028 mV | `signoff sim signoff/horvan.toml comparator_kick --corner tt,slow,fast`, d99dbc7 |
| droop of X from the deciding gates' leakage over a conversion at 0.31 and 0.89 V (row comparator_leakage) | | | 0.128 LSB | `signoff sim signoff/horvan.toml comparator_leakage --corner fast`, d99dbc7 |
| MSB transition in test mode (mct_tran, row test_mode_transition) | 1.03 LSB | 1.11 LSB | 0.94 LSB | `signoff sim signoff/horvan.toml mct_tran --corner tt,slow,fast`, d99dbc7 |
| MSB transition of the array bench | 1.040 LSB | 1.118 LSB | 0.952 LSB | `signoff run signoff/cdac_array.toml`, 3ef88c1, earlier revision |

The comparator bench also prints the resolve time and the regeneration time constant; they are not recorded for this revision, and those of the earlier revision were of a comparator with one input pair.

Q is captured on the falling clock edge, about 40 ns after CMPCK rises at the comparator, by UP, DN, the code bit and, in test mode, the one decision flop that the count follows. When the tail turns on, the array pair's gates draw charge from X itself, common mode on both sides, and because a moved capacitor's bottom plates hang on VREFP through a PMOS on one side and on VREFN through an NMOS on the other, part of that kick would reach the decision as a code-dependent offset. A node NK, two inverters after CMPCK so that it rises as TAIL falls, returns that charge to X through a 2.2 um MIM capacitor a side, and the shift is within 0.071 mV at every corner (row comparator_kick above). The test mode cannot see this shift, because it reads the integrator, so it has a row of its own on the comparator_kick bench, which loads X with the sampler, the switches and the extracted array as the converter does.

At fast, 85 C, the comparator's array pair leaks into X through its gates, above the 20 pA budget of the plan (design review, V4). Its cost is measured on the comparator_leakage bench, which converts 0.31 V and 0.89 V on the floating extracted array with the capacitors moved as the logic moves them (codes 17 and 1006), once with the comparator deciding and once held in reset, and compares X_P - X_N before the tenth decision: 0.128 LSB at fast (row comparator_leakage above), referred to the input, under the quarter LSB that would call for another pair. The leakage in reset is in both runs and is not counted. The comparator's noise estimate is in Real-number model above.
