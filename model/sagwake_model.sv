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
  parameter real REFRESH_NS      = 5.0      // output refresh while a phase settles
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

  // The refresh stops once every settling quantity is this close to its target. The next phase
  // edge still computes the exact value.
  localparam real SETTLED_V = 1.0e-6;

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
  logic biased = 1'b0;
  real  bias_ready_ns = 1.0e30;

  // state at last_ns
  real  last_ns = 0.0;
  real  sampled = 0.0;     // differential input held on the capacitors
  real  difference = 0.0;  // differential output
  real  common = 0.0;      // output common mode

  // what drives the state from last_ns to the next event
  real  input_v = 0.0;
  real  vcm_v = 0.0;
  logic sampling = 1'b0;
  logic resetting = 1'b0;
  logic amplifying = 1'b0;
  logic at_gain4 = 1'b0;
  logic settling = 1'b0;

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
        P1D_DELAY_NS <= 0.0 || REFRESH_NS <= 0.0)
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
  // A timer for each rise of pwr_en, and only the one of the latest rise may set biased.
  always @(posedge pwr_en) begin
    bias_ready_ns = $realtime + BIAS_START_NS;
    fork
      begin
        #(BIAS_START_NS);
        if (pwr_en && $realtime >= bias_ready_ns - 1.0e-6)
          biased = 1'b1;
      end
    join_none
  end

  always @(negedge pwr_en) begin
    biased        = 1'b0;
    bias_ready_ns = 1.0e30;
  end

  // CLOSED-FORM SETTLING
  function automatic real approach(input real value, input real target, input real tau_ns,
                                   input real dt_ns);
    approach = target + (value - target) * $exp(-dt_ns / tau_ns);
  endfunction

  // Single pole with a slew limit: a ramp at the slew rate while the error is above slew * tau,
  // then the exponential tail, which starts with the same slope.
  function automatic real slew_approach(input real value, input real target, input real tau_ns,
                                        input real slew_v_ns, input real dt_ns);
    real error;
    real knee;
    real ramp_ns;
    real sign;

    error = target - value;
    sign  = error < 0.0 ? -1.0 : 1.0;
    knee  = slew_v_ns * tau_ns;
    if (error * sign <= knee)
      slew_approach = approach(value, target, tau_ns, dt_ns);
    else begin
      ramp_ns = (error * sign - knee) / slew_v_ns;
      if (dt_ns <= ramp_ns)
        slew_approach = value + sign * slew_v_ns * dt_ns;
      else
        slew_approach = target - sign * knee * $exp(-(dt_ns - ramp_ns) / tau_ns);
    end
  endfunction

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  function automatic real amplified(input logic gain4_set, input real held);
    amplified = gain4_set ? GAIN4 * held + OUT_SHIFT4 : GAIN2 * held + OUT_SHIFT2;
  endfunction

  // STATE UPDATE
  // Brings the state from last_ns to now under the conditions held since then, then takes the
  // conditions for the next interval and shows the outputs.
  task automatic update();
    real dt_ns;

    dt_ns = $realtime - last_ns;
    if (dt_ns > 0.0) begin
      if (sampling)
        sampled = approach(sampled, input_v, SAMPLE_TAU_NS, dt_ns);

      // outputs reset to vcm through their switches
      if (resetting) begin
        difference = approach(difference, 0.0, RESET_TAU_NS, dt_ns);
        common     = approach(common, vcm_v, RESET_TAU_NS, dt_ns);
      end

      // flip-around amplify
      else if (amplifying) begin
        if (at_gain4) begin
          difference = slew_approach(difference, amplified(1'b1, sampled), TAU4_NS, SLEW4_V_NS, dt_ns);
          common     = approach(common, vcm_v + CM_OFFSET_V, TAU4_NS, dt_ns);
        end else begin
          difference = slew_approach(difference, amplified(1'b0, sampled), TAU2_NS, SLEW2_V_NS, dt_ns);
          common     = approach(common, vcm_v + CM_OFFSET_V, TAU2_NS, dt_ns);
        end
      end
    end
    last_ns = $realtime;

    input_v    = inp - inn;
    vcm_v      = vcm;
    sampling   = p1d;
    resetting  = p1;
    amplifying = p2 && pwr_en && biased;
    at_gain4   = g4;

    settling = (sampling && magnitude(input_v - sampled) > SETTLED_V) ||
               (resetting && (magnitude(difference) > SETTLED_V || magnitude(common - vcm_v) > SETTLED_V)) ||
               (!resetting && amplifying && (magnitude(amplified(at_gain4, sampled) - difference) > SETTLED_V ||
                                             magnitude(vcm_v + CM_OFFSET_V - common) > SETTLED_V));

    outp = common + difference / 2.0;
    outn = common - difference / 2.0;
  endtask

  // EVENTS
  initial update();

  always @(p1 or p1d or p2 or pwr_en or biased or g4 or inp or inn or vcm)
    update();

  // REFRESH
  // Outputs are recomputed every REFRESH_NS only while something settles, so that waveforms
  // show the ramp and the tail. A reader at the very time of an edge may still see the value of
  // the last refresh, at most REFRESH_NS old.
  always begin
    wait (settling);
    #(REFRESH_NS);
    update();
  end

endmodule
