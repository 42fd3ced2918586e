Design review findings
======================

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan, and a second reading of the plan and the
specification followed later. Every finding is listed here with the fix that
went into the design and the test or run that covers it. "Where it stands"
says what the last run showed. Unless it names another run, a figure there comes
from the run of ``make test`` on a clean clone of commit d48b237, which runs every
bench at the corners its rows name, with the array extracted from its drawing.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - R1
     - The array sampled on 511 LSB units while the DAC weighed 511, so every
       step was 0.6 V/511 and the end codes read one low.
     - medium
     - A 1 Cu termination on A with its bottom plate on CMBUS and a 16/15 Cu
       bridge, so the array samples on 512 units.
     - conversion_typical at 0.305 and 0.895 V and conversion at 0.31 and
       0.89 V. Met at every corner: 0.31 V read 17 and 0.89 V read 1006 at slow (ideal 17.07 and 1006.9).
   * - R2
     - With only "run all ten", the MSB test came 34,000 clocks after TEST.
     - high
     - TSEL[3:0] picks one measurement (0 to 9) or all (15); TEN rises with
       the first integrator reset.
     - mct_tran runs TSEL = 8 by default (``make mct-tran BIT=7`` picks
       another). Met: the MSB transition reads 1.07 LSB at tt, 1.14 LSB at slow and 0.97 LSB at fast, errors of 0.07, 0.14 and 0.03 LSB against the 1 LSB limit.
   * - R3
     - An OTA input pair sized for GBW alone gave 4 mV of offset sigma and
       pushed counts out of range; 256 ones wrapped to 0.
     - high
     - Input devices near 14 um2 each, a saturating counter, the
       reconstruction rejecting 0 and 255.
     - our own row ota_offset (sigma at most 1.5 mV over 10 fixed-seed
       samples at tt). Met: sigma 1.12 mV over the 10 samples, input pair 40 um2 a device (see D3).
   * - R4
     - Phase margin was checked only in PH2, while the comparator reads in PH1
       and IRST closes the loop at beta = 1.
     - medium
     - Compensation for beta = 1; the ota bench prints the least margin of
       PH1, PH2 and IRST.
     - ota_stability. Met: least margin 67 deg at tt, 69 deg at slow and 61 deg at fast, each the IRST loop.
   * - R5
     - A CMFB clocked at 750 kHz could not settle within 5 us.
     - medium
     - The CMFB runs on its own non-overlapping pair derived from CLK from
       TEN on.
     - ota_startup. Met: 0.83 us at tt, 1.00 us at slow, 0.83 us at fast.
   * - R6
     - Every switch driver stays powered in power-down, and plain gates leak
       up to 0.9 uA in all.
     - medium
     - Stacked devices in every AVDD gate that stays powered, kit cells on
       DVDD, bridges high at DVDD, and a leakage table by block.
     - powerdown_current at fast. Met: 68.7 nA at fast, with the table by block in the datasheet.
   * - R7
     - CI had no margin for a 360-clock test transient at 3 to 5 s of CPU a
       clock.
     - medium
     - CPU time a clock is measured on the first circuit and reported.
     - README, section on run time, with each bench's share. The whole CI run took 80.4 CPU-minutes (see D7).
   * - R8
     - CsR as two units in series left a node with no DC path.
     - low
     - CsR is one cap_cmim of half the unit area.
     - mct_tran and ota run with no ngspice error. Both run clean at tt, slow and fast.
   * - R9
     - The slew figure did not follow the GBW derivation.
     - low
     - 0.45 V/us from equation (3) with beta times GBW and the 0.3 V CsR step,
       3 V/us kept as the target.
     - datasheet derivation; the ota bench prints slew. In the datasheet; the ota bench prints 2.6 V/us at tt and 2.1 V/us at slow.
   * - R10
     - An SR latch wired straight onto the StrongARM outputs moved the trip
       point by about 5 mV toward the last decision.
     - high
     - An equal inverter on each StrongARM output before the latch.
     - our own row comparator_memory (trip points of both presets within
       0.5 mV). Met: the two trip points agree within the bench's 0.03 mV resolution at every corner.
   * - R11
     - The pattern, SX and TOP moved on one instant in test mode, and a 1 %
       timing skew costs 2.6 LSB on the MSB test.
     - high
     - One CLK edge a step, with STEP_GAP clocks between steps.
     - mct_tran with STEP_GAP 1 and 2, the two transitions within 0.1 LSB.
       On the first circuit one and two clocks between the steps both gave 1.3463 LSB at tt. The comparison is now ``make mct-tran-gap2``, outside CI, and it has not been run on this circuit.
   * - R12
     - The sampling order rested on a gate delay.
     - medium
     - TOP opens on a falling edge, SMP on the next rising edge, CMBUS goes to
       VCM on the falling edge after that.
     - conversion rows at their end inputs. Met at every corner once the top-plate gates were widened (see the failure notes).
   * - R13
     - SX and the comparator mux leaked into X through a rail on their far
       side while the OTA was off.
     - medium
     - The OTA's summing nodes and outputs are held at VCM while it is off.
     - conversion at the fast corner; powerdown. Met at fast: the conversion rows hold, and the comparator and integrator leak 4.4 nA and 26.6 nA in power-down.
   * - R14
     - The test-mode sign chain was open, and a copied mapping makes the loop
       positive.
     - medium
     - A one means positive charge on the P side, counts as a one and sends
       the P-side CsR to VREFN.
     - mct_tran prints the transition with its sign. The sign holds: the transition reads +1.07, +1.14 and +0.97 LSB at tt, slow and fast.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - S1
     - With the array cut off from the integrator, 16 alternating decisions
       read 0 LSB, an error of exactly 1 LSB that test_mode still passes, and
       the integrator ends near 0 mV just as a healthy one does.
     - high
     - Our own row test_mode_transition holds the measured MSB transition to
       at least 0.5 LSB at every corner. The agreement bench compares the
       integrator over cycles 2 to 16, not the 16th alone.
     - The row is met at every corner, the least being 0.98 LSB at fast, and
       model_agreement at tt with 0.38 mV, in the clean-clone run of
       3ef88c1. The planted CsR fault fails model_agreement in that run.
   * - S2
     - A code that was running when TEST rose went out with TIDX 0, which
       also names capacitor 0, and TDONE never rose for a single
       measurement.
     - medium
     - TIDX is 15 whenever DOUT holds no test count, and TDONE rises after
       the last measurement that TSEL selected.
     - The logic does both, and rtl_bench checks TIDX on every result and
       TDONE after the last selected measurement: 0 failures in the
       clean-clone run of 3ef88c1.
   * - S3
     - With DVDD allowed 0.24 V below AVDD, gates on AVDD driven from DVDD
       levels conduct in power-down.
     - medium
     - Our own row powerdown_split_supply runs the power-down bench at fast with DVDD at 1.08 V against AVDD at 1.32 V. The controls that stay high in power-down drive only transmission gates and power-down switches, so no level shifter is needed.
     - Met: 71.4 nA against 68.7 nA with equal supplies. The case does not hold for this design.

