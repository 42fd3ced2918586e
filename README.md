# Horvan

Horvan is a 10-bit, 1 MS/s differential SAR ADC for IHP SG13G2 with Vcm-based switching and a split capacitor array. It converts once every twelve cycles of a 12 MHz clock over ±0.6 V differential around 0.6 V, so 1 LSB is 1.172 mV. A built-in reduced-code test measures the converter's own static linearity: in test mode the same array, an OTA integrator and the SAR comparator form a first-order incremental converter that measures the nine major-carrier transitions and the offset in 256 cycles each, and DNL and INL of every code follow from those ten counts.

Everything here is hand-written SPICE on the kit's devices, a SystemVerilog state machine that runs inside ngspice through d_cosim, and plain ngspice decks. Nothing is drawn yet, so every figure below comes from the schematic with estimated wire loads.

## Block diagram

```
 VINP/VINN --> sampler --CMBUS--> cdac_switch x9 a side --bottom plates--> cdac_array
 VREFP VREFN VCM ---------------------^                                      | X (MSB caps), A (LSB caps)
                                                                             |
        +------ comparator input mux <----------+----------------------------+
        |                                        | SX (test mode)             | TOP: X and A to VCM
   comparator (StrongARM, SR latch)        integrator: ota + Cf + CsR --------+
        |
   horvan_ctrl (SystemVerilog) --> DOUT[9:0], VALID, TIDX[3:0], TDONE
```

| Block | File | What it holds |
|---|---|---|
| sampler | circuits/sampler.spice | input gates onto CMBUS, CMBUS to VCM, top-plate gates to VCM |
| cdac_array | circuits/cdac_array.spice | 16, 8, 4, 2, 1 Cu on X, 8, 4, 2, 1 Cu and a 1 Cu termination on A, the 16/15 Cu bridge, dummies |
| cdac_switch | circuits/cdac_switch.spice | one bottom plate's switches to VREFP, VREFN and CMBUS with their drivers (18 instances) |
| comparator | circuits/comparator.spice | input mux, StrongARM, an equal inverter on each output, SR latch |
| ota | circuits/ota.spice | two-stage Miller OTA with switched-capacitor CMFB and a self-biased reference |
| integrator | circuits/integrator.spice | Cf, CsR, SX, reset, the hold-at-VCM switches and the CMFB clock pair |
| horvan_adc | circuits/horvan_adc.spice | top level, with the logic in d_cosim and kit buffers on every control |
| horvan_ctrl | rtl/horvan_ctrl.sv | SAR search, test sequence, 8-bit saturating count, power-down |

## Results

Every figure below comes from the schematic, with estimated wire loads, in the run of `make test` on a clean clone of commit 83abbc3. That run repeats, for each row, the bench runs that `signoff sim signoff/horvan.toml BENCH --corner CORNER` makes (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C).

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| conversion_typical | conv.code_error_lsb at 0.305, 0.45, 0.6, 0.75, 0.895 V | at most 1 LSB | 0.03, 0.5, 0.5, 0.5, 0.03 | | |
| conversion | conv.code_error_lsb at 0.31, 0.6, 0.89 V | at most 1 LSB | 0.57, 0.5, 0.57 | 0.43, 0.5, 0.43 | 0.57, 0.5, 0.57 |
| linearity | dc8.max_error_lsb | at most 2 LSB | 0.31 | 1.54 | 0.67 |
| linearity_mismatch | dc8.max_error_lsb, worst of 5 samples | at most 2 LSB | 0.85 | | |
| wakeup | wakeup.enable_to_code_us | at most 2 us | 1.13 | 1.13 | 1.13 |
| active_current | active.supply_current_ua | at most 50 uA | 3.13 | | |
| powerdown_current | powerdown.leakage_na | at most 500 nA | | | 68.2 |
| ota_gain | ota.gain_db | at least 60 dB | 73.4 | 76.5 | 66.2 |
| ota_stability | ota.phase_margin_deg | at least 45 deg | 64.0 | 71.1 | 51.2 |
| cmfb_stability | ota.cm_phase_margin_deg | at least 45 deg | 69.9 | 76.7 | 62.9 |
| ota_startup | ota_wakeup.settle_us | at most 5 us | 0.83 | 1.00 | 0.67 |
| test_mode | mct_tran.mct_error_lsb | at most 1 LSB | 0.35 | 0.32 | 0.38 |
| inl_estimate, model_agreement | model and agreement | | not built | | |
| logic_bench, logic_reset, logic_routed, logic_setup, logic_hold | RTL bench, reset test, flow | | not built | | |

Rows of our own:

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| comparator_memory | comparator.trip_difference_mv | at most 0.5 mV | 0.03 | 0.00 | 0.03 |
| ota_offset | ota.offset_mv, sigma of 10 samples | at most 1.5 mV | 1.497 | | |
| test_mode_transition | mct_tran.mct_lsb | at least 0.5 LSB | 1.35 | 1.32 | 1.38 |
| test_mode_step_gap2 | mct_tran_gap2.mct_error_lsb | at most 1 LSB | 0.35 | | |
| powerdown_split_supply | powerdown.leakage_na, DVDD at 1.08 V | at most 500 nA | | | 70.7 |

The stretch rows (inl_estimate_max and sndr) wait for the model.

## Commands

```
make conv CORNER=ss VIN=0.45   # one conversion on transistors at a corner (tt, ss or ff); prints the code
make mct-tran BIT=7            # 16 MSB-test cycles on transistors for capacitor 7 (default 8)
make test                      # builds the logic and runs the whole sign-off, then prints signoff/pending
```

`make test` is what CI runs, through `.ci/run`.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus shim (ivlng), Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that runs every bench at the corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which `make test` prints.

## Run time

The whole converter takes about 3.8 s of CPU a clock while it converts (ngspice's own statistics for a copy of the conv deck at tt: 66 s of analysis for 17 clocks, with one other run on the machine) and about 2 s a clock in test mode, where the MSB-test bench runs at reltol 1e-3 (mct_tran at tt: about 12.5 minutes for 360 clocks, with three other runs on the machine). The conversion is above the 2 s a clock that we aimed at. Most of the time goes into evaluating the 600 or so PSP transistors, about 5 ms an iteration, and most of the time points sit at clock edges. `make test` took 40 minutes on 8 cores in the run of commit 83abbc3.

## Open items

Every row of the specification that is not met yet, and every part not built yet, stands in signoff/pending with its reason. The drawn array, the real-number model, the reconstruction script, the RTL bench, the reset test, the flow and three of the four planted faults are still to come.
