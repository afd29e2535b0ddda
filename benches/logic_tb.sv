`timescale 1ns / 1ps

module logic_tb;

  // STAGE AT THE EDGE OF THE SPECIFICATION
  localparam real PI            = 3.14159265358979;
  localparam real BIAS_START_NS = 400.0;                  // bias_start limit
  localparam real A0_VV         = 10.0 ** (55.0 / 20.0);  // ota_gain limit
  localparam real SETTLE_NS     = 150.0;                  // settling limit, to 0.1 %

  // nominal values of the design, eight units of 100 fF a side
  localparam real CS_F         = 400.0e-15;
  localparam real CF_F         = 200.0e-15;
  localparam real CX_F         = 200.0e-15;
  localparam real CNODE_F      = 930.0e-15;
  localparam real CLOAD_F      = 1.02e-12;
  localparam real SLEW_A       = 30.0e-6;
  localparam real RON_OHM      = 2.0e3;
  localparam real P1D_DELAY_NS = 4.0;

  // Offsets move every amplify phase alike, so they cannot hide a short first phase.
  localparam real OFFSET_V    = 0.0;
  localparam real CM_OFFSET_V = 0.0;

  // Single pole that settles to 0.1 % in SETTLE_NS at gain 4's feedback factor. Gain 4 is held to the
  // same settling row and settles slower, so gain 2 then settles in half the time.
  localparam real TAU_NS   = SETTLE_NS / $ln(1000.0);
  localparam real UNITY_HZ = 1.0e9 / (2.0 * PI * (CF_F / CNODE_F) * TAU_NS);

  // closed-loop gains with the finite OTA gain
  localparam real CTOTAL_F = CS_F + CF_F + CX_F;
  localparam real GAIN2_VV = CTOTAL_F / (CF_F + CX_F) / (1.0 + CNODE_F / (A0_VV * (CF_F + CX_F)));
  localparam real GAIN4_VV = CTOTAL_F / CF_F / (1.0 + CNODE_F / (A0_VV * CF_F));

  // LIMITS
  localparam real FINAL_TOLERANCE = 1.0e-3;   // wake_first_error limit
  localparam real CM_LIMIT_V      = 15.0e-3;  // wake_first_cm_error limit
  localparam real GAIN_TOLERANCE  = 1.0e-2;   // gain rows of both settings
  localparam real VCM_V           = 0.6;
  localparam real LEVEL_V         = 0.125;    // differential full scale at gain 4

  // en rising this close before a phi1 edge may miss it in silicon (the deck's edges take 1 ns)
  localparam real MISSED_EDGE_NS = 1.0;

  // A gain4 change this close before a phi1 edge, or on it, may land on either side of g4's window
  localparam real GAIN_WINDOW_NS = 1.0;

  // Every check waits 1 ps after its event, so that the zero-delay events of that time step are
  // over. Stimulus must therefore keep 10 ps or more from every other event.
  localparam real SETTLED_NS = 0.001;

  // CLOCK
  localparam real PERIOD_NS    = 500.0;
  localparam real PHI1_RISE_NS = 10.5;
  localparam real PHI1_FALL_NS = 240.5;
  localparam real PHI2_RISE_NS = 260.5;
  localparam real PHI2_FALL_NS = 490.5;
  localparam real SWEEP_STEP_NS = 2.5;

  // gain4 changes on and near the edges, from the start of a period
  real edge_offsets_ns [0:12] = '{
    PHI1_RISE_NS, PHI1_RISE_NS - 0.01, PHI1_RISE_NS + 0.01, PHI1_RISE_NS - 0.5, PHI1_RISE_NS + 0.5,
    PHI1_RISE_NS - 2.0, PHI1_RISE_NS + 2.0, PHI1_FALL_NS, PHI2_RISE_NS, PHI2_RISE_NS - 0.01,
    PHI2_RISE_NS + 0.01, PHI2_FALL_NS, PHI2_FALL_NS + 0.01};

  real  inp, inn, vcm, outp, outn;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic en, rst_n;
  logic gain4 = 1'b0;
  logic ready;
  logic gain4_out;
  logic clock_held = 1'b0;

  sagwake_model #(
    .A0_VV(A0_VV), .UNITY_HZ(UNITY_HZ), .SLEW_A(SLEW_A), .CS_F(CS_F), .CF_F(CF_F), .CX_F(CX_F),
    .CNODE_F(CNODE_F), .CLOAD_F(CLOAD_F), .RON_OHM(RON_OHM), .OFFSET_V(OFFSET_V),
    .CM_OFFSET_V(CM_OFFSET_V), .BIAS_START_NS(BIAS_START_NS), .P1D_DELAY_NS(P1D_DELAY_NS)
  ) dut (
    .inp(inp), .inn(inn), .vcm(vcm), .outp(outp), .outn(outn),
    .phi1(phi1), .phi2(phi2), .en(en), .rst_n(rst_n), .gain4(gain4), .ready(ready),
    .gain4_out(gain4_out)
  );

  wire pwr_en  = dut.seq.pwr_en;
  wire pwr_enb = dut.seq.pwr_enb;
  wire pre     = dut.seq.pre;
  wire g4      = dut.seq.g4;
  wire awake   = en & rst_n;

  // CLOCK GENERATOR
  // Each half period is a slot for one phase. A held clock skips slots, and on release the
  // phase that is due waits for its own slot, so the phases keep their order and their edges.
  initial begin
    integer due;  // 1 or 2

    due = 1;
    forever begin
      for (int slot = 1; slot <= 2; slot++) begin
        // phi2 takes the same place in the second slot as phi1 in the first
        if (!clock_held && slot == due) begin
          #(PHI1_RISE_NS);
          if (slot == 1) phi1 = 1'b1;
          else phi2 = 1'b1;
          #(PHI1_FALL_NS - PHI1_RISE_NS);
          if (slot == 1) phi1 = 1'b0;
          else phi2 = 1'b0;
          #(PERIOD_NS / 2.0 - PHI1_FALL_NS);
          due = 3 - due;
        end else
          #(PERIOD_NS / 2.0);
      end
    end
  end

  // CHECK RECORD
  integer failures = 0;
  integer checks = 0;
  integer release_checks = 0;
  integer ready_checks = 0;
  integer output_checks = 0;
  integer window_samples = 0;  // samples with gain4 changing in g4's window
  integer gain_checks = 0;     // outputs checked against the gain that gain4_out reports
  integer gain4_outputs = 0;   // of them at gain 4

  task automatic check(input bit good, input string name, input string detail);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s at %.3f ns: %s", name, $realtime, detail);
    end
  endtask

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  // SEQUENCE STATE
  logic   reset_seen = 1'b0;
  real    wake_ns = -1.0;       // last rise of en & rst_n
  real    sleep_ns = -1.0;      // last fall of en & rst_n
  real    phi1_rise_ns = -1.0;
  real    phi2_rise_ns = -1.0;
  integer phi1_edges = 0;       // since the wake-up, one at the wake-up included
  logic   near_edge = 1'b0;     // the first of them came within MISSED_EDGE_NS of en
  logic   pre_fell = 1'b0;      // pre fell while awake, in this wake-up
  real    pre_fall_ns = -1.0;
  integer phi2_edges = 0;       // since pre fell

  always @(rst_n)
    if (rst_n === 1'b0)
      reset_seen = 1'b1;

  always @(posedge awake) begin
    wake_ns    = $realtime;
    phi1_edges = 0;
    near_edge  = 1'b0;
    pre_fell   = 1'b0;
    phi2_edges = 0;
    #(SETTLED_NS);
    check(pre === 1'b1 && pwr_en === 1'b1, "pre rises with pwr_en", $sformatf("pre %b", pre));
  end

  always @(negedge awake) begin
    sleep_ns = $realtime;
    pre_fell = 1'b0;
    #(SETTLED_NS);
    check(pre === 1'b0 && ready === 1'b0, "pre and ready drop with en and rst_n",
          $sformatf("pre %b ready %b", pre, ready));
  end

  // LEVELS AT EVERY CHANGE
  always @(en, rst_n, gain4, phi1, phi2, pwr_en, pwr_enb, pre, ready, g4, gain4_out) begin
    #(SETTLED_NS);
    if (reset_seen)
      check((^{pwr_en, pwr_enb, pre, ready}) !== 1'bx, "outputs known",
            $sformatf("pwr_en %b pwr_enb %b pre %b ready %b", pwr_en, pwr_enb, pre, ready));
    if (reset_seen)
      check((^{g4, gain4_out}) !== 1'bx, "g4 and gain4_out known", $sformatf("g4 %b gain4_out %b", g4, gain4_out));
    if (awake === 1'b0)
      check(g4 === 1'b0 && gain4_out === 1'b0, "g4 and gain4_out low while disabled",
            $sformatf("g4 %b gain4_out %b", g4, gain4_out));
    check(pwr_en === (en & rst_n) && pwr_enb === ~(en & rst_n), "pwr_en and pwr_enb follow en and rst_n",
          $sformatf("en %b rst_n %b pwr_en %b pwr_enb %b", en, rst_n, pwr_en, pwr_enb));
    check(!(pre === 1'b1 && ready === 1'b1), "pre and ready never high together", "both high");
    if (awake === 1'b0)
      check(pre === 1'b0 && ready === 1'b0, "pre and ready low while disabled",
            $sformatf("pre %b ready %b", pre, ready));
  end

  // PRE
  always @(posedge phi1) begin
    phi1_rise_ns = $realtime;
    #(SETTLED_NS);
    if (awake === 1'b1 && phi1_rise_ns >= wake_ns) begin
      phi1_edges++;
      if (phi1_edges == 1) begin
        near_edge = phi1_rise_ns - wake_ns <= MISSED_EDGE_NS;
        check(pre === 1'b1, "pre held at the first phi1 edge after en", $sformatf("en at %.3f ns", wake_ns));
      end else if (phi1_edges == 2 && !near_edge) begin
        release_checks++;
        check(pre === 1'b0, "pre released at the second phi1 edge after en", $sformatf("en at %.3f ns", wake_ns));
      end else if (phi1_edges >= 3) begin
        release_checks++;
        check(pre === 1'b0, "pre released by the third phi1 edge after en", $sformatf("en at %.3f ns", wake_ns));
      end
    end
  end

  always @(posedge pre) begin
    real rise_ns;

    rise_ns = $realtime;
    #(SETTLED_NS);
    if (pre === 1'b1)
      check(awake === 1'b1 && wake_ns == rise_ns, "pre rises with pwr_en",
            $sformatf("last wake-up at %.3f ns", wake_ns));
  end

  always @(negedge pre) begin
    real fall_ns;

    fall_ns = $realtime;
    #(SETTLED_NS);
    if (pre === 1'b0 && awake === 1'b1) begin
      check(fall_ns == phi1_rise_ns, "pre falls on a phi1 rising edge",
            $sformatf("last phi1 edge at %.3f ns", phi1_rise_ns));
      pre_fell    = 1'b1;
      pre_fall_ns = fall_ns;
      phi2_edges  = 0;
    end else if (pre === 1'b0)
      check(sleep_ns == fall_ns, "pre drops at once with en and rst_n",
            $sformatf("en and rst_n fell at %.3f ns", sleep_ns));
  end

  // READY
  always @(posedge phi2) begin
    phi2_rise_ns = $realtime;
    if (pre_fell)
      phi2_edges++;
    #(SETTLED_NS);
    if (awake === 1'b1 && pre_fell && phi2_edges == 1) begin
      ready_checks++;
      check(ready === 1'b1, "ready at the first phi2 edge after pre fell",
            $sformatf("pre fell at %.3f ns", pre_fall_ns));
    end else if (awake === 1'b1 && !pre_fell)
      check(ready === 1'b0, "ready low until pre falls", $sformatf("ready %b", ready));
  end

  always @(posedge ready) begin
    real rise_ns;

    rise_ns = $realtime;
    #(SETTLED_NS);
    if (ready === 1'b1) begin
      check(rise_ns == phi2_rise_ns, "ready rises on a phi2 rising edge",
            $sformatf("last phi2 edge at %.3f ns", phi2_rise_ns));
      check(pre_fell && pre_fall_ns < rise_ns && pre === 1'b0, "ready rises after pre fell",
            $sformatf("pre %b", pre));
      check(phi2_edges == 1, "ready rises at the first phi2 edge after pre fell",
            $sformatf("%0d phi2 edges since pre fell", phi2_edges));
    end
  end

  always @(negedge ready) begin
    real fall_ns;

    fall_ns = $realtime;
    #(SETTLED_NS);
    if (ready === 1'b0)
      check(awake === 1'b0 && sleep_ns == fall_ns, "ready drops only with en and rst_n",
            $sformatf("en and rst_n fell at %.3f ns", sleep_ns));
  end

  // GAIN SETTING
  // The reference keeps its own g4 and gain4_out. Where gain4 changed inside g4's window, or en rose
  // so close to the edge that the flop may miss it, it takes either possible value from g4 and then
  // holds gain4_out to it.
  logic   gain4_before = 1'b0;  // gain4 before its last change
  real    gain4_ns = -1.0e9;    // last change of gain4
  logic   expected_g4 = 1'b0;
  logic   expected_out = 1'b0;
  real    sample_ns = -1.0;     // phi1 edge that started the sample in progress
  logic   sample_g4 = 1'b0;     // gain that this sample took

  task automatic check_gain_flops(input string where);
    check(g4 === expected_g4 && gain4_out === expected_out, {"g4 and gain4_out at ", where},
          $sformatf("g4 %b gain4_out %b against %b %b", g4, gain4_out, expected_g4, expected_out));
  endtask

  always @(negedge awake) begin
    expected_g4  = 1'b0;
    expected_out = 1'b0;
  end

  always @(posedge phi1) begin
    real  edge_ns;
    logic changing;
    logic missed;
    logic good;

    edge_ns = $realtime;
    #(SETTLED_NS);
    if (awake === 1'b1) begin
      changing = gain4_ns >= edge_ns - GAIN_WINDOW_NS;
      missed   = wake_ns >= edge_ns - MISSED_EDGE_NS;
      good     = g4 === gain4 || (changing && g4 === gain4_before) || (missed && g4 === expected_g4);
      check(good, "g4 takes gain4 at a phi1 rising edge",
            $sformatf("gain4 %b (%b before %.3f ns), g4 %b", gain4, gain4_before, gain4_ns, g4));
      expected_g4 = good ? g4 : gain4;
      sample_ns   = edge_ns;
      sample_g4   = expected_g4;
      if (changing)
        window_samples++;
    end
    check_gain_flops("a phi1 rising edge");
  end

  always @(negedge phi1) begin
    #(SETTLED_NS);
    check_gain_flops("a phi1 falling edge");
  end

  always @(posedge phi2) begin
    #(SETTLED_NS);
    if (awake === 1'b1)
      expected_out = expected_g4;
    check_gain_flops("a phi2 rising edge");
  end

  always @(negedge phi2) begin
    #(SETTLED_NS);
    check_gain_flops("a phi2 falling edge");
    if (awake === 1'b1 && sample_ns >= wake_ns)
      check(gain4_out === sample_g4, "gain4_out gives the gain4 level that its sample took",
            $sformatf("gain4_out %b, sample from %.3f ns at %b", gain4_out, sample_ns, sample_g4));
  end

  always @(g4) begin
    real change_ns;

    change_ns = $realtime;
    #(SETTLED_NS);
    check((awake === 1'b1 && change_ns == phi1_rise_ns) || (g4 === 1'b0 && change_ns == sleep_ns),
          "g4 changes only at a phi1 rising edge or with a clear",
          $sformatf("g4 %b, last phi1 edge at %.3f ns", g4, phi1_rise_ns));
  end

  always @(gain4_out) begin
    real change_ns;

    change_ns = $realtime;
    #(SETTLED_NS);
    check((awake === 1'b1 && change_ns == phi2_rise_ns) || (gain4_out === 1'b0 && change_ns == sleep_ns),
          "gain4_out changes only at a phi2 rising edge or with a clear",
          $sformatf("gain4_out %b, last phi2 edge at %.3f ns", gain4_out, phi2_rise_ns));
  end

  // STAGE OUTPUT WHILE READY
  // Each output is compared with the one two amplify phases later, taken as final, while the input
  // has been held for a period before the first of them and gain4 since before its sample. Every
  // output must also be at the gain that gain4_out reports.
  real    input_ns = 0.0;  // last change of the input
  real    output_ns [0:2];
  real    output_v [0:2];
  real    output_sample_ns [0:2];
  integer outputs = 0;     // kept since ready last changed

  always @(ready)
    outputs = 0;

  always @(negedge phi2) begin
    real common;
    real target;

    if (ready === 1'b1) begin
      common = (outp + outn) / 2.0;
      check(magnitude(common - vcm) <= CM_LIMIT_V, "output common mode within 15 mV of vcm",
            $sformatf("%.3f mV from vcm", (common - vcm) * 1.0e3));
      target = (gain4_out === 1'b1 ? GAIN4_VV : GAIN2_VV) * (inp - inn);
      gain_checks++;
      if (gain4_out === 1'b1)
        gain4_outputs++;
      check((gain4_out === 1'b0 || gain4_out === 1'b1) &&
            magnitude(outp - outn - target) <= GAIN_TOLERANCE * magnitude(target),
            "output at the gain that gain4_out reports",
            $sformatf("%.6f V from %.6f V in, gain4_out %b", outp - outn, inp - inn, gain4_out));
      output_ns[0]        = output_ns[1];
      output_v[0]         = output_v[1];
      output_sample_ns[0] = output_sample_ns[1];
      output_ns[1]        = output_ns[2];
      output_v[1]         = output_v[2];
      output_sample_ns[1] = output_sample_ns[2];
      output_ns[2]        = $realtime;
      output_v[2]         = outp - outn;
      output_sample_ns[2] = sample_ns;
      outputs++;
      if (outputs >= 3 && input_ns <= output_ns[0] - PERIOD_NS &&
          gain4_ns < output_sample_ns[0] - GAIN_WINDOW_NS) begin
        output_checks++;
        check(magnitude(output_v[0] - output_v[2]) <= FINAL_TOLERANCE * magnitude(output_v[2]),
              "output within 0.1 % of final",
              $sformatf("%.6f V at %.3f ns against %.6f V", output_v[0], output_ns[0], output_v[2]));
      end
    end
  end

  // STIMULUS
  real start_ns;  // period start that the next case refers to
  real level_v = LEVEL_V;

  task automatic at(input real time_ns);
    if (time_ns > $realtime)
      #(time_ns - $realtime);
  endtask

  task automatic next_period();
    start_ns = PERIOD_NS * $ceil(($realtime + 100.0) / PERIOD_NS);
  endtask

  task automatic new_input();
    level_v  = -level_v;
    inp      = vcm + level_v / 2.0;
    inn      = vcm - level_v / 2.0;
    input_ns = $realtime;
  endtask

  task automatic sleep();
    en = 1'b0;
    new_input();
  endtask

  task automatic set_gain4(input logic level);
    if (level !== gain4) begin
      gain4_before = gain4;
      gain4_ns     = $realtime;
      gain4        = level;
    end
  endtask

  task automatic toggle_gain4_at(input real time_ns);
    at(time_ns);
    set_gain4(!gain4);
  endtask

  task automatic await_outputs(input integer count);
    integer seen;
    integer edges;

    seen  = 0;
    edges = 0;
    while (seen < count && edges < count + 8) begin
      @(negedge phi2);
      edges++;
      if (ready === 1'b1)
        seen++;
    end
    check(seen == count, "outputs after a wake-up", $sformatf("%0d of %0d", seen, count));
  endtask

  task automatic wake_at(input real offset_ns);
    next_period();
    at(start_ns + offset_ns);
    en = 1'b1;
    await_outputs(3);
    #100.0;
    sleep();
  endtask

  task automatic en_low(input real from_ns, input real width_ns);
    at(from_ns);
    sleep();
    #(width_ns);
    en = 1'b1;
  endtask

  task automatic reset_low(input real from_ns, input real width_ns);
    at(from_ns);
    rst_n = 1'b0;
    #(width_ns);
    rst_n = 1'b1;
  endtask

  task automatic wake_with_clock_held(input real from_ns, input real until_ns);
    next_period();
    at(start_ns + 100.0);
    en = 1'b1;
    hold_clock(start_ns + from_ns, start_ns + until_ns);
    await_outputs(3);
    #100.0;
    sleep();
  endtask

  task automatic hold_clock(input real from_ns, input real until_ns);
    at(from_ns);
    clock_held = 1'b1;
    at(until_ns);
    clock_held = 1'b0;
  endtask

  initial begin
    real offset_ns;

    // reset asserted at time 0 without a race against the flops' first wait
    en    <= 1'b0;
    rst_n <= 1'b0;
    vcm   = VCM_V;
    new_input();
    #200.0;
    rst_n = 1'b1;

    // EN RISE SWEEP
    // gain 2 and gain 4 in turn along the sweep, and both at each edge
    for (offset_ns = 0.0; offset_ns < PERIOD_NS; offset_ns += SWEEP_STEP_NS) begin
      set_gain4(!gain4);
      wake_at(offset_ns);
    end
    for (int level = 0; level < 2; level++) begin
      set_gain4(level);
      wake_at(PHI1_RISE_NS);
      wake_at(PHI1_RISE_NS - 0.01);
      wake_at(PHI1_RISE_NS - 0.5);
      wake_at(PHI1_RISE_NS + 0.01);
      wake_at(PHI1_FALL_NS);
      wake_at(PHI2_RISE_NS);
      wake_at(PHI2_RISE_NS - 0.01);
      wake_at(PHI2_FALL_NS);
      wake_at(PHI2_FALL_NS + 0.01);
    end
    set_gain4(1'b0);

    // GAIN4 CHANGES WHILE READY
    // one change a period or two, swept across the period, then on and near each edge
    next_period();
    at(start_ns + 100.0);
    en = 1'b1;
    await_outputs(1);
    for (offset_ns = 0.0; offset_ns < PERIOD_NS; offset_ns += SWEEP_STEP_NS) begin
      next_period();
      toggle_gain4_at(start_ns + offset_ns);
    end
    foreach (edge_offsets_ns[index]) begin
      next_period();
      toggle_gain4_at(start_ns + edge_offsets_ns[index]);
    end
    await_outputs(4);
    next_period();
    toggle_gain4_at(start_ns + 100.0);                 // pulse between phi1 edges, never sampled
    toggle_gain4_at(start_ns + 400.0);
    next_period();
    toggle_gain4_at(start_ns + 400.0);                 // pulse across one phi1 edge
    toggle_gain4_at(start_ns + 520.0);
    next_period();
    toggle_gain4_at(start_ns + PHI1_RISE_NS - 5.0);    // 10 ns pulse across a phi1 edge
    toggle_gain4_at(start_ns + PHI1_RISE_NS + 5.0);
    await_outputs(4);
    set_gain4(1'b1);
    await_outputs(4);

    // GAIN4 CHANGES WITH EN LOW
    next_period();
    at(start_ns + 100.0);                              // between phi1 edges
    sleep();
    toggle_gain4_at(start_ns + 110.0);
    at(start_ns + 120.0);
    en = 1'b1;
    await_outputs(3);
    next_period();
    at(start_ns + PHI1_RISE_NS - 10.0);                // across a phi1 edge, changed on the edge
    sleep();
    toggle_gain4_at(start_ns + PHI1_RISE_NS);
    at(start_ns + PHI1_RISE_NS + 10.0);
    en = 1'b1;
    await_outputs(3);
    next_period();
    at(start_ns + 300.0);                              // changed as en falls
    sleep();
    set_gain4(!gain4);
    #20.0;
    en = 1'b1;
    await_outputs(3);
    next_period();
    at(start_ns + 300.0);                              // changed as en rises
    sleep();
    #20.0;
    en = 1'b1;
    set_gain4(!gain4);
    await_outputs(3);

    // GAIN4 CHANGES IN PRECHARGE
    // en rises at start + 120 ns, and the first two phi1 edges come at start + 510.5 and 1010.5 ns
    next_period();
    at(start_ns + 100.0);
    sleep();
    at(start_ns + 120.0);
    en = 1'b1;
    toggle_gain4_at(start_ns + 300.0);                 // before the first edge
    toggle_gain4_at(start_ns + 700.0);                 // between the first and the second
    toggle_gain4_at(start_ns + 2.0 * PERIOD_NS + PHI1_RISE_NS - 0.01);  // just before the second
    await_outputs(3);
    #100.0;
    sleep();
    set_gain4(1'b1);

    // EN LOW PULSES WHILE READY
    next_period();
    at(start_ns + 100.0);
    en = 1'b1;
    await_outputs(1);
    next_period();
    en_low(start_ns + 100.0, 20.0);                  // between phi1 edges
    await_outputs(3);
    next_period();
    en_low(start_ns + PHI1_RISE_NS - 10.0, 20.0);    // across a phi1 edge
    await_outputs(3);
    next_period();
    en_low(start_ns + 300.0, 1.0);
    await_outputs(3);
    next_period();
    en_low(start_ns + 20.0, 450.0);                  // under a period, between phi1 edges
    await_outputs(3);
    next_period();
    en_low(start_ns + 300.0, 400.0);                 // under a period, across a phi1 edge
    await_outputs(3);
    next_period();
    en_low(start_ns + 400.0, 700.0);                 // over a period
    await_outputs(3);
    next_period();
    en_low(start_ns + 20.0, 1200.0);                 // over two periods, across two phi1 edges
    await_outputs(3);

    // EN LOW PULSES IN PRECHARGE
    // each pulse starts the next wake-up, before the first edge, after it and across the second
    next_period();
    en_low(start_ns + 100.0, 20.0);
    en_low(start_ns + 300.0, 20.0);
    en_low(start_ns + 700.0, 20.0);
    en_low(start_ns + 1500.0, 20.0);
    en_low(start_ns + 2000.0, 700.0);
    await_outputs(3);
    #100.0;
    sleep();

    // RST_N LOW IN EACH STATE
    // one wake-up from the release at start + 400 ns, restarted in each state in turn, at gain 4
    next_period();
    reset_low(start_ns + 100.0, 50.0);                 // idle
    at(start_ns + 300.0);
    rst_n = 1'b0;
    #50.0;
    en = 1'b1;                                         // en rises under reset
    #50.0;
    rst_n = 1'b1;
    reset_low(start_ns + 450.0, 20.0);                 // precharge, before the first phi1 edge
    reset_low(start_ns + 700.0, 20.0);                 // precharge, after it
    reset_low(start_ns + 1500.0 + PHI1_RISE_NS - 5.0, 10.0);  // across the second
    reset_low(start_ns + 2600.0, 20.0);                // pre released, ready not yet up
    await_outputs(1);
    next_period();
    reset_low(start_ns + 100.0, 30.0);                 // ready
    await_outputs(3);
    next_period();
    reset_low(start_ns + PHI2_RISE_NS - 10.0, 20.0);   // ready, across a phi2 edge
    await_outputs(3);
    next_period();
    reset_low(start_ns + 100.0, 1200.0);               // ready, over two periods
    await_outputs(3);
    next_period();
    at(start_ns + 100.0);                              // ready, gain4 changed under reset
    rst_n = 1'b0;
    toggle_gain4_at(start_ns + PHI1_RISE_NS + PERIOD_NS);
    at(start_ns + 1200.0);
    rst_n = 1'b1;
    await_outputs(3);
    #100.0;
    sleep();
    set_gain4(1'b1);

    // CLOCK STOPPED WITH EN HIGH
    // The clock stops at the next slot after it is held, and holds and releases keep off the
    // slot boundaries.
    wake_with_clock_held(300.0, 2990.0);               // precharge, before the first phi1 edge
    wake_with_clock_held(600.0, 2590.0);               // precharge, after the first phi1 edge
    next_period();
    at(start_ns + 100.0);
    en = 1'b1;
    hold_clock(start_ns + 1100.0, start_ns + 3090.0);  // pre released, before its phi2
    await_outputs(3);
    next_period();
    hold_clock(start_ns + 100.0, start_ns + 2990.0);   // ready
    await_outputs(3);
    next_period();
    at(start_ns + 100.0);                              // ready, gain4 changed while stopped
    clock_held = 1'b1;
    toggle_gain4_at(start_ns + 1000.0);
    at(start_ns + 1990.0);
    clock_held = 1'b0;
    await_outputs(3);
    next_period();
    at(start_ns + 100.0);
    clock_held = 1'b1;
    en_low(start_ns + 1000.0, 100.0);                  // en low and high while stopped
    at(start_ns + 1990.0);
    clock_held = 1'b0;
    await_outputs(3);
    #100.0;
    sleep();
    next_period();
    at(start_ns + 100.0);
    clock_held = 1'b1;
    at(start_ns + 1000.0);
    en = 1'b1;                                         // en rises while stopped
    at(start_ns + 1990.0);
    clock_held = 1'b0;
    await_outputs(3);
    #100.0;
    sleep();

    // COVERAGE
    #(PERIOD_NS);
    check(release_checks > 0, "pre release was checked", "no release seen");
    check(ready_checks > 0, "ready was checked", "no ready seen");
    check(output_checks > 0, "outputs were compared", "no output compared");
    check(window_samples > 0, "gain4 changed in g4's window", "no such sample");
    check(gain4_outputs > 0 && gain4_outputs < gain_checks, "outputs were checked at both gains",
          $sformatf("%0d of %0d at gain 4", gain4_outputs, gain_checks));
    $display("release checks %0d, ready checks %0d, output comparisons %0d", release_checks,
             ready_checks, output_checks);
    $display("samples with gain4 in g4's window %0d, output gains checked %0d, %0d of them at gain 4",
             window_samples, gain_checks, gain4_outputs);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
