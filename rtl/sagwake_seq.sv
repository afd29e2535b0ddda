// Wake-up sequencer of the sagwake stage.
module sagwake_seq (
  input  logic phi1,
  input  logic phi2,
  input  logic en,
  input  logic rst_n,
  input  logic gain4,
  output logic pwr_en,
  output logic pwr_enb,
  output logic pre,
  output logic ready,
  output logic g4,
  output logic gain4_out
);

  logic clear_n;  // en and rst_n both high
  logic sync1;
  logic sync2;

  assign clear_n = en & rst_n;

  // SYNCHRONISER
  // en is asynchronous to phi1, so it only releases the reset of two flops, and sync2
  // rises at the second phi1 edge after en.
  always_ff @(posedge phi1 or negedge clear_n) begin
    if (!clear_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // READY
  // Registered on phi2 so that it is stable when the first amplified output is taken at
  // phi2 falling.
  always_ff @(posedge phi2 or negedge clear_n) begin
    if (!clear_n) begin
      ready <= 1'b0;
    end else begin
      ready <= sync2;
    end
  end

  // GAIN SETTING
  // gain4 is asynchronous to the clock. g4 takes it at the start of each sample phase and is used
  // only in the amplify phase 250 ns later, so one flop resolves it. A change inside the flop's
  // window may land either side, so gain4_out takes g4 again with ready and reports the gain of
  // the output taken at this phi2 falling edge.
  always_ff @(posedge phi1 or negedge clear_n) begin
    if (!clear_n) begin
      g4 <= 1'b0;
    end else begin
      g4 <= gain4;
    end
  end

  always_ff @(posedge phi2 or negedge clear_n) begin
    if (!clear_n) begin
      gain4_out <= 1'b0;
    end else begin
      gain4_out <= g4;
    end
  end

  // OUTPUTS
  assign pwr_en  = clear_n;
  assign pwr_enb = ~clear_n;
  assign pre     = clear_n & ~sync2;

endmodule
