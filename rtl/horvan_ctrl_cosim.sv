// horvan_ctrl flattened to one input and one output vector for d_cosim

// The shim reports a step back in time of more than one time unit as an
// error, and ngspice steps back a few ps whenever it rejects a time point,
// so the time unit is 100 ps.
`timescale 100ps / 100ps

module horvan_ctrl_cosim #(
  parameter int STEP_GAP = 1
) (
  input  logic [8:0]  din,
  output logic [46:24] dout_high,
  output logic [23:0]  dout_low
);

  // ngspice's Icarus shim moves at most 32 bits a port and hangs on a wider
  // one, so we split the output vector in two. Both halves are listed MSB
  // first on the d_cosim line, so the node order is that of dout[46:0].
  logic [46:0] dout;

  assign dout_high = dout[46:24];
  assign dout_low  = dout[23:0];

  horvan_ctrl #(.STEP_GAP(STEP_GAP)) ctrl (
    .CLK    (din[0]),
    .RST_N  (din[1]),
    .EN     (din[2]),
    .TEST   (din[3]),
    .TSEL   (din[7:4]),
    .CMPQ   (din[8]),
    .DOUT   (dout[9:0]),
    .VALID  (dout[10]),
    .TIDX   (dout[14:11]),
    .TDONE  (dout[15]),
    .SMP    (dout[16]),
    .TOP    (dout[17]),
    .CMV    (dout[18]),
    .UP     (dout[27:19]),
    .DN     (dout[36:28]),
    .SX     (dout[37]),
    .RUP    (dout[38]),
    .RDN    (dout[39]),
    .IRST   (dout[40]),
    .PH1    (dout[41]),
    .PH2    (dout[42]),
    .CMPCK  (dout[43]),
    .CMPSEL (dout[44]),
    .PD_N   (dout[45]),
    .TEN    (dout[46])
  );

endmodule
