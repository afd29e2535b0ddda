`timescale 1ns / 1ps

module logic_reset;

  localparam integer UNITS   = 4;
  localparam real    STOP_NS = 8000.0;
  localparam integer LISTED  = 20;  // unknown samples printed

  // CLOCKS
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;

  initial begin
    #10.5;
    forever begin
      phi1 = 1'b1;
      #230.0;
      phi1 = 1'b0;
      #20.0;
      phi2 = 1'b1;
      #230.0;
      phi2 = 1'b0;
      #20.0;
    end
  end

  // SEQUENCERS FROM POWER-UP
  // units 0 and 1: rst_n low from time 0, en low and high
  // units 2 and 3: rst_n unknown for 100 ns while the clocks run, en low and high
  // gain4 high in units 0 and 2 first, then in units 1 and 3, then in every unit under reset
  logic [UNITS-1:0] en;
  logic [UNITS-1:0] rst_n;
  logic [UNITS-1:0] gain4;
  wire  [UNITS-1:0] pwr_en, pwr_enb, pre, ready, g4, gain4_out;

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    sagwake_seq seq (
      .phi1      (phi1),
      .phi2      (phi2),
      .en        (en[unit]),
      .rst_n     (rst_n[unit]),
      .gain4     (gain4[unit]),
      .pwr_en    (pwr_en[unit]),
      .pwr_enb   (pwr_enb[unit]),
      .pre       (pre[unit]),
      .ready     (ready[unit]),
      .g4        (g4[unit]),
      .gain4_out (gain4_out[unit])
    );
  end

  // Reset is asserted at time 0 by a nonblocking assignment, so that every flop already waits
  // for its edge.
  initial begin
    en    <= 4'b1010;
    rst_n <= 4'bxx00;
    gain4 <= 4'b0101;
    #100.0;
    rst_n <= 4'b0000;
    #900.0;
    rst_n <= 4'b1111;
    #600.0;
    en    <= 4'b1111;
    #900.0;
    gain4 <= 4'b1010;
    #1500.0;
    en    <= 4'b0101;
    #300.0;
    rst_n <= 4'b0000;
    #100.0;
    gain4 <= 4'b1111;
    #100.0;
    en    <= 4'b1111;
    #300.0;
    rst_n <= 4'b1111;
  end

  // SAMPLES
  // A sample is taken 1 ps after its edge, when the zero-delay events of that step are over, and
  // a unit is judged from the first time its rst_n is low.
  integer unknowns = 0;
  integer samples = 0;
  real    armed_ns [UNITS];
  real    last_ns = -1.0;

  initial
    for (int unit = 0; unit < UNITS; unit++)
      armed_ns[unit] = -1.0;

  always @(rst_n)
    for (int unit = 0; unit < UNITS; unit++)
      if (rst_n[unit] === 1'b0 && armed_ns[unit] < 0.0)
        armed_ns[unit] = $realtime;

  task automatic sample();
    logic [5:0] outputs;

    if ($realtime == last_ns)
      return;
    last_ns = $realtime;
    for (int unit = 0; unit < UNITS; unit++) begin
      if (armed_ns[unit] >= 0.0) begin
        outputs = {pwr_en[unit], pwr_enb[unit], pre[unit], ready[unit], g4[unit], gain4_out[unit]};
        samples++;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
          if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
            unknowns++;
            if (unknowns <= LISTED)
              $display("unknown at %.3f ns in unit %0d: pwr_en %b pwr_enb %b pre %b ready %b g4 %b gain4_out %b",
                       $realtime, unit, outputs[5], outputs[4], outputs[3], outputs[2], outputs[1], outputs[0]);
          end
        end
      end
    end
  endtask

  always @(phi1, phi2, en, rst_n, gain4, pwr_en, pwr_enb, pre, ready, g4, gain4_out) begin
    #0.001;
    sample();
  end

  initial begin
    #0.001;
    forever begin
      sample();
      #1.0;
    end
  end

  // SUMMARY
  // Every unit must have been ready once and reported gain 4 once, or the test would judge a
  // sequencer stuck in reset.
  integer woken = 0;
  integer gain4_reported = 0;

  for (genvar unit = 0; unit < UNITS; unit++) begin : wakes
    initial begin
      wait (armed_ns[unit] >= 0.0 && ready[unit] === 1'b1);
      woken++;
    end

    initial begin
      wait (armed_ns[unit] >= 0.0 && gain4_out[unit] === 1'b1);
      gain4_reported++;
    end
  end

  initial begin
    #(STOP_NS);
    $display("units ready %0d of %0d, units that reported gain 4 %0d of %0d", woken, UNITS, gain4_reported, UNITS);
    if (woken != UNITS)
      $error("a unit never became ready");
    if (gain4_reported != UNITS)
      $error("a unit never reported gain 4");
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