Findings of the review of the first circuit
-------------------------------------------

The first circuit, at commit 13b1e6f, was read from its netlists, from the logs of
a clean-clone run of ``make test`` and from copies of its benches with more nodes
saved. Unless a row names another run, "where it stands" quotes the run of
``make test`` on a clean clone that the README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - D1
     - The input tracked too slowly near mid-rail at slow: dc8 read 1.54 LSB
       with 439 and 581 where 441.3 and 582.7 were due, and one of five
       mismatch samples read 2.02 LSB. The MSB bottom plate was still 2.6 mV
       short of a 0.5585 V input 2 ns before TOP opened.
     - high
     - The sampler's input and CMBUS-to-VCM gates grew from 4u/8u to 12u/24u,
       the CMBUS gates of capacitors 8 and 7 to four and two times the unit
       gate, and SMP and CMV got size-4 drivers. Frame timing and sampling
       order are unchanged.
     - linearity at every corner and ``make mismatch``. On the schematic,
       before the array was drawn, dc8 read 0.31, 0.42 and 0.67 LSB at tt,
       slow and fast, and the five samples read 0.39 to 0.89 LSB at slow and
       0.39 to 1.11 LSB at fast (``signoff sim signoff/horvan.toml dc8 --corner slow,fast --samples 5`` at commit 0f54b78; samples 1 and 5 at slow stopped with a timestep too small in that run and come from a run with abstol=1e-11, whose codes agreed with it on the other samples). The same case leaves the
       plate 0.024 mV short. With the extracted array dc8 reads 0.31, 0.46 and 0.31 LSB, and ``make mismatch`` 0.39 to 0.49 LSB at slow and 0.31 to 0.46 LSB at fast.
   * - D2
     - Every major-carrier transition of capacitors 4 to 8 read about
       1.35 LSB, because the A node carried wiring and junctions that a
       16/15 Cu bridge ignores.
     - high
     - The bridge is sized on the extracted A node, 2.58 um square, after the
       A and X routing was drawn to keep A-to-X coupling small.
     - The array bench (array_linearity) prints each transition: 0.977 to 1.040 LSB
       at tt. mct_tran reads 1.065 LSB at tt against the array bench's
       1.040 LSB for capacitor 8.
   * - D3
     - ota_offset was met by 0.003 mV.
     - medium
     - Input pair of 40 um2 a device, with the first stage rebuilt around it.
     - ota_offset: 1.12 mV sigma over the same 10 seeds.
   * - D4
     - The comparator's input gates leaked 2.3 nA into X at fast, 85 C.
     - medium
     - None needed. The new comparator_leakage bench converts 0.31 V and 0.89 V on the floating array as the logic would (codes 17 and 1006), once with the comparator deciding ten times and once held in reset, and compares X_P - X_N just before the tenth decision. The difference is the charge that the deciding gates took, referred to the input through the measured attenuation of X: 0.17 LSB at fast, under the quarter LSB that would call for a new pair. Leakage while the comparator is in reset (0.05 nA a side) is in both runs and is not counted.
     - Row comparator_leakage (our own, fast): 0.170 LSB, ``signoff sim signoff/horvan.toml comparator_leakage --corner fast``. 0.154 LSB before the kick neutralisation of D9.
   * - D5
     - The ota and ota_wakeup benches reached their operating point only
       through the transient fallback.
     - medium
     - The reset operating point is the circuit's own, with a dead-zone aid
       that the bench checks to carry under 1 nA, and no nodeset.
     - ota and ota_wakeup at every corner. The logs show only dynamic gmin
       stepping; the array bench also converges by gmin stepping.
   * - D6
     - benches/ota.sp named the kit's cell library by a machine path.
     - low
     - Every bench takes the cells that signoff supplies.
     - ``grep -rn /opt benches circuits`` finds nothing.
   * - D7
     - ``make test`` took 236 CPU-minutes.
     - high
     - 5 ns output steps, one conversion in wakeup, the two-clock MSB test as
       ``make mct-tran-gap2``, the OTA offset from an operating point. dc8
       codes at 1 ns and 5 ns steps were identical at every corner.
     - The README's table of bench times: 80.4 CPU-minutes for the whole CI run of commit d48b237, with the extracted array, against 236 before.
   * - D8
     - The code-reading block was written three times.
     - low
     - benches/read_code.ngs, sourced by conv, dc8 and wakeup.
     - The three benches print their codes through it.
   * - D9
     - The comparator's tail edge kicked the floating top plates, with a
       decision shift of up to 0.68 mV that depended on the code.
     - high
     - The kick bench loads X with the sampler, the switches and the array as the converter does, and fires CMPCK 41.7 ns after capacitor 8 moves, as the logic does. Its waveforms at tt showed the cause: TAIL falls 0.57 V within 0.25 ns of the edge, the pair's gates draw about 15 fC from X (X falls 33 mV common mode), and the moved capacitor's bottom plates answer unequally (5.5 mV dip at VREFP through the PMOS, 4.9 mV at VREFN through the NMOS), which leaves 0.28 mV across X during the decision. Larger reference switches did not cure it (0.19 mV at tt with eight times the width on capacitor 8), and a plain capacitor from CMPCK to each gate overshot at slow (0.40 mV), because its charge came before TAIL fell. The fix returns the charge in step with TAIL: two inverters make NK from CMPCK, and a 2.2 um MIM capacitor from NK to each gate.
     - Row comparator_kick (our own, every corner, within 0.1 mV): 0.043, 0.000 and 0.056 mV at tt, slow and fast, from 0.22, -0.24 and 0.057 mV (``signoff sim signoff/horvan.toml comparator_kick --corner tt,slow,fast``).
   * - D10
     - The datasheet's OTA table did not describe the netlist.
     - low
     - The table is rewritten from ota.spice and the ota bench at three
       corners. The step response is the PH2 loop's linear settling, not a
       slew limit.
     - Datasheet, OTA sizing.
   * - D11
     - TEST held through reset started a run, and a TEST edge just before EN
       was dropped while one at the same instant was kept.
     - medium
     - The synchroniser's last stages reset to 1, and acceptance is gated by
       the synchronised EN.
     - A scratch Icarus bench showed both cases fixed (no TEN after a reset
       with TEST high; both edges start one run). rtl_bench keeps both cases
       (groups test_through_reset and test_and_en): 0 failures in the
       clean-clone run of 3ef88c1.
   * - D12
     - Up to ten flops captured the comparator's Q on one edge.
     - medium
     - In test mode one flop captures Q and the count follows it. In
       conversion mode Q is read about 40 ns after the decision starts.
     - The comparator bench prints the resolve time at slow: 3.7 ns for 1 mV, 4.1 ns for 10 uV and 4.5 ns for 0.1 uV after CMPCK rises, with a regeneration time constant of 93 ps. Q is read 41 ns after the edge. Extrapolating the regeneration, an input above about 1e-173 V has resolved by then, far below the comparator's noise, so the flops that read Q on that edge see a settled level (comparator bench at slow in the clean-clone run of 3ef88c1).
   * - D13
     - The wakeup bench raised EN on the best clock phase.
     - low
     - EN rises 1 ns after a rising clock edge.
     - wakeup: 1.21 us at every corner.
