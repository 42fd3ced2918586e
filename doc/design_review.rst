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

Findings at the rated speed
---------------------------

The signed-off converter was measured at its rated speed and in its mode changes,
and the plan was changed for what those runs showed (F1 to F12). A reader who had no
part in the change then read the changed plan (G1 to G5), and another read the changed
circuits and logic, worked cases by hand and ran small decks of its own on the kit's
models (V1 to V8). Figures below come from a run of one bench with ``signoff sim``
on the commit that the row names, and a row that names none has not been run. The
clean-clone run of ``make test`` on commit 7bfa3a9 then met every row at every
corner but comparator_kick, which a bench change of that commit had broken and which
was put back (doc/failures.md); the README gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - F1
     - The sampling path alone held a 468.75 kHz sine to 46.0 dB SNDR at slow
       (66.4 dB at tt): the input passed two transmission gates in series,
       both near threshold at mid-rail, which added about 2.3 ns of delay there.
     - high
     - Each bottom plate takes the input through its own gate, whose NMOS gate
       sits on a bootstrapped node at VIN + AVDD (one bootstrap circuit a side),
       and CMBUS is gone. The gates are sized with their capacitors, so every
       plate tracks with about 0.77 ns at tt.
     - Row sampling_sndr (track.sndr_db, at least 68 dB at every corner):
       73.3, 79.6 and 75.6 dB at tt, slow and fast (commit e054703)..
   * - F2
     - The array leg's mux PMOS made 95 % of the comparator's noise at slow,
       0.43 mV rms at X.
     - high
     - Two input pairs on one StrongARM latch: X sits on the array pair's
       gates with nothing in series, and CMPSEL picks the tail that fires. The
       noise is estimated over the window in which a decision weighs its input,
       measured on the comparator itself.
     - Row comparator_noise (comparator.noise_mv, at most 0.15 mV at every
       corner): 0.094, 0.070 and 0.116 mV at tt, slow and fast (commits 2e4f9e5, 4dedfb3 and 5b9cc4e).. A seeded transient decision curve at slow, outside CI
       (``make comparator-noise-check``), fitted 0.081 mV against the estimate's
       0.071 mV.
   * - F3
     - The model's 58.6 dB was the nominal part at 31 kHz; the 20 instances
       read 58.0 dB median and 55.8 dB worst.
     - medium
     - The model bench converts a 467 kHz sine on every instance with noise on
       and prints the median (sndr_db, the stretch row), the worst and the
       nominal part at 31 kHz, at every corner.
     - model.sndr_db 58.12 dB median and 55.89 dB worst at tt with the one-pair comparator (commit a24fd5f); 59.87 dB at tt with the two-pair comparator (commit 4dedfb3). Slow and fast have not been run.
   * - F4
     - 5 fF on A moved every MSB-array transition by 0.3 LSB, and A's route to
       its gate had no estimate.
     - medium
     - Wire estimates from the floorplan on X, A and their coupling in the
       sampler; the bridge checked on the extracted A node with them.
     - array bench at tt: every major-carrier transition within 0.031 LSB of 1 (0.970 to 1.013) with the estimates in place and the 2.58 um bridge unchanged (commit 81d03f0). A's sensitivity is +0.062 LSB a fF and
       that of X to A coupling -0.94 LSB a fF (array bench at tt with 1 fF added,
       commit 81d03f0).
   * - F5
     - dc8 read the same codes at every corner, and 0.45, 0.6 and 0.75 V sit on
       code edges, so the rows could not see sub-LSB changes.
     - medium
     - conv and dc8 print the code plus the residue at X before the tenth
       decision over the LSB at X of the same run (transfer_error_lsb,
       fine_error_lsb).
     - Row linearity_fine (at most 0.5 LSB at every corner): 0.044 LSB at tt on the earlier front end (commit f97bbac); not yet run on this front end or at slow and fast. A quarter
       LSB above the transition into code 513, found by bisecting conv at tt
       (0.6005739 V), conv read 513.245 (commit 81d03f0).
   * - F6
     - The comparator's offset, 2.4 to 2.6 mV sigma, gave the converter several
       LSB of offset that the datasheet did not state.
     - low
     - The comparator_offset bench prints each pair's offset, and the
       datasheet states the converter's offset and gain error at 3 sigma.
     - Row comparator_offset (array pair sigma at most 5 mV over 10 samples at
       tt): array pair 3.20 mV sigma, integrator pair 2.05 mV (commit 2d7d8fd).
   * - F7
     - CLK stopped in a measurement and then EN low left TEN and PD_N high.
     - medium
     - EN low clears the EN synchroniser without a clock, which resets the
       sequencer and drops every analog control.
     - rtl_bench group clock_stop; row powerdown_clock_stopped (at most
       500 nA at fast): 70.2 nA on the earlier front end (commit b94cf2f); the new front end reads 134 nA in the default case (commit e054703), and the stopped-clock case has not been run on it.
   * - F8
     - TEST raised 2 to 40 clocks before EN started no run.
     - medium
     - TEST edges are taken at any time after reset and kept until EN is up
       and the run before has ended.
     - rtl_bench group test_before_en (0 to 40 clocks).
   * - F9
     - RST_N could pulse UP and DN of one plate together through the XOR pairs.
     - medium
     - The drive pairs lose their asynchronous reset; EN and reset force the
       outputs to their power-down levels instead.
     - rtl_bench checks UP and DN on every change and flags both flops of a
       pair changing at once; the model's errors count as failures.
   * - F10
     - A measurement out of range could read 1 and pass the reconstruction.
     - medium
     - scripts/inl.py refuses 1 and 254 as well as 0 and 255, naming the line.
     - tests/test_inl.py with tests/cases/inl_near_saturated_low.txt and
       inl_near_saturated_high.txt; rtl_bench saturates a measurement low.
   * - F11
     - A new user met a silent matplotlib failure, a VIN of 2 V simulated, BIT=-1
       doing nothing, and a header line refused.
     - low
     - make refuses a wrong VIN, CORNER or BIT before building; ``make
       datasheet`` names what is missing; inl.py takes a TIDX COUNT header.
     - tests/test_inl.py (header cases); the README's set-up.
   * - F12
     - Codes near the MSB transition were 0.97 to 1.02 LSB wide on the
       transistors, which the rows could not show.
     - low
     - As F5.
     - As F5.
   * - G1
     - Boosting the NMOS gate before the plate moves puts 1.62 V across the
       oxide at fast.
     - medium
     - The PMOS halves close first and the boost follows about 5 ns later (9 ns
       at slow).
     - Row device_voltage (track.overdrive_v, at most 0.1 V at every corner), over
       the boost path's node pairs and the input gates: 0.076, 0.088 and 0.076 V at
       tt, slow and fast (commit e054703); see V1 for a case the bench did not reach.
       The inner nodes of the bootstrap's stacked control gates are not in the
       figure, and at fast they put more than AVDD + 0.1 V
       across a device (V9).
   * - G2
     - A 64 dB front end costs 2.1 dB of the quantisation floor.
     - medium
     - 68 dB at every corner; the model takes the tracking from a block run.
     - sampling_sndr, and model.sndr_db as F3.
   * - G3
     - X to A coupling is outside every extraction.
     - medium
     - An estimate in the sampler until X's route and the gates are drawn into
       the array cell.
     - As F4.
   * - G4
     - CI would pass 180 CPU-minutes.
     - medium
     - Each bench measured; the decision steps shortened where the latch is
       fast.
     - Not met. Single-bench runs on this design cost conv 1.3, dc8 about 6.5, mct_tran about 12, comparator_kick 5.4 and track 5 to 6.4 CPU-minutes a run, which adds up to about 250 CPU-minutes for ``make test``, against 180.
   * - G5
     - A 20 ns EN low over r4 put out a wrong code with VALID.
     - high
     - As F7: EN resets the sequencer at once, and a cut conversion gives no
       VALID while a cut measurement reruns.
     - rtl_bench groups en_pulse_conversion and en_pulse_measurement, 10 ns EN
       pulses at 18 clock phases.
   * - V1
     - The bootstrap's cascode sees AVDD + 0.175 V at slow when EN falls in the
       middle of the boost (VIN 0.9 V), a case the track bench does not reach.
     - medium
     - A small PMOS on ENLATE holds the cascode's source at AVDD while boosting,
       and a MIM capacitor keeps ENLATE within the rails. The track bench sweeps
       the EN fall from 0.1 to 2.0 ns after the boost starts, VIN at 0.9 and 0.3 V.
     - device_voltage, over the boost path's node pairs and the input gates: 0.077,
       0.083 and 0.079 V at tt, slow and fast (commit 79fa8f2, single-bench runs).
       The inner nodes of the bootstrap's stacked control gates are not in the
       figure, and at fast they put more than AVDD + 0.1 V
       across a device (V9).
   * - V2
     - The comparator kick row failed at every corner with an earlier two-pair
       comparator on the new front end.
     - medium
     - Stronger NK inverters and the kick capacitors on X.
     - comparator_kick: 0.028, -0.074 and 0.028 mV at tt, slow and fast
       (commit d14b832).
   * - V3
     - Turning the bootstrap off pulls the input pin and every plate toward
       AVSS for about 1 ns; with a 2 kohm source the sample moves 1.3 LSB.
     - medium
     - No change. The pin is pulled for about 1 ns, but TOP has opened 42 ns
       before, so the sampled charge does not move: with a 2 kohm source, making
       the source stiff from 5 ns after the sampling instant moves the sample by
       0.006 LSB. The 1.32 LSB between 1 and 2 kohm is a fixed tracking delay of
       about 0.9 ns, which costs no SNDR. Removing the pull needs another
       boost topology, since the PMOS from the boost capacitor cannot turn off
       with its gate at AVDD and the top plate at VIN + AVDD.
     - Track deck copies at tt with a 2 kohm source, outside CI (commit
       79fa8f2). The pin glitch itself stays open.
   * - V4
     - The array pair's gates leak 0.25 to 2.1 nA into X at fast, 85 C, above
       the plan's 20 pA.
     - low
     - The droop is bounded by its own row.
     - comparator_leakage: 0.132 LSB at fast (commit 2e4f9e5), limit 0.25.
   * - V5
     - device_voltage leaves out the bulk.
     - low
     - The track bench prints gate_bulk_over_avdd_v beside it.
     - track: 0.77, 0.79 and 0.75 V over AVDD across the inverted channel.
   * - V6
     - The track bench's power-up case holds EN high from the start.
     - low
     - EN is low while the supplies ramp and rises at 230 ns.
     - device_voltage at every corner (commit 79fa8f2).
   * - V7
     - A TEST pulse while CLK is stopped is lost.
     - low
     - The datasheet states that CLK must run while TEST is high.
     - Datasheet, Ports.
   * - V8
     - A TEST edge with TSEL 10 to 14 clears TDONE with no run to raise it.
     - low
     - Such an edge is ignored, and TDONE keeps its level.
     - rtl_bench, group tsel_none: TDONE high before and after each edge with
       TSEL 10 to 14 (0 failures; the same bench on the earlier logic fails).
   * - V9
     - device_voltage omits the inner nodes of the bootstrap's stacked control
       gates; XNA1 sees AVDD + 0.197 V at fast.
     - low
     - None: no requirement bounds them; the row says so.
     - Track deck copy reading them at fast (commit bb05a99).
