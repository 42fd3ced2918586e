// In normal operation we run one 12-clock SAR frame after another, moving the
// sampling switches and the capacitor bottom plates on falling CLK edges and
// firing the comparator in the high half of each clock. A TEST edge turns the
// same array, the integrator and the comparator into a first-order incremental
// converter that counts the ones of 256 decisions for each selected capacitor,
// with every PH2 switching step on its own rising edge. EN low clears the EN
// synchroniser without a clock, which resets the sequencer and forces every
// analog control to its power-down level, while a TEST request and a
// measurement cut by EN are kept for when EN is back.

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

  typedef enum logic {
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

  // EN synchroniser
  //
  // EN low or reset clears both stages at once, and they release on CLK.
  // awake is both PD_N and the reset of the sequencer, so even an EN pulse
  // far shorter than a clock restarts the frame from the top.
  logic power_n;
  logic en_meta, awake;

  assign power_n = EN && RST_N;
  assign PD_N    = awake;

  always_ff @(posedge CLK or negedge power_n)
    if (!power_n) begin
      en_meta <= 1'b0;
      awake   <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      awake   <= en_meta;
    end

  // TEST synchroniser
  logic test_meta, test_sync, test_last;
  logic test_rise;
  logic test_valid;

  // The TEST stages reset high, so that a level held through reset is not
  // taken for a rise; only a rise seen after reset starts a run.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      test_meta <= 1'b1;
      test_sync <= 1'b1;
      test_last <= 1'b1;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
      test_last <= test_sync;
    end

  assign test_rise  = test_sync && !test_last;
  assign test_valid = (TSEL <= 4'd9 || TSEL == 4'd15);

  // Sequencer state, cleared by EN
  mode_t      mode, mode_next;
  logic [3:0] slot, slot_next;
  logic       bit0_due, bit0_due_next;
  logic [8:0] cycle, cycle_next;
  logic [3:0] phase, phase_next;

  // Run requests, kept through power-down
  //
  // owed is the run in progress or next to start, and meas its measurement.
  // meas only moves on when a count is complete, so a measurement that EN
  // cuts is still owed and runs again from its first reset cycle. One more
  // TEST edge is queued behind it.
  logic       owed, owed_next;
  logic [3:0] meas, meas_next;
  logic       run_all, run_all_next;
  logic       queued, queued_next;
  logic [3:0] queued_meas, queued_meas_next;
  logic       queued_all, queued_all_next;
  logic       result_ready, result_ready_next;
  logic [3:0] result_index, result_index_next;
  logic       finished, finished_next;

  always_comb begin
    mode_next          = mode;
    slot_next          = slot;
    bit0_due_next      = bit0_due;
    cycle_next         = cycle;
    phase_next         = phase;
    owed_next          = owed;
    meas_next          = meas;
    run_all_next       = run_all;
    queued_next        = queued;
    queued_meas_next   = queued_meas;
    queued_all_next    = queued_all;
    result_ready_next  = 1'b0;
    result_index_next  = result_index;
    finished_next      = finished && awake;

    if (awake)
      case (mode)
        // The falling edge of slot 0 has already finished the last code and
        // parked the array, so the run can start here.
        CONVERT:
          if (slot == 4'd0 && owed) begin
            mode_next     = MEASURE;
            cycle_next    = '0;
            phase_next    = '0;
            bit0_due_next = 1'b0;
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
                mode_next        = CONVERT;
                slot_next        = '0;
                bit0_due_next    = 1'b0;
                owed_next        = queued;
                meas_next        = queued_meas;
                run_all_next     = queued_all;
                queued_next      = 1'b0;
                finished_next    = !queued;
              end
            end else
              cycle_next = cycle + 9'd1;
          end
        end
      endcase

    // TEST edges are taken at any time after reset, EN high or low. An edge
    // with TSEL 10 to 14 is ignored and leaves TDONE as it was, and an edge
    // that finds a run owed and another queued is dropped.
    if (test_rise && test_valid) begin
      finished_next = 1'b0;
      if (!owed_next) begin
        owed_next    = 1'b1;
        meas_next    = (TSEL == 4'd15) ? 4'd0 : TSEL;
        run_all_next = (TSEL == 4'd15);
      end else if (!queued_next) begin
        queued_next      = 1'b1;
        queued_meas_next = (TSEL == 4'd15) ? 4'd0 : TSEL;
        queued_all_next  = (TSEL == 4'd15);
      end
    end
  end

  always_ff @(posedge CLK or negedge awake)
    if (!awake) begin
      mode     <= CONVERT;
      slot     <= '0;
      bit0_due <= 1'b0;
      cycle    <= '0;
      phase    <= '0;
    end else begin
      mode     <= mode_next;
      slot     <= slot_next;
      bit0_due <= bit0_due_next;
      cycle    <= cycle_next;
      phase    <= phase_next;
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      owed         <= 1'b0;
      meas         <= '0;
      run_all      <= 1'b0;
      queued       <= 1'b0;
      queued_meas  <= '0;
      queued_all   <= 1'b0;
      result_ready <= 1'b0;
      result_index <= '0;
      finished     <= 1'b0;
    end else begin
      owed         <= owed_next;
      meas         <= meas_next;
      run_all      <= run_all_next;
      queued       <= queued_next;
      queued_meas  <= queued_meas_next;
      queued_all   <= queued_all_next;
      result_ready <= result_ready_next;
      result_index <= result_index_next;
      finished     <= finished_next;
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

  // Integrator controls, cleared by EN
  always_ff @(posedge CLK or negedge awake)
    if (!awake) begin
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
  //
  // The pair has no asynchronous reset: clearing both flops at once would
  // pulse a bit whose flops were both set, UP and DN of one plate together
  // among them. awake forces the power-down levels instead, and the pair is
  // cleared on the clock edges that the EN synchroniser needs to release it.
  drive_t drive_rise, drive_fall;
  drive_t want_rise, want_fall;
  drive_t drive;

  assign drive = drive_rise ^ drive_fall;

  assign SMP   = drive.smp && awake;
  assign TOP   = drive.top || !awake;
  assign CMV   = drive.cmv || !awake;
  assign UP    = drive.up & {9{awake}};
  assign DN    = drive.dn & {9{awake}};
  assign CMPCK = drive.cmpck && awake;

  always_comb begin
    want_rise = drive;
    want_rise.cmpck = (mode_next == CONVERT && (slot_next >= 4'd3 || bit0_due_next))
                   || (integrating && phase_next == DECIDE_PHASE);

    case (mode_next)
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

    if (mode == CONVERT) begin
      if (slot == 4'd0) begin
        want_fall.up  = '0;
        want_fall.dn  = '0;
        want_fall.top = 1'b1;
        want_fall.smp = !owed;
        want_fall.cmv = owed;
      end else if (slot == 4'd1)
        want_fall.top = 1'b0;
      else if (slot == 4'd2)
        want_fall.cmv = 1'b1;
      else begin
        want_fall.up = drive.up | (CMPQ ? bit_mask : 9'd0);
        want_fall.dn = drive.dn | (CMPQ ? 9'd0 : bit_mask);
      end
    end
  end

  always_ff @(posedge CLK)
    if (!awake)
      drive_rise <= '0;
    else
      drive_rise <= want_rise ^ drive_fall;

  always_ff @(negedge CLK)
    if (!awake)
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
  //
  // A count is complete on the rising edge that raises result_ready, so it
  // goes out even if EN falls in the half clock before. A code is not: its
  // last decision is taken here, and bit0_due is gone once EN has fallen.
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      DOUT  <= '0;
      VALID <= 1'b0;
      TIDX  <= 4'd15;
      TDONE <= 1'b0;
    end else begin
      VALID <= 1'b0;
      TDONE <= finished;

      if (!awake) begin
        DOUT <= '0;
        TIDX <= 4'd15;
      end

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
    end

endmodule
