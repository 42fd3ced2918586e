Design review findings
======================

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan, and a second reading of the plan and the
specification followed later. Every finding is listed here with the fix that
went into the design and the test or run that covers it. "Where it stands"
says what the last run showed. Unless it names another run, a figure there comes
from the run of ``make test`` on a clean clone of commit 83abbc3, which runs every
bench on the schematic at the corners its rows name.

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
       0.89 V. Met at every corner on the schematic: 0.31 V read 17 and 0.89 V read 1006 at slow (ideal 17.07 and 1006.9).
   * - R2
     - With only "run all ten", the MSB test came 34,000 clocks after TEST.
     - high
     - TSEL[3:0] picks one measurement (0 to 9) or all (15); TEN rises with
       the first integrator reset.
     - mct_tran runs TSEL = 8 by default (``make mct-tran BIT=7`` picks
       another). Met: the MSB transition reads 1.35 LSB at tt, 1.32 LSB at slow and 1.38 LSB at fast, errors of 0.35, 0.32 and 0.38 LSB against the 1 LSB limit.
   * - R3
     - An OTA input pair sized for GBW alone gave 4 mV of offset sigma and
       pushed counts out of range; 256 ones wrapped to 0.
     - high
     - Input devices near 14 um2 each, a saturating counter, the
       reconstruction rejecting 0 and 255.
     - our own row ota_offset (sigma at most 1.5 mV over 10 fixed-seed
       samples at tt). Met, with no margin: sigma 1.497 mV over the 10 samples, input pair 20 um2 a device.
   * - R4
     - Phase margin was checked only in PH2, while the comparator reads in PH1
       and IRST closes the loop at beta = 1.
     - medium
     - Compensation for beta = 1; the ota bench prints the least margin of
       PH1, PH2 and IRST.
     - ota_stability. Met: least margin 64 deg at tt, 71 deg at slow and 51 deg at fast, each the IRST loop.
   * - R5
     - A CMFB clocked at 750 kHz could not settle within 5 us.
     - medium
     - The CMFB runs on its own non-overlapping pair derived from CLK from
       TEN on.
     - ota_startup. Met: 0.83 us at tt, 1.00 us at slow, 0.67 us at fast.
   * - R6
     - Every switch driver stays powered in power-down, and plain gates leak
       up to 0.9 uA in all.
     - medium
     - Stacked devices in every AVDD gate that stays powered, kit cells on
       DVDD, bridges high at DVDD, and a leakage table by block.
     - powerdown_current at fast. Met: 68.2 nA at fast, with the table by block in the datasheet.
   * - R7
     - CI had no margin for a 360-clock test transient at 3 to 5 s of CPU a
       clock.
     - medium
     - CPU time a clock is measured on the first circuit and reported.
     - README, section on run time. Measured: conversion at about 3.8 s of CPU a clock and the MSB test at about 2 s a clock, so the 2 s target is missed while converting; the README gives the runs.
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
     - datasheet derivation; the ota bench prints slew. In the datasheet; the ota bench prints 3.5 V/us at tt and 2.0 V/us at slow.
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
       Held: one and two clocks between the steps both give 1.3463 LSB at tt (our own row test_mode_step_gap2 keeps the second spacing in CI).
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
     - conversion at the fast corner; powerdown. Met at fast: the conversion rows hold, and the comparator and integrator leak 4.4 nA and 27 nA in power-down.
   * - R14
     - The test-mode sign chain was open, and a copied mapping makes the loop
       positive.
     - medium
     - A one means positive charge on the P side, counts as a one and sends
       the P-side CsR to VREFN.
     - mct_tran prints the transition with its sign. The sign holds: the transition reads +1.35, +1.32 and +1.38 LSB at tt, slow and fast.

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
       at least 0.5 LSB at every corner. The agreement bench, when it is
       built, compares the integrator over cycles 2 to 16, not the 16th
       alone.
     - The row is met at every corner, the least being 1.32 LSB at slow.
   * - S2
     - A code that was running when TEST rose went out with TIDX 0, which
       also names capacitor 0, and TDONE never rose for a single
       measurement.
     - medium
     - TIDX is 15 whenever DOUT holds no test count, and TDONE rises after
       the last measurement that TSEL selected.
     - The logic does both. The RTL bench that checks them is not built yet.
   * - S3
     - With DVDD allowed 0.24 V below AVDD, gates on AVDD driven from DVDD
       levels conduct in power-down.
     - medium
     - Our own row powerdown_split_supply runs the power-down bench at fast with DVDD at 1.08 V against AVDD at 1.32 V. The controls that stay high in power-down drive only transmission gates and power-down switches, so no level shifter is needed.
     - Met: 70.7 nA against 68.2 nA with equal supplies. The case does not hold for this design.
