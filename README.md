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

RESULTS_TABLE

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

The whole converter runs at about 3.8 s of CPU a clock while it converts (`signoff sim signoff/horvan.toml conv --corner tt`, 17 clocks in 66 s, with one other run on the machine) and at about 2 s a clock in test mode, where the MSB-test bench runs at reltol 1e-3 (`signoff sim signoff/horvan.toml mct_tran --corner tt`, 360 clocks). Both are above the 2 s a clock that we aimed at. Most of the time goes into evaluating the 600 or so PSP transistors, about 5 ms an iteration, and most of the time points sit at clock edges. `make test` takes about RUN_MINUTES minutes on 8 cores.

## Open items

Every row of the specification that is not met yet, and every part not built yet, stands in signoff/pending with its reason. The drawn array, the real-number model, the reconstruction script, the RTL bench, the reset test, the flow and three of the four planted faults are still to come.
