# Horvan real-number model

The model stands in for the analog part of Horvan in Icarus Verilog, so that the logic, the reduced-code test and records too long for transistors (a ramp histogram, a spectrum) can run around the unchanged horvan_ctrl. `horvan_adc_model` has the analog macro's logic-facing ports, and `horvan_adc` wires it to horvan_ctrl (STEP_GAP 1) as the top-level netlist does, with the chip's pins and real-valued VINP and VINN.

## How it works

Each side of the array is two floating nodes, X and A, with their charges. Every capacitor has its own value: the units of capacitors 8 to 4 on X, of capacitors 3 to 0 and the termination on A, the bridge between them, and the wiring that the extraction finds from X and A to each bottom plate, to the termination's bottom plate and to ground. A net of the other side is folded in as the mirror image of ours, which is exact for a differential input around VCM. The bottom plates sit at VREFP or VREFN as UP and DN (crossed on the N side) select, and a plate at neither reference (the termination's always) is free: it tracks its side's input while SMP conducts, holds it when SMP opens and moves to VCM with CMV.

The free plates follow the input through their gates as a first-order lag. Its time constant comes from a block run of one plate's tracking at the corner, at 0.3, 0.6 and 0.9 V, and the model puts a parabola through the three, so a gate whose resistance moves with the input distorts a fast sine as it does on the transistors. Between two changes of the input the plates move exactly as an RC does toward a constant, so the testbench moves a sine in 1 ns steps while the plates track. Every plate starts a sample from VCM, because the last code's references have long settled out when TOP opens.

When TOP opens, each side keeps the charge it had with X and A at VCM. From then on X and A are solved from those charges and the bottom plates whenever the comparator fires. The comparator decides on the rising edge of CMPCK from X_P - X_N, or from the integrator output when CMPSEL is high, and a decision of 1 means that the P side is below the N side. Q follows 2.5 ns later.

In test mode SX joins X and CsR's top plate to the summing node. The charge of the joined nodes is conserved, the OTA sets the output to -A0 times the summing node's distance from its offset, and A stays floating behind the bridge. The result carries the finite-gain error 1/(1 + 1/(A0 beta)) of the usual analysis, and the offset charge of X, which TOP resets every cycle. The loop settles as exp(-2 pi GBW beta t) for as long as SX conducts, and the charge still missing from Cf when SX opens stays on X. IRST closes the loop around the OTA alone, and TEN low holds every integrator node at VCM.

With no parameter file the model is ideal: binary units of 10 fF, a 16/15 bridge, no wiring, Cf of 8 units and CsR of half a unit, an OTA gain of 1e6, no offset and no noise. Its codes are then floor((VINP - VINN)/LSB) + 512, clipped to 0 and 1023, with LSB = 1.2 V/1024, and a test run reads 144 for every capacitor and 128 for the offset.

## Run-time settings

| Plusarg | Meaning |
|---|---|
| `+params=FILE` | `name value` lines, `#` starts a comment. An unknown name, a line that does not parse or a file that cannot be read stops the run. |
| `+instance=N` | 0 (default) is the nominal part. N of 1 or more draws every unit, the termination, the bridge, the OTA offset and the comparator offset from the spreads in the file, with a seed fixed by N. |
| `+noise=1` | comparator and sampling noise on, off by default |

## Parameters

Capacitances are in farads and voltages in volts. Offsets are input-referred. The last column says which run of the model bench gives each one (benches/model, except ota_offset.sp).

| Name | Meaning | Ideal | From |
|---|---|---|---|
| unit_f | one 2.6 um unit | 10e-15 | caps.sp |
| termination_f | the termination unit | 10e-15 | caps.sp |
| bridge_f | bridge plus the wiring from A to X | 10.67e-15 | caps.sp and the extracted array |
| x_to_bottom_K_f, a_to_bottom_K_f | wiring from X or A to bottom plate K (0 to 8) | 0 | extracted array |
| x_to_termination_f, a_to_termination_f | wiring from X or A to the termination's bottom plate | 0 | extracted array |
| tracking_tau_low_s, tracking_tau_mid_s, tracking_tau_high_s | a plate's tracking time constant with its input at 0.3, 0.6 and 0.9 V | 0 (no lag) | tracking.sp |
| x_parasitic_f | X to ground, with what the sampler, comparator and integrator hang on it in a conversion | 0 | extracted array and loads.sp |
| a_parasitic_f | the same for A | 0 | extracted array and loads.sp |
| unit_sigma | relative spread of a unit | 0 | caps_mismatch.sp, 200 units |
| bridge_sigma | relative spread of the bridge | 0 | unit_sigma scaled by area |
| feedback_f | Cf, a side | 80e-15 | 8 units |
| csr_f | CsR, a side | 5e-15 | caps.sp |
| summing_parasitic_f | the summing node's own load (OTA input, switches, wiring) | 0 | ota_ac.sp, from the PH2 feedback factor at 1 MHz |
| ota_gain | DC gain | 1e6 | ota_ac.sp |
| ota_gbw_hz | gain-bandwidth product | 1e15 | ota_ac.sp |
| ota_offset_v | OTA offset of the nominal part | 0 | |
| ota_offset_sigma_v | its spread | 0 | ota_offset.sp, seeds 1 to 10 |
| comparator_offset_v | comparator offset of the nominal part, the trip point of its integrator leg with the sign turned | 0 | comparator_trip.sp |
| comparator_offset_sigma_v | its spread | 0 | comparator_hold.sp, seeds 1 to 10 |
| comparator_noise_v | input-referred noise of a decision | 0 | comparator_hold.sp, .noise weighted by the decision window |
| sampling_noise_v | differential noise that TOP freezes on the array | 0 | sampling_noise.sp, .noise |
| vrefp_v, vrefn_v, vcm_v | references | 0.9, 0.3, 0.6 | |

