// Model runs for the model bench: a ramp histogram, a sine record and the test measurements

`timescale 1ns / 1ps

module horvan_adc_bench;

  localparam real PERIOD_NS = 1000.0 / 12.0;
  localparam real VCM = 0.6;
  localparam real PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       test = 1'b0;
  logic [3:0] tsel = 4'd15;
  real        vinp = VCM;
  real        vinn = VCM;

  logic [9:0] dout;
  logic       valid;
  logic [3:0] tidx;
  logic       tdone;

  horvan_adc adc (
    .CLK   (clk),
    .RST_N (rst_n),
    .EN    (en),
    .TEST  (test),
    .TSEL  (tsel),
    .VINP  (vinp),
    .VINN  (vinn),
    .DOUT  (dout),
    .VALID (valid),
    .TIDX  (tidx),
    .TDONE (tdone)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Settings
  string histogram_file, codes_file, counts_file;
  real   ramp_from, ramp_step;
  integer ramp_samples = 0;
  integer sine_samples = 0;
  integer sine_cycles = 0;
  real   sine_amplitude = 0.0;
  integer measure = -1;
  integer mct_bit = -1;

  string trace_file;
  integer trace_fd = 0;
  integer trace_cycle = 0;

  integer histogram [0:1023];
  integer last_count [0:9];
  integer fd;

  task automatic apply(input real differential);
    vinp = VCM + 0.5 * differential;
    vinn = VCM - 0.5 * differential;
  endtask

  // The sine is a function of time, so it is sampled wherever TOP opens, one
  // frame of 12 clocks apart. It moves in 1 ns steps while the plates track and
  // holds otherwise. Its frequency follows the clock as simulated, because the
  // half period rounds to the picosecond and 4096 frames would gather 33 ns.
  localparam real INPUT_STEP_NS = 1.0;
  logic sine_running = 1'b0;
  real  frame_ns = 1000.0;

  always @(posedge adc.smp)
    while (sine_running && adc.smp === 1'b1) begin
      apply(sine_amplitude * $sin(2.0 * PI * sine_cycles * $realtime / (frame_ns * sine_samples)));
      #(INPUT_STEP_NS);
    end

  // Integrator output (N side less P side, mV) as each test-mode decision is taken,
  // for the first measurement of the run
  always @(posedge adc.cmpck)
    if (trace_fd != 0 && adc.cmpsel === 1'b1) begin
      trace_cycle++;
      $fdisplay(trace_fd, "%0d %.6f", trace_cycle, 1000.0 * (adc.analog.out_v[1] - adc.analog.out_v[0]));
    end

  // One code a conversion: a ramp step goes in while SMP tracks, and the code
  // that comes out belongs to the sample before it. A sine skips one more code,
  // because the sample under way when it starts tracked the old input.
  task automatic convert(input integer samples, input logic sine);
    real edge_ns;
    @(posedge clk);
    edge_ns = $realtime;
    @(posedge clk);
    frame_ns = 12.0 * ($realtime - edge_ns);
    sine_running = sine;
    for (int sample = sine ? -1 : 0; sample <= samples; sample++) begin
      do @(posedge clk); while (!(valid && tidx == 4'd15));
      if (sample > 0) begin
        if (sine)
          $fdisplay(fd, "%0d", dout);
        else
          histogram[dout]++;
      end
      if (sample < samples && !sine)
        apply(ramp_from + ramp_step * sample);
    end
    sine_running = 1'b0;
  endtask

  // One run of the test sequence, TSEL as given; returns after TDONE
  task automatic run_test(input logic [3:0] select, input integer results);
    integer seen;
    @(negedge clk);
    tsel = select;
    test = 1'b1;
    repeat (4) @(negedge clk);
    test = 1'b0;
    seen = 0;
    fork
      begin
        while (seen < results) begin
          @(posedge clk);
          if (valid && tidx != 4'd15) begin
            if (counts_file.len() > 0)
              $fdisplay(fd, "%0d %0d", tidx, dout[7:0]);
            $display("count_%0d = %0d", tidx, dout[7:0]);
            last_count[tidx] = dout[7:0];
            seen++;
          end
        end
        @(posedge clk);
        if (!tdone)
          $fatal(1, "TDONE is low after the last measurement");
      end
      begin
        #(PERIOD_NS * 16.0 * 270.0 * results + 1000.0 * PERIOD_NS);
        $fatal(1, "the test sequence gave %0d of %0d counts", seen, results);
      end
    join_any
    disable fork;
  endtask

  initial begin
    for (int code = 0; code < 1024; code++)
      histogram[code] = 0;

    if ($value$plusargs("ramp_samples=%d", ramp_samples)) begin
      if (!$value$plusargs("ramp_from=%f", ramp_from) || !$value$plusargs("ramp_step=%f", ramp_step)
          || !$value$plusargs("histogram=%s", histogram_file))
        $fatal(1, "a ramp needs +ramp_from, +ramp_step and +histogram");
    end
    if ($value$plusargs("sine_samples=%d", sine_samples)) begin
      if (!$value$plusargs("sine_cycles=%d", sine_cycles) || !$value$plusargs("sine_amplitude=%f", sine_amplitude)
          || !$value$plusargs("codes=%s", codes_file))
        $fatal(1, "a sine needs +sine_cycles, +sine_amplitude and +codes");
    end
    if (!$value$plusargs("counts=%s", counts_file))
      counts_file = "";
    if (!$value$plusargs("mct=%d", mct_bit))
      mct_bit = -1;
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0)
        $fatal(1, "cannot write %s", trace_file);
    end

    if (ramp_samples > 0)
      apply(ramp_from);
    #(3.3 * PERIOD_NS);
    rst_n = 1'b1;
    #(2.0 * PERIOD_NS);
    en = 1'b1;

    if (ramp_samples > 0) begin
      convert(ramp_samples, 1'b0);
      fd = $fopen(histogram_file, "w");
      if (fd == 0)
        $fatal(1, "cannot write %s", histogram_file);
      for (int code = 0; code < 1024; code++)
        $fdisplay(fd, "%0d %0d", code, histogram[code]);
      $fclose(fd);
    end

    if (sine_samples > 0) begin
      fd = $fopen(codes_file, "w");
      if (fd == 0)
        $fatal(1, "cannot write %s", codes_file);
      apply(0.0);
      convert(sine_samples, 1'b1);
      $fclose(fd);
    end

    if (counts_file.len() > 0) begin
      fd = $fopen(counts_file, "w");
      if (fd == 0)
        $fatal(1, "cannot write %s", counts_file);
      apply(0.0);
      run_test(4'd15, 10);
      $fclose(fd);
    end

    // 0 to 8 measures that capacitor and then the offset, 9 the offset alone
    if (mct_bit >= 0) begin
      if (mct_bit > 9)
        $fatal(1, "+mct=%0d names neither a capacitor nor the offset", mct_bit);
      apply(0.0);
      run_test(mct_bit[3:0], 1);
      if (trace_fd != 0) begin
        $fclose(trace_fd);
        trace_fd = 0;
      end
      if (mct_bit == 9)
        $display("offset_lsb = %.4f", (last_count[9] - 128) / 16.0);
      else begin
        run_test(4'd9, 1);
        $display("transition_lsb = %.4f", (last_count[mct_bit] - last_count[9]) / 16.0);
      end
    end

    $display("model run finished at %.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
