// Real-number model of the Horvan analog part: sampler, split capacitor array,
// comparator and test-mode integrator. The bottom plates track the input through
// their gates as a first-order lag, each side solves the charge on its X and A
// nodes as the logic moves the bottom plates, and in test mode the OTA takes the
// array's charge through SX with finite gain, offset and linear settling.

`timescale 1ns / 1ps

module horvan_adc_model (
  input  logic       SMP,
  input  logic       TOP,
  input  logic       CMV,
  input  logic [8:0] UP,
  input  logic [8:0] DN,
  input  logic       SX,
  input  logic       RUP,
  input  logic       RDN,
  input  logic       IRST,
  input  logic       PH1,
  input  logic       PH2,
  input  logic       CMPCK,
  input  logic       CMPSEL,
  input  logic       PD_N,
  input  logic       TEN,
  input  real        VINP,
  input  real        VINN,
  output logic       CMPQ
);

  localparam int CAPACITORS = 9;
  localparam real PI = 3.14159265358979;
  // Q follows CMPCK by the comparator's resolve time at tt
  localparam real RESOLVE_NS = 2.5;

  // Parameters, ideal values
  real vrefp_v              = 0.9;
  real vrefn_v              = 0.3;
  real vcm_v                = 0.6;
  real unit_f               = 10e-15;
  real bridge_f             = 10e-15 * 16.0 / 15.0;
  real termination_f        = 10e-15;
  real x_to_bottom_f [0:8];
  real a_to_bottom_f [0:8];
  real x_to_termination_f   = 0.0;
  real a_to_termination_f   = 0.0;
  real x_parasitic_f        = 0.0;
  real a_parasitic_f        = 0.0;
  real unit_sigma           = 0.0;
  real bridge_sigma         = 0.0;
  real feedback_f           = 80e-15;
  real csr_f                = 5e-15;
  real summing_parasitic_f  = 0.0;
  real ota_gain             = 1e6;
  real ota_gbw_hz           = 1e15;
  real ota_offset_v         = 0.0;
  real ota_offset_sigma_v   = 0.0;
  real comparator_offset_v  = 0.0;
  real comparator_offset_sigma_v = 0.0;
  real comparator_noise_v   = 0.0;
  real sampling_noise_v     = 0.0;
  real tracking_tau_low_s   = 0.0;
  real tracking_tau_mid_s   = 0.0;
  real tracking_tau_high_s  = 0.0;

  // Run-time settings
  string params_file;
  integer instance_number = 0;
  integer noise_on = 0;
  integer mismatch_seed;
  integer noise_seed;

  // Array, per side (0 P, 1 N), after mismatch
  real cap_f [0:1][0:8];
  real term_f [0:1];
  real bridge_side_f [0:1];
  real x_coupling_f [0:1][0:8];
  real a_coupling_f [0:1][0:8];
  real x_total_f [0:1];
  real a_total_f [0:1];
  real x_from_x [0:1];
  real x_from_a [0:1];
  real a_from_a [0:1];
  real a_from_x [0:1];

  // Drawn offsets of this instance
  real ota_offset_total_v;
  real comparator_offset_total_v;

  // Coupling of X and A to every pattern of bottom plates at one reference
  real x_table_f [0:1][0:511];
  real a_table_f [0:1][0:511];
  real x_free_f [0:1];
  real a_free_f [0:1];

  // Node state, volts against VCM and charges in coulombs
  real free_v [0:1];
  real track_target_v [0:1];
  real track_time_ns;
  real csr_bottom_v [0:1];
  real x_v [0:1];
  real a_v [0:1];
  real x_charge [0:1];
  real a_charge [0:1];
  real csr_charge [0:1];
  real summing_charge [0:1];
  real summing_v [0:1];
  real out_v [0:1];

  // SX phase bookkeeping
  real merged_charge [0:1];
  real summing_charge_settled [0:1];
  real join_time_ns;
  logic joined;

  // Gaussian numbers, from the mismatch or the noise sequence
  function automatic real uniform(input logic noise);
    logic [31:0] raw;
    if (noise)
      raw = $random(noise_seed);
    else
      raw = $random(mismatch_seed);
    return (raw + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian(input logic noise);
    real u1, u2;
    u1 = uniform(noise);
    u2 = uniform(noise);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Parameter file
  task automatic set_param(input string name, input real value, input string where);
    logic known;
    known = 1'b1;
    if (name == "vrefp_v") vrefp_v = value;
    else if (name == "vrefn_v") vrefn_v = value;
    else if (name == "vcm_v") vcm_v = value;
    else if (name == "unit_f") unit_f = value;
    else if (name == "bridge_f") bridge_f = value;
    else if (name == "termination_f") termination_f = value;
    else if (name == "x_to_termination_f") x_to_termination_f = value;
    else if (name == "a_to_termination_f") a_to_termination_f = value;
    else if (name == "x_parasitic_f") x_parasitic_f = value;
    else if (name == "a_parasitic_f") a_parasitic_f = value;
    else if (name == "unit_sigma") unit_sigma = value;
    else if (name == "bridge_sigma") bridge_sigma = value;
    else if (name == "feedback_f") feedback_f = value;
    else if (name == "csr_f") csr_f = value;
    else if (name == "summing_parasitic_f") summing_parasitic_f = value;
    else if (name == "ota_gain") ota_gain = value;
    else if (name == "ota_gbw_hz") ota_gbw_hz = value;
    else if (name == "ota_offset_v") ota_offset_v = value;
    else if (name == "ota_offset_sigma_v") ota_offset_sigma_v = value;
    else if (name == "comparator_offset_v") comparator_offset_v = value;
    else if (name == "comparator_offset_sigma_v") comparator_offset_sigma_v = value;
    else if (name == "comparator_noise_v") comparator_noise_v = value;
    else if (name == "sampling_noise_v") sampling_noise_v = value;
    else if (name == "tracking_tau_low_s") tracking_tau_low_s = value;
    else if (name == "tracking_tau_mid_s") tracking_tau_mid_s = value;
    else if (name == "tracking_tau_high_s") tracking_tau_high_s = value;
    else begin
      known = 1'b0;
      for (int k = 0; k < CAPACITORS; k++) begin
        if (name == $sformatf("x_to_bottom_%0d_f", k)) begin
          x_to_bottom_f[k] = value;
          known = 1'b1;
        end
        if (name == $sformatf("a_to_bottom_%0d_f", k)) begin
          a_to_bottom_f[k] = value;
          known = 1'b1;
        end
      end
    end
    if (!known)
      $fatal(1, "%s: unknown parameter %s", where, name);
  endtask

  task automatic read_params(input string path);
    integer fd, status, fields, number;
    string line, name, rest;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot read the parameter file", path);
    number = 0;
    while (!$feof(fd)) begin
      status = $fgets(line, fd);
      if (status == 0)
        break;
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, number, line);
      set_param(name, value, $sformatf("%s:%0d", path, number));
    end
    $fclose(fd);
  endtask

  // Array of this instance
  function automatic integer units_of(input integer k);
    return 1 << (k >= 4 ? k - 4 : k);
  endfunction

  task automatic build_instance;
    real drawn, determinant;
    for (int side = 0; side < 2; side++) begin
      for (int k = 0; k < CAPACITORS; k++) begin
        cap_f[side][k] = 0.0;
        for (int u = 0; u < units_of(k); u++) begin
          drawn = (instance_number > 0) ? gaussian(1'b0) : 0.0;
          cap_f[side][k] += unit_f * (1.0 + unit_sigma * drawn);
        end
      end
      drawn = (instance_number > 0) ? gaussian(1'b0) : 0.0;
      term_f[side] = termination_f * (1.0 + unit_sigma * drawn);
      drawn = (instance_number > 0) ? gaussian(1'b0) : 0.0;
      bridge_side_f[side] = bridge_f * (1.0 + bridge_sigma * drawn);
    end

    ota_offset_total_v = ota_offset_v;
    comparator_offset_total_v = comparator_offset_v;
    if (instance_number > 0) begin
      ota_offset_total_v += ota_offset_sigma_v * gaussian(1'b0);
      comparator_offset_total_v += comparator_offset_sigma_v * gaussian(1'b0);
    end

    for (int side = 0; side < 2; side++) begin
      x_free_f[side] = x_to_termination_f;
      a_free_f[side] = a_to_termination_f + term_f[side];
      x_total_f[side] = x_free_f[side] + x_parasitic_f + bridge_side_f[side];
      a_total_f[side] = a_free_f[side] + a_parasitic_f + bridge_side_f[side];
      for (int k = 0; k < CAPACITORS; k++) begin
        x_coupling_f[side][k] = x_to_bottom_f[k] + (k >= 4 ? cap_f[side][k] : 0.0);
        a_coupling_f[side][k] = a_to_bottom_f[k] + (k < 4 ? cap_f[side][k] : 0.0);
        x_total_f[side] += x_coupling_f[side][k];
        a_total_f[side] += a_coupling_f[side][k];
      end
      determinant = x_total_f[side] * a_total_f[side] - bridge_side_f[side] * bridge_side_f[side];
      x_from_x[side] = a_total_f[side] / determinant;
      x_from_a[side] = bridge_side_f[side] / determinant;
      a_from_a[side] = x_total_f[side] / determinant;
      a_from_x[side] = bridge_side_f[side] / determinant;
      for (int pattern = 0; pattern < 512; pattern++) begin
        x_table_f[side][pattern] = 0.0;
        a_table_f[side][pattern] = 0.0;
        for (int k = 0; k < CAPACITORS; k++)
          if (pattern[k]) begin
            x_table_f[side][pattern] += x_coupling_f[side][k];
            a_table_f[side][pattern] += a_coupling_f[side][k];
          end
      end
    end
  endtask

  // Charge that the bottom plates put on X and A; the N side takes UP and DN crossed,
  // and a plate at neither reference (the termination always) sits at free_v
  real x_drive [0:1];
  real a_drive [0:1];

  task automatic drive_bottoms;
    logic [8:0] up, dn, rest;
    real above, below;
    above = vrefp_v - vcm_v;
    below = vrefn_v - vcm_v;
    up = UP;
    dn = DN;
    if ((^{up, dn}) === 1'bx) begin
      up = '0;
      dn = '0;
    end
    if ((up & dn) != '0)
      $error("capacitors %b driven to both references", up & dn);
    rest = ~(up | dn);
    x_drive[0] = above * x_table_f[0][up] + below * x_table_f[0][dn]
               + free_v[0] * (x_table_f[0][rest] + x_free_f[0]);
    a_drive[0] = above * a_table_f[0][up] + below * a_table_f[0][dn]
               + free_v[0] * (a_table_f[0][rest] + a_free_f[0]);
    x_drive[1] = above * x_table_f[1][dn] + below * x_table_f[1][up]
               + free_v[1] * (x_table_f[1][rest] + x_free_f[1]);
    a_drive[1] = above * a_table_f[1][dn] + below * a_table_f[1][up]
               + free_v[1] * (a_table_f[1][rest] + a_free_f[1]);
    csr_bottom_v[0] = (RUP === 1'b1) ? above : (RDN === 1'b1) ? below : 0.0;
    csr_bottom_v[1] = (RDN === 1'b1) ? above : (RUP === 1'b1) ? below : 0.0;
  endtask

  // X with A floating, as the summing node sees it
  function automatic real x_seen_f(input integer side);
    return x_total_f[side] - bridge_side_f[side] * bridge_side_f[side] / a_total_f[side];
  endfunction

  function automatic real side_offset(input integer side);
    return (side == 0) ? 0.5 * ota_offset_total_v : -0.5 * ota_offset_total_v;
  endfunction

  function automatic real feedback_factor(input integer side);
    return feedback_f / (feedback_f + x_seen_f(side) + summing_parasitic_f + csr_f);
  endfunction

  // Floating X and A from their charges
  task automatic solve_floating(input integer side);
    real rx, ra;
    rx = x_charge[side] + x_drive[side];
    ra = a_charge[side] + a_drive[side];
    x_v[side] = rx * x_from_x[side] + ra * x_from_a[side];
    a_v[side] = ra * a_from_a[side] + rx * a_from_x[side];
  endtask

  // Integrator output with the summing node alone on Cf
  task automatic solve_summing(input integer side);
    real load, offset;
    load = feedback_f + summing_parasitic_f;
    offset = side_offset(side);
    out_v[side] = (load * offset - summing_charge[side]) / (feedback_f + load / ota_gain);
    summing_v[side] = offset - out_v[side] / ota_gain;
  endtask

  // X, CsR's top plate and the summing node joined by SX, fully settled
  task automatic solve_joined(input integer side);
    real rest, drive, offset, ra;
    ra = a_charge[side] + a_drive[side];
    rest = x_seen_f(side) + summing_parasitic_f + csr_f;
    drive = merged_charge[side] + x_drive[side] + csr_f * csr_bottom_v[side]
          + bridge_side_f[side] * ra / a_total_f[side];
    offset = side_offset(side);
    out_v[side] = ((rest + feedback_f) * offset - drive) / (feedback_f + (rest + feedback_f) / ota_gain);
    summing_v[side] = offset - out_v[side] / ota_gain;
    x_v[side] = summing_v[side];
    a_v[side] = (ra + bridge_side_f[side] * x_v[side]) / a_total_f[side];
    summing_charge_settled[side] = feedback_f * (summing_v[side] - out_v[side])
                                 + summing_parasitic_f * summing_v[side];
  endtask

  // Settings and the instance
  initial begin
    CMPQ = 1'b0;
    joined = 1'b0;
    join_time_ns = 0.0;
    track_time_ns = 0.0;
    for (int k = 0; k < CAPACITORS; k++) begin
      x_to_bottom_f[k] = 0.0;
      a_to_bottom_f[k] = 0.0;
    end
    for (int side = 0; side < 2; side++) begin
      free_v[side] = 0.0;
      track_target_v[side] = 0.0;
      csr_bottom_v[side] = 0.0;
      x_charge[side] = 0.0;
      a_charge[side] = 0.0;
      csr_charge[side] = 0.0;
      summing_charge[side] = 0.0;
      x_v[side] = 0.0;
      a_v[side] = 0.0;
      out_v[side] = 0.0;
      summing_v[side] = 0.0;
    end

    if ($value$plusargs("params=%s", params_file))
      read_params(params_file);
    if (!$value$plusargs("instance=%d", instance_number))
      instance_number = 0;
    if (instance_number < 0)
      $fatal(1, "+instance=%0d is negative", instance_number);
    if (!$value$plusargs("noise=%d", noise_on))
      noise_on = 0;

    mismatch_seed = 7919 * instance_number + 17;
    noise_seed = 104729 * instance_number + 29;
    build_instance();
  end

  // Tracking time constant of a plate with its side's input at v against VCM,
  // a parabola through the block run's values at 0.3, 0.6 and 0.9 V
  function automatic real tracking_tau_ns(input real v);
    real x;
    x = v / 0.3;
    return 1e9 * (tracking_tau_mid_s + 0.5 * x * (tracking_tau_high_s - tracking_tau_low_s)
                  + 0.5 * x * x * (tracking_tau_high_s + tracking_tau_low_s - 2.0 * tracking_tau_mid_s));
  endfunction

  // The free plates move toward the input held since the last event, exactly
  // for a piecewise-constant input, and take the new input as their target
  task automatic track(input real target_p, input real target_n);
    real elapsed, tau;
    elapsed = $realtime - track_time_ns;
    for (int side = 0; side < 2; side++) begin
      tau = tracking_tau_ns(track_target_v[side]);
      if (tau > 0.0)
        free_v[side] = track_target_v[side]
                     + (free_v[side] - track_target_v[side]) * $exp(-elapsed / tau);
      else
        free_v[side] = track_target_v[side];
    end
    track_target_v[0] = target_p;
    track_target_v[1] = target_n;
    track_time_ns = $realtime;
  endtask

  // The free plates follow the input while SMP conducts, hold it once SMP opens and
  // go to VCM with CMV. Sampling starts from VCM, since the plates have settled from
  // the last code's references long before TOP opens.
  always @(posedge SMP) begin
    for (int side = 0; side < 2; side++) begin
      free_v[side] = 0.0;
      track_target_v[side] = 0.0;
    end
    track_time_ns = $realtime;
    track(VINP - vcm_v, VINN - vcm_v);
  end

  always @(VINP, VINN)
    if (SMP === 1'b1)
      track(VINP - vcm_v, VINN - vcm_v);

  always @(negedge SMP) begin
    track(track_target_v[0], track_target_v[1]);
    if (CMV === 1'b1) begin
      free_v[0] = 0.0;
      free_v[1] = 0.0;
    end
  end

  always @(CMV)
    if (CMV === 1'b1 && SMP !== 1'b1) begin
      free_v[0] = 0.0;
      free_v[1] = 0.0;
    end

  // The top plates and CsR's top plate sample VCM as TOP opens. The noise is the
  // voltage across the array that TOP freezes, so its charge sits on the array alone.
  always @(negedge TOP) begin
    real sampled;
    if (SMP === 1'b1)
      track(track_target_v[0], track_target_v[1]);
    drive_bottoms();
    for (int side = 0; side < 2; side++) begin
      sampled = 0.0;
      if (noise_on != 0)
        sampled = gaussian(1'b1) * sampling_noise_v / $sqrt(2.0) * (x_seen_f(side) - x_parasitic_f);
      x_charge[side] = sampled - x_drive[side];
      a_charge[side] = -a_drive[side];
      csr_charge[side] = -csr_f * csr_bottom_v[side];
    end
  end

  // OTA off, and the reset across Cf
  always @(TEN, IRST)
    for (int side = 0; side < 2; side++)
      if (TEN !== 1'b1) begin
        out_v[side] = 0.0;
        summing_v[side] = 0.0;
        summing_charge[side] = 0.0;
      end else if (IRST === 1'b1) begin
        out_v[side] = ota_gain * side_offset(side) / (1.0 + ota_gain);
        summing_v[side] = out_v[side];
        summing_charge[side] = summing_parasitic_f * summing_v[side];
      end else
        solve_summing(side);

  // SX joins X and CsR to the summing node
  always @(posedge SX)
    if (TOP !== 1'b1 && TEN === 1'b1 && IRST !== 1'b1) begin
      joined = 1'b1;
      join_time_ns = $realtime;
      for (int side = 0; side < 2; side++)
        merged_charge[side] = x_charge[side] + csr_charge[side] + summing_charge[side];
    end

  // The loop settles linearly for as long as SX conducted; the charge still
  // missing from Cf stays on X and is lost when TOP closes.
  always @(negedge SX)
    if (joined) begin
      real remainder, start;
      joined = 1'b0;
      drive_bottoms();
      for (int side = 0; side < 2; side++) begin
        solve_joined(side);
        remainder = $exp(-2.0 * PI * ota_gbw_hz * feedback_factor(side)
                         * ($realtime - join_time_ns) * 1e-9);
        start = summing_charge[side];
        summing_charge[side] = summing_charge_settled[side]
                             - remainder * (summing_charge_settled[side] - start);
        csr_charge[side] = csr_f * (x_v[side] - csr_bottom_v[side]);
        x_charge[side] = merged_charge[side] - summing_charge[side] - csr_charge[side];
        solve_summing(side);
      end
    end

  // Comparator
  always @(posedge CMPCK) begin
    real input_v;
    logic decision;
    if (CMPSEL === 1'b1)
      input_v = out_v[0] - out_v[1];
    else if (TOP === 1'b1)
      input_v = 0.0;
    else begin
      drive_bottoms();
      input_v = (x_charge[0] + x_drive[0]) * x_from_x[0] + (a_charge[0] + a_drive[0]) * x_from_a[0]
              - (x_charge[1] + x_drive[1]) * x_from_x[1] - (a_charge[1] + a_drive[1]) * x_from_a[1];
    end
    input_v += comparator_offset_total_v;
    if (noise_on != 0)
      input_v += comparator_noise_v * gaussian(1'b1);
    decision = (input_v <= 0.0);
    if (PD_N === 1'b1)
      CMPQ <= #(RESOLVE_NS) decision;
  end

endmodule
