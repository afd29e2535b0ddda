// Run-time testbench of the real-number model: 2,000 conversions, one in four at gain 4.
`timescale 1ns / 1ps

module model_speed;

  // MODEL AT TYPICAL
  // tt parameters of the model note, with the eight units split 4, 2 and 2
  localparam real A0_VV         = 1515.0;
  localparam real UNITY_HZ      = 43.7e6;
  localparam real SLEW_A        = 29.9e-6;
  localparam real CS_F          = 398.8e-15;
  localparam real CF_F          = 199.4e-15;
  localparam real CX_F          = 199.4e-15;
  localparam real CNODE_F       = 1019.1e-15;
  localparam real CLOAD_F       = 1.02e-12;
  localparam real RON_OHM       = 394.0;
  localparam real OFFSET_V      = 0.74e-6;
  localparam real CM_OFFSET_V   = -0.01e-3;
  localparam real BIAS_START_NS = 195.9;
  localparam real P1D_DELAY_NS  = 2.7;

  localparam real    VCM_V    = 0.6;
  localparam real    LEVEL2_V = 0.2;
  localparam real    LEVEL4_V = 0.1;
  localparam integer OUTPUTS  = 2000;

  // closed-loop figures for the check of each output
  localparam real TOTAL_F = CS_F + CF_F + CX_F;
  localparam real BETA2   = (CF_F + CX_F) / CNODE_F;
  localparam real BETA4   = CF_F / CNODE_F;
  localparam real LOOP2   = 1.0 + 1.0 / (A0_VV * BETA2);
  localparam real LOOP4   = 1.0 + 1.0 / (A0_VV * BETA4);

  real  inp, inn, vcm, outp, outn;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic gain4 = 1'b0;
  logic ready, gain4_out;

  sagwake_model #(
    .A0_VV(A0_VV), .UNITY_HZ(UNITY_HZ), .SLEW_A(SLEW_A), .CS_F(CS_F), .CF_F(CF_F), .CX_F(CX_F),
    .CNODE_F(CNODE_F), .CLOAD_F(CLOAD_F), .RON_OHM(RON_OHM), .OFFSET_V(OFFSET_V),
    .CM_OFFSET_V(CM_OFFSET_V), .BIAS_START_NS(BIAS_START_NS), .P1D_DELAY_NS(P1D_DELAY_NS)
  ) dut (
    .inp(inp), .inn(inn), .vcm(vcm), .outp(outp), .outn(outn),
    .phi1(phi1), .phi2(phi2), .en(en), .rst_n(rst_n), .gain4(gain4),
    .ready(ready), .gain4_out(gain4_out)
  );

  // CLOCKS
  initial begin
    #10.5;
    forever begin
      phi1 = 1'b1;
      #230;
      phi1 = 1'b0;
      #20;
      phi2 = 1'b1;
      #230;
      phi2 = 1'b0;
      #20;
    end
  end

  // WAKE-UP
  initial begin
    vcm   = VCM_V;
    inp   = VCM_V;
    inn   = VCM_V;
    #100;
    rst_n = 1'b1;
    #440.5;
    en = 1'b1;
  end

  // INPUT AND GAIN
  // A new level in the middle of every amplify phase, for the output of the next period. The
  // sign alternates, and every fourth period is at gain 4.
  integer period = 0;
  real    level_v = 0.0;
  real    next_v = 0.0;

  always @(posedge phi2) begin
    #115;
    period  = period + 1;
    gain4   = (period % 4) == 3;
    next_v  = ((period % 2) != 0 ? -1.0 : 1.0) * (gain4 ? LEVEL4_V : LEVEL2_V);
    inp     = VCM_V + next_v / 2.0;
    inn     = VCM_V - next_v / 2.0;
  end

  logic level_gain4 = 1'b0;

  always @(posedge phi1) begin
    level_v     = next_v;
    level_gain4 = gain4;
  end

  // OUTPUTS
  // read just after phi2 falling, where the model holds them
  integer outputs = 0;
  integer outputs4 = 0;
  integer mismatches = 0;
  real    worst_v = 0.0;

  always @(negedge phi2) begin
    real expected;
    real error;

    #0.001;
    if (ready) begin
      outputs = outputs + 1;
      if (gain4_out) begin
        outputs4 = outputs4 + 1;
        expected = (TOTAL_F / CF_F * level_v + OFFSET_V / BETA4) / LOOP4;
      end else
        expected = (TOTAL_F / (CF_F + CX_F) * level_v + OFFSET_V / BETA2) / LOOP2;
      error = outp - outn - expected;
      if (error < 0.0)
        error = -error;
      if (error > worst_v)
        worst_v = error;
      if (gain4_out !== level_gain4)
        mismatches = mismatches + 1;
      if (outputs == OUTPUTS) begin
        $display("outputs = %0d", outputs);
        $display("gain4_outputs = %0d", outputs4);
        $display("gain_mismatches = %0d", mismatches);
        $display("worst_error_uv = %.3f", worst_v * 1.0e6);
        $display("end_ns = %.1f", $realtime);
        $finish;
      end
    end
  end

endmodule
