// In normal operation we run one 12-clock SAR frame after another, moving the
// sampling switches and the capacitor bottom plates on falling CLK edges and
// firing the comparator in the high half of each clock. A TEST edge turns the
// same array, the integrator and the comparator into a first-order incremental
// converter that counts the ones of 256 decisions for each selected capacitor,
// with every PH2 switching step on its own rising edge.

`timescale 100ps / 100ps

module horvan_ctrl #(
  parameter int STEP_GAP = 1
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       TEST,
  input  logic [3:0] TSEL,
  input  logic       CMPQ,

  output logic [9:0] DOUT,
  output logic       VALID,
  output logic [3:0] TIDX,
  output logic       TDONE,

  output logic       SMP,
  output logic       TOP,
  output logic       CMV,
  output logic [8:0] UP,
  output logic [8:0] DN,
  output logic       SX,
  output logic       RUP,
  output logic       RDN,
  output logic       IRST,
  output logic       PH1,
  output logic       PH2,
  output logic       CMPCK,
  output logic       CMPSEL,
  output logic       PD_N,
  output logic       TEN
);

  // Frame and cycle timing
  localparam int FRAME_LAST    = 11;
  // four integrator cycles (64 clocks, 5.3 us) outlast the OTA's 5 us start-up limit
  localparam int RESET_CYCLES  = 4;
  localparam int LAST_CYCLE    = RESET_CYCLES + 256 - 1;
  localparam int PH2_START     = 12 - 4 * STEP_GAP;
  localparam int PATTERN_START = PH2_START + STEP_GAP;
  localparam int SX_START      = PH2_START + 2 * STEP_GAP;
  localparam int SX_END        = SX_START + 4;
  localparam int PATTERN_END   = SX_END + STEP_GAP;
  localparam int DECIDE_PHASE  = PH2_START - 1;

  typedef enum logic [1:0] {
    POWER_DOWN,
    CONVERT,
    MEASURE
  } mode_t;

  // Array drive, including the comparator clock
  typedef struct packed {
    logic       smp;
    logic       top;
    logic       cmv;
    logic [8:0] up;
    logic [8:0] dn;
    logic       cmpck;
  } drive_t;

  // smp, top, cmv, up, dn, cmpck
  localparam drive_t DRIVE_IDLE = {1'b0, 1'b1, 1'b1, 9'd0, 9'd0, 1'b0};

  // Input synchronisers
  logic en_meta;
  logic test_meta, test_sync, test_last;
  logic test_rise;

  // The TEST stages reset high, so that a level held through reset is not
  // taken for a rise; only a rise seen after reset starts a run.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      en_meta   <= 1'b0;
      test_meta <= 1'b1;
      test_sync <= 1'b1;
      test_last <= 1'b1;
    end else begin
      en_meta   <= EN;
      test_meta <= TEST;
      test_sync <= test_meta;
      test_last <= test_sync;
    end

  assign test_rise = test_sync && !test_last;

  // Sequencer state, rising edge
  mode_t      mode, mode_next;
  logic [3:0] slot, slot_next;
  logic       bit0_due, bit0_due_next;
  logic       test_request, test_request_next;
  logic [3:0] first_meas, first_meas_next;
  logic       run_all, run_all_next;
  logic [3:0] meas, meas_next;
  logic [8:0] cycle, cycle_next;
  logic [3:0] phase, phase_next;
  logic       result_ready, result_ready_next;
  logic [3:0] result_index, result_index_next;
  logic       run_done, run_done_next;

  always_comb begin
    mode_next          = mode;
    slot_next          = slot;
    bit0_due_next      = bit0_due;
    test_request_next  = test_request;
    first_meas_next    = first_meas;
    run_all_next       = run_all;
    meas_next          = meas;
    cycle_next         = cycle;
    phase_next         = phase;
    result_ready_next  = 1'b0;
    result_index_next  = result_index;
    run_done_next      = 1'b0;

    if (!en_meta) begin
      mode_next         = POWER_DOWN;
      slot_next         = '0;
      bit0_due_next     = 1'b0;
      test_request_next = 1'b0;
    end else begin
      // A TEST edge during a run is ignored, and TSEL 10 to 14 selects nothing.
      // The branch runs with the synchronised EN high, so an edge that arrives
      // with EN or a clock before it is kept alike.
      if (test_rise && mode != MEASURE && (TSEL <= 4'd9 || TSEL == 4'd15)) begin
        test_request_next = 1'b1;
        first_meas_next   = (TSEL == 4'd15) ? 4'd0 : TSEL;
        run_all_next      = (TSEL == 4'd15);
      end

      case (mode)
        POWER_DOWN: begin
          mode_next     = CONVERT;
          slot_next     = '0;
          bit0_due_next = 1'b0;
        end

        // The falling edge of slot 0 has already finished the last code and
        // parked the array, so the run can start here.
        CONVERT:
          if (slot == 4'd0 && test_request) begin
            mode_next         = MEASURE;
            test_request_next = 1'b0;
            meas_next         = first_meas;
            cycle_next        = '0;
            phase_next        = '0;
            bit0_due_next     = 1'b0;
          end else begin
            slot_next     = (slot == FRAME_LAST) ? 4'd0 : slot + 4'd1;
            bit0_due_next = (slot == FRAME_LAST);
          end

        MEASURE: begin
          phase_next = phase + 4'd1;
          if (phase == 4'd15) begin
            if (cycle == LAST_CYCLE) begin
              result_ready_next = 1'b1;
              result_index_next = meas;
              cycle_next        = '0;
              if (run_all && meas != 4'd9)
                meas_next = meas + 4'd1;
              else begin
                mode_next     = CONVERT;
                slot_next     = '0;
                bit0_due_next = 1'b0;
                run_done_next = 1'b1;
              end
            end else
              cycle_next = cycle + 9'd1;
          end
        end

        default: mode_next = POWER_DOWN;
      endcase
    end
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      mode         <= POWER_DOWN;
      slot         <= '0;
      bit0_due     <= 1'b0;
      test_request <= 1'b0;
      first_meas   <= '0;
      run_all      <= 1'b0;
      meas         <= '0;
      cycle        <= '0;
      phase        <= '0;
      result_ready <= 1'b0;
      result_index <= '0;
      run_done     <= 1'b0;
      PD_N         <= 1'b0;
    end else begin
      mode         <= mode_next;
      slot         <= slot_next;
      bit0_due     <= bit0_due_next;
      test_request <= test_request_next;
      first_meas   <= first_meas_next;
      run_all      <= run_all_next;
      meas         <= meas_next;
      cycle        <= cycle_next;
      phase        <= phase_next;
      result_ready <= result_ready_next;
      result_index <= result_index_next;
      run_done     <= run_done_next;
      PD_N         <= en_meta;
    end

  // Test cycle decode for the coming clock
  logic       testing, resetting, integrating;
  logic       in_ph2, pattern_on, sx_on;
  logic [8:0] up_pattern, dn_pattern;
  logic       decision;

  assign testing     = (mode_next == MEASURE);
  assign resetting   = testing && (cycle_next < RESET_CYCLES);
  assign integrating = testing && !resetting;
  assign in_ph2      = integrating && (phase_next >= PH2_START);
  assign pattern_on  = integrating && (phase_next >= PATTERN_START) && (phase_next < PATTERN_END);
  assign sx_on       = integrating && (phase_next >= SX_START) && (phase_next < SX_END);

  always_comb begin
    up_pattern = '0;
    dn_pattern = '0;
    if (meas_next <= 4'd8) begin
      up_pattern = 9'd1 << meas_next;
      dn_pattern = up_pattern - 9'd1;
    end
  end

  // Integrator controls
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      TEN    <= 1'b0;
      CMPSEL <= 1'b0;
      IRST   <= 1'b0;
      PH1    <= 1'b0;
      PH2    <= 1'b0;
      SX     <= 1'b0;
      RUP    <= 1'b0;
      RDN    <= 1'b0;
    end else begin
      TEN    <= testing;
      CMPSEL <= testing;
      IRST   <= resetting;
      PH1    <= testing && !in_ph2;
      PH2    <= in_ph2;
      SX     <= sx_on;
      RUP    <= pattern_on && !decision;
      RDN    <= pattern_on && decision;
    end

  // Dual-edge array drive
  //
  // Each drive bit is the XOR of a rising-edge and a falling-edge flop, so
  // either edge can set it without a gated clock. Only one of the two flops
  // changes at a time, which keeps the outputs free of glitches.
  drive_t drive_rise, drive_fall;
  drive_t want_rise, want_fall;
  drive_t drive;

  assign drive = drive_rise ^ drive_fall;

  assign SMP   = drive.smp;
  assign TOP   = drive.top;
  assign CMV   = drive.cmv;
  assign UP    = drive.up;
  assign DN    = drive.dn;
  assign CMPCK = drive.cmpck;

  always_comb begin
    want_rise = drive;
    want_rise.cmpck = (mode_next == CONVERT && (slot_next >= 4'd3 || bit0_due_next))
                   || (integrating && phase_next == DECIDE_PHASE);

    case (mode_next)
      POWER_DOWN: want_rise = DRIVE_IDLE;

      CONVERT:
        if (mode != CONVERT)
          want_rise = DRIVE_IDLE;
        else if (slot_next == 4'd2)
          want_rise.smp = 1'b0;

      MEASURE: begin
        want_rise.smp = 1'b0;
        want_rise.cmv = 1'b1;
        want_rise.top = !in_ph2;
        want_rise.up  = pattern_on ? up_pattern : '0;
        want_rise.dn  = pattern_on ? dn_pattern : '0;
      end

      default: want_rise = DRIVE_IDLE;
    endcase
  end

  logic [8:0] bit_mask;

  assign bit_mask = 9'd1 << (FRAME_LAST - slot);

  always_comb begin
    want_fall       = drive;
    want_fall.cmpck = 1'b0;

    if (mode == POWER_DOWN)
      want_fall = DRIVE_IDLE;
    else if (mode == CONVERT) begin
      if (slot == 4'd0) begin
        want_fall.up  = '0;
        want_fall.dn  = '0;
        want_fall.top = 1'b1;
        want_fall.smp = !test_request;
        want_fall.cmv = test_request;
      end else if (slot == 4'd1)
        want_fall.top = 1'b0;
      else if (slot == 4'd2)
        want_fall.cmv = 1'b1;
      else begin
        want_fall.up = UP | (CMPQ ? bit_mask : 9'd0);
        want_fall.dn = DN | (CMPQ ? 9'd0 : bit_mask);
      end
    end
  end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      drive_rise <= '0;
    else
      drive_rise <= want_rise ^ drive_fall;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)
      drive_fall <= DRIVE_IDLE;
    else
      drive_fall <= want_fall ^ drive_rise;

  // SAR register and test counter, falling edge
  logic [9:1] code;
  logic [7:0] count;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)
      code <= '0;
    else if (mode == CONVERT && slot >= 4'd3)
      code[12 - slot] <= CMPQ;

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      decision <= 1'b0;
      count    <= '0;
    end else if (mode == MEASURE) begin
      if (cycle < RESET_CYCLES) begin
        decision <= 1'b0;
        count    <= '0;
      end else if (phase == DECIDE_PHASE) begin
        decision <= CMPQ;
      end else if (phase == DECIDE_PHASE + 1) begin
        // The count takes the captured decision a clock later, so that one
        // flop alone samples CMPQ and the count always agrees with RUP and RDN.
        if (decision && count != 8'd255)
          count <= count + 8'd1;
      end
    end

  // Results, falling edge
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      DOUT  <= '0;
      VALID <= 1'b0;
      TIDX  <= 4'd15;
      TDONE <= 1'b0;
    end else if (mode == POWER_DOWN) begin
      DOUT  <= '0;
      VALID <= 1'b0;
      TIDX  <= 4'd15;
      TDONE <= 1'b0;
    end else begin
      VALID <= 1'b0;

      if (mode == CONVERT && slot == 4'd0 && bit0_due) begin
        DOUT  <= {code, CMPQ};
        TIDX  <= 4'd15;
        VALID <= 1'b1;
      end

      if (result_ready) begin
        DOUT  <= {2'b00, count};
        TIDX  <= result_index;
        VALID <= 1'b1;
      end

      if (run_done)
        TDONE <= 1'b1;
      if (test_rise)
        TDONE <= 1'b0;
    end

endmodule
