// Self-checking testbench of horvan_ctrl around the real-number model

`timescale 1ns / 1ps

module horvan_bench;

  localparam real PERIOD         = 1000.0 / 12.0;
  localparam real LSB            = 1.2 / 1024.0;
  localparam real VCM            = 0.6;
  localparam int  FRAME          = 12;
  localparam int  MEASURE_CLOCKS = 260 * 16;
  localparam int  CONVERSION     = 15;

  // Pins
  logic       CLK   = 1'b0;
  logic       RST_N = 1'b1;
  logic       EN    = 1'b0;
  logic       TEST  = 1'b0;
  logic [3:0] TSEL  = 4'd15;
  real        VINP  = VCM;
  real        VINN  = VCM;
  wire  [9:0] DOUT;
  wire        VALID;
  wire  [3:0] TIDX;
  wire        TDONE;

  horvan_adc dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .EN    (EN),
    .TEST  (TEST),
    .TSEL  (TSEL),
    .VINP  (VINP),
    .VINN  (VINN),
    .DOUT  (DOUT),
    .VALID (VALID),
    .TIDX  (TIDX),
    .TDONE (TDONE)
  );

  bit clock_on = 1'b1;

  always #(PERIOD / 2)
    if (clock_on)
      CLK = !CLK;

  // Check bookkeeping
  string group_names[$];
  int    group_checks[$];
  int    group_failed[$];
  int    checks   = 0;
  int    failures = 0;

  function automatic void check(input string group, input bit ok, input string message);
    int slot = -1;
    foreach (group_names[i])
      if (group_names[i] == group)
        slot = i;
    if (slot < 0) begin
      group_names.push_back(group);
      group_checks.push_back(0);
      group_failed.push_back(0);
      slot = group_names.size() - 1;
    end
    group_checks[slot] = group_checks[slot] + 1;
    checks = checks + 1;
    if (!ok) begin
      group_failed[slot] = group_failed[slot] + 1;
      failures = failures + 1;
      $display("FAIL %s at %0.3f us: %s", group, $realtime / 1000.0, message);
    end
  endfunction

  // Result monitor
  //
  // VALID rises on a falling CLK edge, so every result is taken on the rising
  // edge in the middle of its pulse and queued for the sequence below.
  typedef struct packed {
    int     value;
    int     index;
    bit     done;
    longint clock;
    longint rise_ps;
  } result_t;

  // Icarus has no queue of structs, so the queue holds them packed
  logic [$bits(result_t) - 1:0] results[$];
  longint  clocks         = 0;
  realtime valid_rise     = 0;
  bit      monitoring     = 1'b0;
  bit      valid_last     = 1'b0;
  int      unknown_clocks = 0;
  int      wide_valid     = 0;

  always @(posedge VALID)
    valid_rise = $realtime;

  always @(posedge CLK) begin
    result_t result;
    clocks = clocks + 1;
    if (monitoring) begin
      // $isunknown flagged known values in this block under Icarus 13, so the
      // test is a reduction that turns any X or Z bit into X
      if ((^{DOUT, VALID, TIDX, TDONE}) === 1'bx)
        unknown_clocks = unknown_clocks + 1;
      if (VALID === 1'b1) begin
        if (valid_last)
          wide_valid = wide_valid + 1;
        result.value   = DOUT;
        result.index   = TIDX;
        result.done    = TDONE;
        result.clock   = clocks;
        result.rise_ps = longint'(valid_rise * 1000.0);
        results.push_back(result);
      end
    end
    valid_last = (VALID === 1'b1);
  end

  // UP and DN of one plate, on every change of either
  bit      plates_watched = 1'b0;
  longint  plate_changes  = 0;
  int      plate_overlaps = 0;

  always @(dut.up, dut.dn)
    if (plates_watched) begin
      plate_changes = plate_changes + 1;
      if ((dut.up & dut.dn) !== 9'd0) begin
        plate_overlaps = plate_overlaps + 1;
        if (plate_overlaps <= 10)
          $display("FAIL up_dn at %0.4f us: UP %b DN %b", $realtime / 1000.0, dut.up, dut.dn);
      end
    end

  // Each drive output is the XOR of a rising-edge and a falling-edge flop. If
  // both flops of one output change at the same instant while the outputs are
  // enabled, the output can pulse for the skew between them, which no
  // zero-delay check above would see.
  localparam int DRIVE_BITS = $bits(dut.ctrl.drive_rise);

  logic [DRIVE_BITS - 1:0] rise_last = '0;
  logic [DRIVE_BITS - 1:0] fall_last = '0;
  realtime rise_changed [DRIVE_BITS];
  realtime fall_changed [DRIVE_BITS];
  int      pair_hazards = 0;

  initial
    for (int i = 0; i < DRIVE_BITS; i++) begin
      rise_changed[i] = -1.0;
      fall_changed[i] = -1.0;
    end

  always @(dut.ctrl.drive_rise) begin
    for (int i = 0; i < DRIVE_BITS; i++)
      if (dut.ctrl.drive_rise[i] !== rise_last[i]) begin
        rise_changed[i] = $realtime;
        if (plates_watched && fall_changed[i] == $realtime && dut.ctrl.awake === 1'b1)
          pair_hazards = pair_hazards + 1;
      end
    rise_last = dut.ctrl.drive_rise;
  end

  always @(dut.ctrl.drive_fall) begin
    for (int i = 0; i < DRIVE_BITS; i++)
      if (dut.ctrl.drive_fall[i] !== fall_last[i]) begin
        fall_changed[i] = $realtime;
        if (plates_watched && rise_changed[i] == $realtime && dut.ctrl.awake === 1'b1)
          pair_hazards = pair_hazards + 1;
      end
    fall_last = dut.ctrl.drive_fall;
  end

  // Stimulus helpers
  real held = 0.0;

  task automatic set_input(input real vdiff);
    held = vdiff;
    VINP = VCM + vdiff / 2.0;
    VINN = VCM - vdiff / 2.0;
  endtask

  function automatic int ideal_code(input real vdiff);
    real position;
    position = $floor(vdiff / LSB) + 512.0;
    if (position < 0.0)
      return 0;
    if (position > 1023.0)
      return 1023;
    return int'(position);
  endfunction

  // resumes 1 ns after a rising edge, well before the falling edge that samples
  task automatic wait_clocks(input int count);
    repeat (count) @(posedge CLK);
    #1;
  endtask

  task automatic next_result(output result_t result, output bit got, input int limit = FRAME + 2);
    int waited = 0;
    while (results.size() == 0 && waited < limit) begin
      wait_clocks(1);
      waited++;
    end
    got = (results.size() != 0);
    if (got)
      result = results.pop_front();
    else
      result = '0;
  endtask

  task automatic pulse_test(input logic [3:0] select);
    TSEL = select;
    TEST = 1'b1;
    wait_clocks(4);
    TEST = 1'b0;
  endtask

  // Result checks
  task automatic check_code(input string group, input result_t result, input real vdiff, input string what);
    int want = ideal_code(vdiff);
    check(group, result.value == want,
          $sformatf("%s: code %0d for %0.6f V, ideal %0d", what, result.value, vdiff, want));
    check("tidx_conversion", result.index == CONVERSION,
          $sformatf("%s: TIDX %0d with a conversion code", what, result.index));
  endtask

  // A conversion result is awaited and checked against the held input.
  task automatic expect_code(input string group, input string what, output result_t result, output bit got);
    next_result(result, got);
    check(group, got, $sformatf("%s: no conversion code within a frame", what));
    if (got)
      check_code(group, result, held, what);
  endtask

  // A run of measurements started by a TEST edge is read to its end. Every
  // conversion code before it must be correct for the held input, and
  // conversions must resume after it with TDONE held high. The counts and the
  // number of codes before the run are left in run_counts and run_leading.
  //
  // saturated is the count that every measurement must give, or -1. A run
  // with another queued behind it ends with TDONE low and no code after it,
  // and a run that EN cut is read from measurement resume on.
  int      run_counts[$];
  int      run_leading;
  longint  run_first_clock;
  longint  run_last_clock;
  int      reference[10];

  initial
    foreach (reference[i])
      reference[i] = -1;

  task automatic read_run(input string group, input int select, input int leading_want,
                          input int saturated = -1, input bit queued = 1'b0,
                          input int resume = -1);
    result_t result, previous;
    bit      got;
    bit      leading_done;
    int      first = (resume >= 0) ? resume : (select == 15) ? 0 : select;
    int      last  = (select == 15) ? 9 : select;

    run_counts.delete();
    run_leading     = 0;
    run_first_clock = -1;
    run_last_clock  = -1;

    forever begin
      next_result(result, got, MEASURE_CLOCKS + 3 * FRAME);
      if (!got) begin
        check(group, 1'b0, $sformatf("TSEL %0d: no result after the TEST edge", select));
        return;
      end
      if (result.index != CONVERSION)
        break;
      run_leading++;
      leading_done = result.done;
      check_code(group, result, held, "code before the run");
      if (run_leading > 2) begin
        check(group, 1'b0, $sformatf("TSEL %0d: run not started within two frames", select));
        return;
      end
    end
    // a code that goes out before the edge is synchronised still shows TDONE
    if (run_leading > 0)
      check("tdone", !leading_done, "TDONE high on the last code before the run");
    if (leading_want >= 0)
      check(group, run_leading == leading_want,
            $sformatf("TSEL %0d: %0d codes before the run, expected %0d", select, run_leading, leading_want));
    run_first_clock = result.clock;

    for (int index = first; ; index++) begin
      check("run_order", result.index == index,
            $sformatf("TSEL %0d: TIDX %0d where measurement %0d is due", select, result.index, index));
      check("tdone", result.done == (index == last && !queued),
            $sformatf("TSEL %0d: TDONE %0d with measurement %0d", select, result.done, index));
      check("counts", result.value <= 255,
            $sformatf("TSEL %0d: count %0d wider than 8 bits", select, result.value));
      if (saturated >= 0)
        check("saturation", result.value == saturated,
              $sformatf("TSEL %0d: count %0d of measurement %0d, saturated %0d expected",
                        select, result.value, index, saturated));
      else if (index < 10 && reference[index] >= 0)
        check("counts", result.value == reference[index],
              $sformatf("TSEL %0d: count %0d of measurement %0d, %0d in the first run",
                        select, result.value, index, reference[index]));
      else if (index == 9)
        check("counts", result.value >= 127 && result.value <= 129,
              $sformatf("TSEL %0d: offset count %0d, ideal 128", select, result.value));
      else
        check("counts", result.value >= 143 && result.value <= 145,
              $sformatf("TSEL %0d: count %0d of capacitor %0d, ideal 144", select, result.value, index));
      if (index != first)
        check("run_timing", result.clock - previous.clock == MEASURE_CLOCKS,
              $sformatf("TSEL %0d: %0d clocks between counts", select, result.clock - previous.clock));
      run_counts.push_back(result.value);
      previous = result;
      if (index >= last)
        break;
      next_result(result, got, MEASURE_CLOCKS + FRAME);
      if (!got) begin
        check("run_order", 1'b0, $sformatf("TSEL %0d: no count after measurement %0d", select, index));
        return;
      end
    end
    run_last_clock = previous.clock;

    begin
      string listed = "";
      foreach (run_counts[i])
        listed = {listed, $sformatf(" %0d", run_counts[i])};
      $display("run TSEL %0d counts:%s", select, listed);
    end

    // conversions resume
    if (!queued)
      for (int step = 0; step < 2; step++) begin
        expect_code(group, $sformatf("TSEL %0d: code %0d after the run", select, step + 1), result, got);
        if (got)
          check("tdone", result.done, $sformatf("TSEL %0d: TDONE low on a code after the run", select));
      end
  endtask

  // The first result after EN or reset must be a correct code, on time.
  task automatic check_wake(input string group, input realtime since, output real latency);
    result_t result;
    bit      got;
    latency = 0.0;
    next_result(result, got, 2 * FRAME);
    check(group, got, "no first code");
    if (!got)
      return;
    latency = result.rise_ps / 1000.0 - since;
    check_code(group, result, held, "first code");
    check(group, !result.done, "TDONE high on the first code");
    check(group, latency >= 13 * PERIOD && latency <= 15 * PERIOD && latency <= 2000.0,
          $sformatf("first code after %0.2f clocks", latency / PERIOD));
  endtask

  // A stream of conversions with VALID once every frame
  task automatic check_stream(input string group, input int count);
    result_t result, previous;
    bit      got;
    for (int step = 0; step < count; step++) begin
      expect_code(group, $sformatf("stream code %0d", step + 1), result, got);
      if (!got)
        return;
      if (step > 0)
        check("valid", result.clock - previous.clock == FRAME,
              $sformatf("%0d clocks between conversion codes", result.clock - previous.clock));
      previous = result;
    end
  endtask

  // Power up from reset
  task automatic start_up;
    real latency;
    set_input(0.2);
    #5 RST_N = 1'b0;
    monitoring = 1'b1;
    wait_clocks(3);
    #(PERIOD / 4) RST_N = 1'b1;
    wait_clocks(2);
    #(PERIOD / 4) EN = 1'b1;
    check_wake("start_up", $realtime, latency);
  endtask

  // DC codes across the range
  //
  // Codes are pipelined: each input is set just after the previous code goes
  // out, which is before the next sample is taken, so result n belongs to
  // input n - 1.
  real sweep_inputs[$];

  task automatic sweep_codes;
    result_t result, previous;
    bit      got;

    for (int code = 0; code < 1024; code++)
      sweep_inputs.push_back((code - 512 + 0.5) * LSB);
    for (int code = 3; code < 1024; code += 37) begin
      sweep_inputs.push_back((code - 512 + 0.05) * LSB);
      sweep_inputs.push_back((code - 512 + 0.95) * LSB);
    end
    sweep_inputs.push_back(-0.75);
    sweep_inputs.push_back(0.75);
    sweep_inputs.push_back(-0.6);
    sweep_inputs.push_back(0.6 - 0.5 * LSB);

    next_result(previous, got);
    set_input(sweep_inputs[0]);
    foreach (sweep_inputs[i]) begin
      next_result(result, got);
      if (i + 1 < sweep_inputs.size())
        set_input(sweep_inputs[i + 1]);
      check("codes", got, "no code within a frame");
      if (!got)
        return;
      check_code("codes", result, sweep_inputs[i], "sweep");
      check("valid", result.clock - previous.clock == FRAME,
            $sformatf("%0d clocks between conversion codes", result.clock - previous.clock));
      previous = result;
    end
  endtask

  // Every queued result is taken: codes must be correct for the held input,
  // and counts must equal the first run's.
  task automatic take_results(input string group, input string what,
                              output int codes, output int counts, output result_t last);
    result_t result;
    codes  = 0;
    counts = 0;
    last   = '0;
    while (results.size() != 0) begin
      result = results.pop_front();
      last   = result;
      if (result.index == CONVERSION) begin
        codes++;
        check_code(group, result, held, what);
      end else begin
        counts++;
        check(group, result.index < 10 && reference[result.index] >= 0
                     && result.value == reference[result.index],
              $sformatf("%s: count %0d of measurement %0d", what, result.value, result.index));
      end
    end
  endtask

  // Analog controls at their power-down levels
  task automatic check_power_down(input string group, input string what);
    check(group, dut.pd_n === 1'b0 && dut.ten === 1'b0 && dut.cmpsel === 1'b0
                 && dut.irst === 1'b0 && dut.sx === 1'b0 && dut.rup === 1'b0 && dut.rdn === 1'b0
                 && dut.ph1 === 1'b0 && dut.ph2 === 1'b0 && dut.cmpck === 1'b0 && dut.smp === 1'b0
                 && dut.up === 9'd0 && dut.dn === 9'd0 && dut.top === 1'b1 && dut.cmv === 1'b1,
          $sformatf("%s: PD_N %b TEN %b IRST %b SX %b RUP %b RDN %b CMPCK %b SMP %b TOP %b UP %b DN %b",
                    what, dut.pd_n, dut.ten, dut.irst, dut.sx, dut.rup, dut.rdn, dut.cmpck,
                    dut.smp, dut.top, dut.up, dut.dn));
  endtask

  // TEN rises on the rising edge that starts a run
  task automatic wait_run_start(input string group, output bit started);
    started = 1'b0;
    for (int waited = 0; waited < 3 * FRAME && !started; waited++) begin
      @(posedge CLK);
      #1;
      started = (dut.ten === 1'b1);
    end
    check(group, started, $sformatf("no run within %0d clocks of the TEST edge", 3 * FRAME));
  endtask

  // Fixed-seed random numbers for the mode changes
  int random_seed = 2718;
  int random_events[4];
  int random_counts = 0;

  initial
    foreach (random_events[i])
      random_events[i] = 0;

  function automatic int random_below(input int limit);
    return ($random(random_seed) & 32'h7fff_ffff) % limit;
  endfunction

  // Phase of the EN edges against the rising CLK edge, in 18 steps over a clock
  function automatic real clock_phase(input int step);
    return (step == 0) ? 0.01 : (step == 17) ? PERIOD - 0.01 : (step - 0.5) * PERIOD / 16.0;
  endfunction

  // Main sequence
  initial begin : stimulus
    result_t result, last;
    bit      got;
    int      offset, select, saturated, codes, counts, leading;
    int      leading_worst;
    longint  pulse_clock, since_clock, run_end_clock;
    real     latency, worst_latency, worst_phase, phase;
    realtime since;

    start_up;
    plates_watched = 1'b1;

    if ($value$plusargs("saturation=%d", saturated)) begin
      check_stream("saturation", 3);
      pulse_test(4'd15);
      read_run("saturation", 15, 1, saturated);
    end else begin
      sweep_codes;

      // every single measurement, from TEST edges at several points of a
      // conversion; these counts are the reference for the runs below
      for (select = 0; select <= 9; select++) begin
        offset = (select == 9) ? 10 : select % 8;
        set_input(-0.55 + 0.113 * select);
        expect_code("test_in_conversion", "before the TEST edge", result, got);
        wait_clocks(offset);
        fork
          pulse_test(select[3:0]);
          read_run("test_in_conversion", select, (offset <= 8) ? 1 : 2);
        join
        if (run_counts.size() == 1)
          reference[select] = run_counts[0];
      end

      // TSEL 10 to 14 start nothing, and TDONE stays high from the run before
      for (select = 10; select <= 14; select++) begin
        set_input(0.37 - 0.091 * select);
        expect_code("tsel_none", "before the TEST edge", result, got);
        check("tdone", TDONE === 1'b1, $sformatf("TDONE low before the TSEL %0d edge", select));
        wait_clocks(3);
        fork
          pulse_test(select[3:0]);
          check_stream("tsel_none", 2 * FRAME);
        join
        check("tdone", TDONE === 1'b1, $sformatf("TDONE low after a TSEL %0d edge", select));
      end

      // all ten measurements; an edge during the run queues one more run
      // straight after it, and a further edge while that one waits is dropped
      set_input(0.0123);
      expect_code("test_queued", "before the TEST edge", result, got);
      wait_clocks(2);
      fork
        pulse_test(4'd15);
        read_run("test_queued", 15, 1, -1, 1'b1);
        begin
          wait_clocks(4 * MEASURE_CLOCKS + 777);
          pulse_test(4'd2);
          wait_clocks(1000);
          pulse_test(4'd6);
        end
      join
      run_end_clock = run_last_clock;
      read_run("test_queued", 2, 0);
      check("test_queued", run_end_clock >= 0 && run_first_clock >= 0
                           && run_first_clock - run_end_clock == MEASURE_CLOCKS + 1,
            $sformatf("%0d clocks from the last count of a run to the first of the queued run",
                      run_first_clock - run_end_clock));

      // EN low in a conversion
      set_input(-0.3217);
      expect_code("en_drop", "before EN falls", result, got);
      wait_clocks(5);
      EN = 1'b0;
      wait_clocks(6);
      check("en_drop", results.size() == 0, "a result while EN is low");
      check("tdone", TDONE === 1'b0, "TDONE high while EN is low");
      set_input(0.4411);
      #(PERIOD / 3) EN = 1'b1;
      check_wake("en_drop", $realtime, latency);
      check_stream("en_drop", 3);

      // EN low in a measurement: the run goes on with the cut measurement,
      // from its start
      set_input(-0.0871);
      expect_code("en_drop", "before the TEST edge", result, got);
      pulse_test(4'd15);
      wait_clocks(MEASURE_CLOCKS + 1500);
      take_results("en_drop", "before EN falls", codes, counts, last);
      check("en_drop", counts == 1 && last.index == 0,
            $sformatf("%0d counts before EN falls, the last of measurement %0d", counts, last.index));
      EN = 1'b0;
      wait_clocks(6);
      check("en_drop", results.size() == 0, "a result while EN is low");
      #(PERIOD / 3) EN = 1'b1;
      since_clock = clocks;
      read_run("en_drop", 15, 0, -1, 1'b0, 1);
      check("en_drop", run_first_clock >= 0 && run_first_clock - since_clock >= MEASURE_CLOCKS,
            $sformatf("measurement 1 gave its count %0d clocks after EN rose", run_first_clock - since_clock));

      // reset in a conversion
      set_input(0.5123);
      expect_code("reset", "before reset", result, got);
      wait_clocks(6);
      RST_N = 1'b0;
      wait_clocks(3);
      check("reset", results.size() == 0, "a result in reset");
      set_input(-0.2468);
      #(PERIOD / 4) RST_N = 1'b1;
      check_wake("reset", $realtime, latency);
      check_stream("reset", 3);

      // reset in a measurement ends the run
      expect_code("reset", "before the TEST edge", result, got);
      pulse_test(4'd15);
      wait_clocks(2 * MEASURE_CLOCKS + 321);
      results.delete();
      RST_N = 1'b0;
      wait_clocks(3);
      set_input(0.1357);
      #(PERIOD / 4) RST_N = 1'b1;
      check_wake("reset", $realtime, latency);
      check_stream("reset", 3);

      // TEST rising in reset and held high after it
      expect_code("test_through_reset", "before reset", result, got);
      wait_clocks(4);
      RST_N = 1'b0;
      wait_clocks(2);
      TSEL = 4'd15;
      TEST = 1'b1;
      wait_clocks(3);
      set_input(-0.4321);
      #(PERIOD / 4) RST_N = 1'b1;
      check_wake("test_through_reset", $realtime, latency);
      check_stream("test_through_reset", 2 * FRAME);
      TEST = 1'b0;
      check_stream("test_through_reset", 3);

      // TEST high from a started run through reset
      TEST = 1'b1;
      wait_clocks(FRAME + 900);
      results.delete();
      RST_N = 1'b0;
      wait_clocks(3);
      set_input(0.2987);
      #(PERIOD / 4) RST_N = 1'b1;
      check_wake("test_through_reset", $realtime, latency);
      check_stream("test_through_reset", 2 * FRAME);
      TEST = 1'b0;
      check_stream("test_through_reset", 3);

      // a TEST edge with EN, half a clock before it and 1 to 40 clocks before it
      leading_worst = 0;
      for (int lead = -1; lead <= 40; lead++) begin
        EN = 1'b0;
        TSEL = 4'd5;
        set_input((6 * lead - 130.5) * LSB);
        wait_clocks(6);
        check("test_before_en", results.size() == 0, "a result while EN is low");
        #(PERIOD / 4) TEST = 1'b1;
        if (lead < 0)
          #(PERIOD / 2);
        else
          #(lead * PERIOD);
        EN = 1'b1;
        read_run("test_before_en", 5, -1);
        TEST = 1'b0;
        check("test_before_en", run_counts.size() == 1,
              $sformatf("no run with TEST %0d clocks before EN", lead));
        check("test_before_en", run_leading <= 1,
              $sformatf("%0d codes before the run with TEST %0d clocks before EN", run_leading, lead));
        if (run_leading > leading_worst)
          leading_worst = run_leading;
      end
      $display("test_before_en: at most %0d code(s) before the run", leading_worst);

      // phase of EN against CLK
      worst_latency = 0.0;
      worst_phase   = 0.0;
      for (int step = 0; step <= 17; step++) begin
        phase = clock_phase(step);
        EN = 1'b0;
        wait_clocks(5);
        check("wake_phase", results.size() == 0, "a result while EN is low");
        set_input(-0.58 + 0.067 * step);
        @(posedge CLK);
        #(phase) EN = 1'b1;
        since = $realtime;
        check_wake("wake_phase", since, latency);
        if (latency > worst_latency) begin
          worst_latency = latency;
          worst_phase   = phase;
        end
      end

      // 10 ns EN pulses in a conversion, over the slots of the frame and the
      // phases of the clock; no code may come out wrong
      for (int step = 0; step <= 17; step++) begin
        set_input((52 * step - 451.5) * LSB);
        wait_clocks(FRAME + 2);
        results.delete();
        expect_code("en_pulse_conversion", "before the pulse", result, got);
        repeat (step % FRAME)
          @(posedge CLK);
        @(posedge CLK);
        #(clock_phase(step)) EN = 1'b0;
        #10 EN = 1'b1;
        wait_clocks(3 * FRAME);
        take_results("en_pulse_conversion", $sformatf("pulse %0d", step), codes, counts, last);
        check("en_pulse_conversion", codes >= 2 && counts == 0,
              $sformatf("pulse %0d: %0d codes and %0d counts in three frames", step, codes, counts));
      end

      // 10 ns EN pulses in a measurement: the count is the reference count,
      // from a measurement that ran to its end, or from its rerun
      for (int step = 0; step <= 17; step++) begin
        select = step % 10;
        offset = (step == 17) ? MEASURE_CLOCKS - 1 :
                 (step == 4 || step == 8) ? MEASURE_CLOCKS : 16 * (1 + 15 * step) + step % 16;
        set_input((435.5 - 48 * step) * LSB);
        wait_clocks(FRAME + 2);
        results.delete();
        expect_code("en_pulse_measurement", "before the TEST edge", result, got);
        TSEL = select[3:0];
        TEST = 1'b1;
        wait_run_start("en_pulse_measurement", got);
        TEST = 1'b0;
        if (!got)
          continue;
        repeat (offset)
          @(posedge CLK);
        #(clock_phase(step)) EN = 1'b0;
        pulse_clock = clocks;
        #10 EN = 1'b1;
        codes = 0;
        forever begin
          next_result(result, got, 2 * MEASURE_CLOCKS);
          if (!got || result.index != CONVERSION)
            break;
          check_code("en_pulse_measurement", result, held, "code before the count");
          codes++;
          if (codes > 2 * MEASURE_CLOCKS / FRAME) begin
            got = 1'b0;
            break;
          end
        end
        check("en_pulse_measurement", got, $sformatf("pulse %0d: no count", step));
        if (got) begin
          check("en_pulse_measurement", result.index == select && result.value == reference[select],
                $sformatf("pulse %0d: count %0d of measurement %0d, %0d expected of %0d",
                          step, result.value, result.index, reference[select], select));
          check("en_pulse_measurement", result.clock - pulse_clock <= 2
                                        || result.clock - pulse_clock >= MEASURE_CLOCKS,
                $sformatf("pulse %0d: count %0d clocks after the pulse", step, result.clock - pulse_clock));
          check("en_pulse_measurement", result.done, $sformatf("pulse %0d: TDONE low on the count", step));
        end
        check_stream("en_pulse_measurement", 2);
      end

      // CLK stopped 1000 clocks into a run, then EN low: every analog block
      // powers down without a clock, and the run starts again with EN
      set_input(0.2718);
      wait_clocks(FRAME + 2);
      results.delete();
      expect_code("clock_stop", "before the TEST edge", result, got);
      TSEL = 4'd15;
      TEST = 1'b1;
      wait_run_start("clock_stop", got);
      TEST = 1'b0;
      repeat (1000)
        @(posedge CLK);
      take_results("clock_stop", "before CLK stops", codes, counts, last);
      #(PERIOD / 4) clock_on = 1'b0;
      #1000;
      check("clock_stop", dut.ten === 1'b1 && dut.pd_n === 1'b1, "OTA off before EN falls");
      EN = 1'b0;
      #0.1 check_power_down("clock_stop", "as EN falls");
      #100_000 check_power_down("clock_stop", "100 us after EN fell");
      clock_on = 1'b1;
      wait_clocks(6);
      check_power_down("clock_stop", "with CLK back");
      check("clock_stop", results.size() == 0, "a result while EN is low");
      #(PERIOD / 3) EN = 1'b1;
      read_run("clock_stop", 15, 0);

      // random mode changes: EN drops shorter and longer than a clock, TEST
      // edges and resets at random moments, every result checked as it comes
      set_input(-0.2222);
      wait_clocks(FRAME + 2);
      results.delete();
      for (int change = 0; change < 150; change++) begin
        wait_clocks(random_below(3000));
        #(random_below(83));
        case (random_below(8))
          0, 1: begin
            EN = 1'b0;
            #(1 + random_below(60)) EN = 1'b1;
            random_events[0]++;
          end
          2: begin
            EN = 1'b0;
            wait_clocks(1 + random_below(40));
            EN = 1'b1;
            random_events[1]++;
          end
          3, 4, 5: begin
            select = random_below(11);
            TSEL = (select == 10) ? 4'd15 : select[3:0];
            TEST = 1'b1;
            wait_clocks(4);
            TEST = 1'b0;
            random_events[2]++;
          end
          6: begin
            RST_N = 1'b0;
            #(1 + random_below(100)) RST_N = 1'b1;
            random_events[3]++;
          end
          default: ;
        endcase
        take_results("random_modes", $sformatf("change %0d", change), codes, counts, last);
        random_counts += counts;
      end

      // the runs still owed come to their end, and conversions go on
      for (int chunk = 0; chunk < 25; chunk++) begin
        wait_clocks(MEASURE_CLOCKS + FRAME);
        take_results("random_modes", "after the last change", codes, counts, last);
        random_counts += counts;
        if (counts == 0)
          break;
      end
      check_stream("random_modes", 3);
      $display("random_modes: %0d short EN drops, %0d long EN drops, %0d TEST edges, %0d resets, %0d counts",
               random_events[0], random_events[1], random_events[2], random_events[3], random_counts);

      $display("wake_phase: worst first-code latency %0.3f clocks (%0.4f us), EN %0.2f ns after a rising CLK edge",
               worst_latency / PERIOD, worst_latency / 1000.0, worst_phase);
      $display("first_code_clocks = %0.3f", worst_latency / PERIOD);
      $display("first_code_us = %0.4f", worst_latency / 1000.0);
    end

    // Bus and pulse monitors over the whole run
    check("valid", wide_valid == 0, $sformatf("VALID high for more than one clock %0d times", wide_valid));
    check("valid", unknown_clocks == 0, $sformatf("unknown outputs at %0d rising edges", unknown_clocks));
    check("up_dn", plate_changes > 0 && plate_overlaps == 0,
          $sformatf("UP and DN of one plate high together %0d times in %0d changes",
                    plate_overlaps, plate_changes));
    check("drive_pairs", pair_hazards == 0,
          $sformatf("both flops of one drive output changed together %0d times", pair_hazards));

    foreach (group_names[i])
      $display("group %-20s %6d checks %4d failed", group_names[i], group_checks[i], group_failed[i]);
    $display("bench end: %0d checks, failures %0d", checks, failures);
    $finish;
  end

  // Watchdog in simulated time
  initial begin
    #150_000_000;
    $fatal(1, "bench did not reach its end");
  end

endmodule
