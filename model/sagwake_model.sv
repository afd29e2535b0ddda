// Real-number model of the sagwake switched-capacitor stage, gain 2 or 4.
`timescale 1ns / 1ps

module sagwake_model #(
  // Every circuit parameter comes from block simulations at the corner. The start-up check
  // refuses a model left at its defaults, except for the two offsets, which can be zero.
  parameter real A0_VV           = 0.0,     // OTA DC differential gain
  parameter real UNITY_HZ        = 0.0,     // OTA unity-gain frequency, loaded by the stage
  parameter real SLEW_A          = 0.0,     // OTA output current, input fully steered
  parameter real CS_F            = 0.0,     // sampling capacitor, both settings
  parameter real CF_F            = 0.0,     // feedback capacitor, both settings
  parameter real CX_F            = 0.0,     // feedback at gain 2, sampling at gain 4
  parameter real CNODE_F         = 0.0,     // summing node in phase 2, Cs + Cf + Cx + OTA input
  parameter real CLOAD_F         = 0.0,     // load on each output
  parameter real RON_OHM         = 0.0,     // switch on-resistance at mid-rail
  parameter real OFFSET_V        = 0.0,     // OTA input offset
  parameter real CM_OFFSET_V     = 0.0,     // output common mode against vcm
  parameter real BIAS_START_NS   = 0.0,     // pwr_en to bias within 1 %
  parameter real P1D_DELAY_NS    = 0.0,     // p1d falls after p1
  parameter real STEP_NS         = 0.1      // integration step
) (
  input  var real inp,
  input  var real inn,
  input  var real vcm,
  output var real outp,
  output var real outn,
  input  logic    phi1,
  input  logic    phi2,
  input  logic    en,
  input  logic    rst_n,
  input  logic    gain4,
  output logic    ready,
  output logic    gain4_out
);

  localparam real PI = 3.14159265358979;

  // CLOSED LOOP, gain 2 and gain 4
  localparam real CTOTAL_F   = CS_F + CF_F + CX_F;
  localparam real BETA2      = (CF_F + CX_F) / CNODE_F;
  localparam real BETA4      = CF_F / CNODE_F;
  localparam real GAIN2      = CTOTAL_F / (CF_F + CX_F) / (1.0 + 1.0 / (A0_VV * BETA2));
  localparam real GAIN4      = CTOTAL_F / CF_F / (1.0 + 1.0 / (A0_VV * BETA4));
  localparam real OUT_SHIFT2 = OFFSET_V / BETA2 / (1.0 + 1.0 / (A0_VV * BETA2));
  localparam real OUT_SHIFT4 = OFFSET_V / BETA4 / (1.0 + 1.0 / (A0_VV * BETA4));
  localparam real TAU2_NS    = 1.0e9 / (2.0 * PI * UNITY_HZ * BETA2);
  localparam real TAU4_NS    = 1.0e9 / (2.0 * PI * UNITY_HZ * BETA4);
  localparam real SLEW2_V_NS = 2.0 * SLEW_A / (CLOAD_F + (CF_F + CX_F) * (1.0 - BETA2)) * 1.0e-9;
  localparam real SLEW4_V_NS = 2.0 * SLEW_A / (CLOAD_F + CF_F * (1.0 - BETA4)) * 1.0e-9;

  // SWITCHES
  localparam real SAMPLE_TAU_NS = RON_OHM * CS_F * 1.0e9;
  localparam real RESET_TAU_NS  = RON_OHM * CLOAD_F * 1.0e9;

  logic pwr_en, pwr_enb, pre, g4;
  logic p1, p1d, p2;
  real  bias_ready_ns;
  real  sampled;     // differential input held on Cs and Cf
  real  difference;  // differential output
  real  common;      // output common mode

  sagwake_seq seq (
    .phi1      (phi1),
    .phi2      (phi2),
    .en        (en),
    .rst_n     (rst_n),
    .pwr_en    (pwr_en),
    .pwr_enb   (pwr_enb),
    .pre       (pre),
    .ready     (ready),
    .gain4     (gain4),
    .g4        (g4),
    .gain4_out (gain4_out)
  );

  initial begin
    if (A0_VV <= 0.0 || UNITY_HZ <= 0.0 || SLEW_A <= 0.0 || CS_F <= 0.0 || CF_F <= 0.0 ||
        CX_F <= 0.0 || CNODE_F < CTOTAL_F || CLOAD_F <= 0.0 || RON_OHM <= 0.0 || BIAS_START_NS <= 0.0 ||
        P1D_DELAY_NS <= 0.0)
      $fatal(1, "sagwake_model: a circuit parameter is missing or out of range");
  end

  // PHASES
  // As the phase drivers: pre holds phase 1, and p2 waits for p1d.
  assign p1 = phi1 | pre;

  initial p1d = 1'b0;

  always @(posedge p1) p1d = 1'b1;

  always @(negedge p1) begin
    #(P1D_DELAY_NS);
    if (!p1)
      p1d = 1'b0;
  end

  assign p2 = phi2 & ~pre & ~p1d;

  // BIAS START
  initial bias_ready_ns = 1.0e30;

  always @(posedge pwr_en) bias_ready_ns = $realtime + BIAS_START_NS;

  always @(negedge pwr_en) bias_ready_ns = 1.0e30;

  // CHARGE AND SETTLING
  initial begin
    sampled    = 0.0;
    difference = 0.0;
    common     = 0.0;
    forever begin
      #(STEP_NS);
      step(STEP_NS);
    end
  end

  function automatic real approach(input real value, input real target, input real tau_ns,
                                   input real dt_ns);
    approach = value + (target - value) * (1.0 - $exp(-dt_ns / tau_ns));
  endfunction

  task automatic step(input real dt_ns);
    real change;
    real limit;
    real target;
    real tau_ns;

    // bottom plates follow the input until p1d opens
    if (p1d)
      sampled = approach(sampled, inp - inn, SAMPLE_TAU_NS, dt_ns);

    // outputs reset to vcm through their switches
    if (p1) begin
      difference = approach(difference, 0.0, RESET_TAU_NS, dt_ns);
      common     = approach(common, vcm, RESET_TAU_NS, dt_ns);
    end

    // flip-around amplify: single pole with a slew limit
    else if (p2 && pwr_en && ($realtime >= bias_ready_ns)) begin
      target = g4 ? GAIN4 * sampled + OUT_SHIFT4 : GAIN2 * sampled + OUT_SHIFT2;
      tau_ns = g4 ? TAU4_NS : TAU2_NS;
      change = approach(difference, target, tau_ns, dt_ns) - difference;
      limit  = (g4 ? SLEW4_V_NS : SLEW2_V_NS) * dt_ns;
      if (change > limit)
        change = limit;
      else if (change < -limit)
        change = -limit;
      difference = difference + change;
      common     = approach(common, vcm + CM_OFFSET_V, tau_ns, dt_ns);
    end

    outp = common + difference / 2.0;
    outn = common - difference / 2.0;
  endtask

endmodule
