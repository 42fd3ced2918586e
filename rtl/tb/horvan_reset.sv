// Reset test of horvan_ctrl, with its inputs unknown and then known

`timescale 1ns / 1ps

module horvan_reset;

  localparam real PERIOD = 1000.0 / 12.0;
  localparam int  OUTPUTS = 47;

  logic       CLK;
  logic       RST_N;
  logic       EN;
  logic       TEST;
  logic [3:0] TSEL;
  logic       CMPQ;

  wire  [9:0] DOUT;
  wire        VALID;
  wire  [3:0] TIDX;
  wire        TDONE;
  wire        SMP, TOP, CMV;
  wire  [8:0] UP, DN;
  wire        SX, RUP, RDN, IRST, PH1, PH2;
  wire        CMPCK, CMPSEL, PD_N, TEN;

  horvan_ctrl ctrl (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .EN     (EN),
    .TEST   (TEST),
    .TSEL   (TSEL),
    .CMPQ   (CMPQ),
    .DOUT   (DOUT),
    .VALID  (VALID),
    .TIDX   (TIDX),
    .TDONE  (TDONE),
    .SMP    (SMP),
    .TOP    (TOP),
    .CMV    (CMV),
    .UP     (UP),
    .DN     (DN),
    .SX     (SX),
    .RUP    (RUP),
    .RDN    (RDN),
    .IRST   (IRST),
    .PH1    (PH1),
    .PH2    (PH2),
    .CMPCK  (CMPCK),
    .CMPSEL (CMPSEL),
    .PD_N   (PD_N),
    .TEN    (TEN)
  );

  // Every output bit, with its name for the report
  wire [OUTPUTS - 1:0] outputs = {DOUT, VALID, TIDX, TDONE, SMP, TOP, CMV, UP, DN,
                                  SX, RUP, RDN, IRST, PH1, PH2, CMPCK, CMPSEL, PD_N, TEN};
  string names[$];

  // listed most significant first, as in outputs
  initial begin
    for (int i = 9; i >= 0; i--) names.push_back($sformatf("DOUT[%0d]", i));
    names.push_back("VALID");
    for (int i = 3; i >= 0; i--) names.push_back($sformatf("TIDX[%0d]", i));
    names.push_back("TDONE");
    names.push_back("SMP");
    names.push_back("TOP");
    names.push_back("CMV");
    for (int i = 8; i >= 0; i--) names.push_back($sformatf("UP[%0d]", i));
    for (int i = 8; i >= 0; i--) names.push_back($sformatf("DN[%0d]", i));
    names.push_back("SX");
    names.push_back("RUP");
    names.push_back("RDN");
    names.push_back("IRST");
    names.push_back("PH1");
    names.push_back("PH2");
    names.push_back("CMPCK");
    names.push_back("CMPSEL");
    names.push_back("PD_N");
    names.push_back("TEN");
  end

  // Bits seen X or Z at any sample after reset is asserted
  logic [OUTPUTS - 1:0] unknown = '0;
  int samples = 0;

  task automatic sample;
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // Clock, once the inputs are known
  bit clock_on = 1'b0;

  always begin
    wait (clock_on);
    #(PERIOD / 2) CLK = !CLK;
  end

  // Every decision the comparator could give, so that both branches run
  int seed = 11;

  always @(negedge CLK)
    if (clock_on)
      CMPQ <= $random(seed) & 1;

  initial begin
    // every input unknown while reset is asserted
    CLK   = 1'bx;
    RST_N = 1'bx;
    EN    = 1'bx;
    TEST  = 1'bx;
    TSEL  = 4'bx;
    CMPQ  = 1'bx;
    #20 RST_N = 1'b0;
    #20 sample;
    #100 sample;

    // inputs known, reset still asserted
    CLK  = 1'b0;
    EN   = 1'b1;
    TEST = 1'b0;
    TSEL = 4'd15;
    CMPQ = 1'b0;
    clock_on = 1'b1;
    repeat (4) begin
      @(posedge CLK);
      #1 sample;
      @(negedge CLK);
      #1 sample;
    end

    // released: conversions, then a measurement started by TEST
    #(PERIOD / 4) RST_N = 1'b1;
    repeat (40) begin
      @(posedge CLK);
      #1 sample;
      @(negedge CLK);
      #1 sample;
    end
    TEST = 1'b1;
    repeat (600) begin
      @(posedge CLK);
      #1 sample;
      @(negedge CLK);
      #1 sample;
    end

    for (int i = OUTPUTS - 1; i >= 0; i--)
      if (unknown[i])
        $display("unknown after reset: %s", names[OUTPUTS - 1 - i]);
    if (names.size() != OUTPUTS)
      $fatal(1, "%0d names for %0d output bits", names.size(), OUTPUTS);
    $display("reset end: %0d samples, %0d output bits", samples, OUTPUTS);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "reset test did not reach its end");
  end

endmodule