The comparator spread comes from the first stage alone. We hold the comparator in the first phase of a decision with its drains pulled to fixed levels at DC, and take the offset from the difference of the pair's currents over ten fixed seeds. Its noise is an estimate, because ngspice has no periodic noise. The array pair has X on its gates with nothing in series, so the band is set by the decision itself. We first map the window w(t) by which a decision weighs its input, from the response of the latch outputs to short pulses that tile the first phase, and take T = (integral of w)^2 / (integral of w^2), the length of a flat window with the same noise bandwidth (1.3 ns at tt, 2.3 ns at slow and 0.95 ns at fast in the comparator bench). The first integral comes from the response to a small step, because w has a long, low tail before the clock edge that the pulses miss. The input-referred density of the held stage is then weighted by |sin(pi f T)/(pi f T)|^2 and integrated from 1 kHz. The same estimate gives noise_mv in the comparator bench, and `make comparator-noise-check` compares it at slow with 1400 transient decisions driven by seeded random sources at the pair's gates.

The sampling noise is the differential .noise across the array, top plate against bottom plate, while the converter tracks, which is the charge that TOP freezes. It is put on the array's capacitance as a charge every time TOP opens, so X sees it attenuated like the input.

## Model bench

`signoff sim signoff/horvan.toml model --corner CORNER` runs scripts/model_bench.py. It makes the block runs above at the corner, writes model.params in its run folder and prints every parameter with the run that gave it. Then it runs the model:

- Twenty mismatch instances (`+instance=1` to 20), noise off. Each converts a ramp across the range and 24 LSB beyond it, 16 samples a code, and then runs the test sequence with TSEL 15, which writes the ten counts as `TIDX COUNT` lines (instance_NN/counts.txt, which `make inl CODES=FILE` takes as it is). scripts/inl.py turns the counts into INL, and the histogram's transitions go through the same endpoint definition.
- Every instance with noise converts a coherent sine of 1913 cycles (a prime) in 4096 samples, 467.0 kHz at 1 MS/s, 0.5 dB below full scale, and the nominal part with noise converts one of 127 cycles (31.0 kHz). A radix-2 FFT in the script gives each SNDR: the signal bin against every other bin but DC.

| Figure | Meaning |
|---|---|
| inl_rms_error_lsb | worst instance's rms over codes 1 to 1022 of the reduced-code INL less the histogram INL |
| inl_max_error_lsb | largest difference over every instance and code |
| sndr_db | median SNDR of the 20 instances near Nyquist |
| sndr_worst_db | the lowest of them |
| sndr_nominal_31khz_db | SNDR of the nominal part at 31 kHz |
| cpu_minutes | CPU time of the bench and all its runs |

A ramp step of 1/16 LSB puts each measured transition within 1/32 LSB of the true one, an rms error of 0.018 LSB a transition. The errors of the two end transitions tilt the whole INL as well, so we checked the histogram against one of 128 samples a code on two instances at tt (2 and 15, the worst). They differ by 0.024 and 0.033 LSB rms, below the 0.05 LSB that the histogram may add. Eight samples a code would halve the bench's model time but come near that limit.

The runs use the testbench model/horvan_adc_bench.sv, which takes the model's plusargs and these:

| Plusarg | Run |
|---|---|
| `+ramp_from=V +ramp_step=V +ramp_samples=N +histogram=FILE` | a ramp of differential inputs, one a conversion, and the hits of every code |
| `+sine_samples=N +sine_cycles=M +sine_amplitude=V +codes=FILE` | a sine of M cycles in N conversions, one code a line; the sine is a function of time at the simulated frame rate |
| `+counts=FILE` | the test sequence with TSEL 15, ten `TIDX COUNT` lines |
| `+mct=K` | measurement K (0 to 8) and then the offset, with their counts and the transition printed; K = 9 runs the offset alone |
| `+trace=FILE` | with `+mct`, the integrator output (N side less P side, in mV) at every decision of measurement K |

The bench fails when a block run or a model run fails, prints nothing it should or leaves a file missing, and when any instance's count lies at an end of its range (0, 1, 254 or 255), which the reconstruction refuses.

`make model` runs the bench at tt. `make mct BIT=7` compiles the model and runs measurement 7 and the offset with the parameters of the last `make model` (ideal when there are none), and prints both counts and the transition (count_7 - count_9)/16 in LSB. `make mct BIT=9` measures the offset alone, and a BIT outside 0 to 9 is refused before anything runs.

## What the model leaves out

The comparator's kick and memory, its resolve time, the gate leakage into X, slewing, the CMFB, the OTA's own noise and the noise of CsR are not modelled. The plates' tracking is linear in time with a time constant that depends only on the input, so charge injection and clock feedthrough of the input gates, the bootstrap capacitor's droop, the reference and VCM settling after each move, and the source's kick-back are left out; the track bench runs them on the transistors. Every capacitor draws its mismatch, but the wiring and the loads come from the nominal extraction. X carries the loads of a conversion in test mode too, where the comparator's pair hangs on the integrator instead. The instances of the INL figures run without noise, so their counts are those of the mismatch alone.
