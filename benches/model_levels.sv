// Model side of the model testbench: the transistor deck's clocks, wake-up, input levels and gain4.
`timescale 1ns / 1ps

module model_levels #(
  parameter real VDD_V           = 0.0,
  parameter real EN_RISE_NS      = 0.0,
  parameter real STOP_NS         = 0.0,
  parameter real A0_VV           = 0.0,
  parameter real UNITY_HZ        = 0.0,
  parameter real SLEW_A          = 0.0,
  parameter real CS_F            = 0.0,
  parameter real CF_F            = 0.0,
  parameter real CX_F            = 0.0,
  parameter real CNODE_F         = 0.0,
  parameter real CLOAD_F         = 0.0,
  parameter real RON_OHM         = 0.0,
  parameter real OFFSET_V        = 0.0,
  parameter real CM_OFFSET_V     = 0.0,
  parameter real BIAS_START_NS   = 0.0,
  parameter real P1D_DELAY_NS    = 0.0
);

  real  inp, inn, vcm, outp, outn;
  real  level;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic gain4 = 1'b0;
  logic ready;
  logic gain4_out;

  sagwake_model #(
    .A0_VV(A0_VV), .UNITY_HZ(UNITY_HZ), .SLEW_A(SLEW_A), .CS_F(CS_F), .CF_F(CF_F), .CX_F(CX_F),
    .CNODE_F(CNODE_F), .CLOAD_F(CLOAD_F), .RON_OHM(RON_OHM), .OFFSET_V(OFFSET_V),
    .CM_OFFSET_V(CM_OFFSET_V), .BIAS_START_NS(BIAS_START_NS), .P1D_DELAY_NS(P1D_DELAY_NS)
  ) dut (
    .inp(inp), .inn(inn), .vcm(vcm), .outp(outp), .outn(outn),
    .phi1(phi1), .phi2(phi2), .en(en), .rst_n(rst_n), .gain4(gain4), .ready(ready),
    .gain4_out(gain4_out)
  );

  // CLOCKS
  // the 50 % points of the deck's 1 ns edges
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

  // INPUT LEVELS AND GAIN
  // levels.txt holds lines of "time_ns level_v gain4", the same schedule as the deck's PWLs
  initial begin
    integer file;
    integer found;
    integer setting;
    real    at_ns;
    real    value;

    vcm   = VDD_V / 2.0;
    level = 0.0;
    inp   = vcm;
    inn   = vcm;
    file  = $fopen("levels.txt", "r");
    if (file == 0)
      $fatal(1, "model_levels: levels.txt is missing");
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %f %d\n", at_ns, value, setting);
      if (found != 3 || (setting != 0 && setting != 1))
        $fatal(1, "model_levels: levels.txt has an unreadable line");
      if (at_ns > $realtime)
        #(at_ns - $realtime);
      level = value;
      inp   = vcm + level / 2.0;
      inn   = vcm - level / 2.0;
      gain4 = setting[0];
    end
    $fclose(file);
  end

  // WAKE-UP
  initial begin
    if (VDD_V <= 0.0 || EN_RISE_NS <= 100.0 || STOP_NS <= EN_RISE_NS)
      $fatal(1, "model_levels: supply, wake-up or stop time not given");
    #100;
    rst_n = 1'b1;
    #(EN_RISE_NS - 100.0);
    en = 1'b1;
  end

  // SAMPLES
  // The model computes its outputs at phi2 falling and holds them, so they are read 1 ps later,
  // after that edge's update.
  always @(posedge ready) $display("ready %.3f", $realtime);

  always @(negedge phi2)
    if (ready) begin
      #0.001;
      $display("sample %.3f %.9f %.9f %.9f %0d", $realtime - 0.001, dut.sampled, outp - outn,
               (outp + outn) / 2.0, gain4_out);
    end

  initial begin
    #(STOP_NS);
    $display("done %.3f", $realtime);
    $finish;
  end

endmodule
