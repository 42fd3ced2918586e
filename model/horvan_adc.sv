// Horvan converter pins: horvan_ctrl around the real-number model of the analog part

`timescale 1ns / 1ps

module horvan_adc (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       TEST,
  input  logic [3:0] TSEL,
  input  real        VINP,
  input  real        VINN,
  output logic [9:0] DOUT,
  output logic       VALID,
  output logic [3:0] TIDX,
  output logic       TDONE
);

  logic       smp, top, cmv;
  logic [8:0] up, dn;
  logic       sx, rup, rdn, irst, ph1, ph2;
  logic       cmpck, cmpsel, pd_n, ten;
  logic       cmpq;

  horvan_ctrl #(.STEP_GAP(1)) ctrl (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .EN     (EN),
    .TEST   (TEST),
    .TSEL   (TSEL),
    .CMPQ   (cmpq),
    .DOUT   (DOUT),
    .VALID  (VALID),
    .TIDX   (TIDX),
    .TDONE  (TDONE),
    .SMP    (smp),
    .TOP    (top),
    .CMV    (cmv),
    .UP     (up),
    .DN     (dn),
    .SX     (sx),
    .RUP    (rup),
    .RDN    (rdn),
    .IRST   (irst),
    .PH1    (ph1),
    .PH2    (ph2),
    .CMPCK  (cmpck),
    .CMPSEL (cmpsel),
    .PD_N   (pd_n),
    .TEN    (ten)
  );

  horvan_adc_model analog (
    .SMP    (smp),
    .TOP    (top),
    .CMV    (cmv),
    .UP     (up),
    .DN     (dn),
    .SX     (sx),
    .RUP    (rup),
    .RDN    (rdn),
    .IRST   (irst),
    .PH1    (ph1),
    .PH2    (ph2),
    .CMPCK  (cmpck),
    .CMPSEL (cmpsel),
    .PD_N   (pd_n),
    .TEN    (ten),
    .VINP   (VINP),
    .VINN   (VINN),
    .CMPQ   (cmpq)
  );

endmodule
