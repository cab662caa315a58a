// Production test: ones count of the shorted-input bitstream against 64 +- 4.
module fp_testmode #(
  parameter int SETTLE = 192,  // 1.5 us at 128 MHz
  parameter int COUNT  = 128,
  parameter int LOW    = 60,
  parameter int HIGH   = 68
) (
  input  logic       clk,      // gated master clock
  input  logic       en,
  input  logic       test,
  input  logic       dout,
  output logic [7:0] tcount,
  output logic       tpass,
  output logic       tdone
);

  // RESET SYNCHRONISER
  // Asserted at once by EN low, released on the clock: the gated clock is stopped
  // while EN is low, so a synchronous reset would never act.
  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge clk or negedge en)
    if (!en) reset_sync <= 2'b00;
    else     reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // TEST SYNCHRONISER
  logic [1:0] test_sync;

  always_ff @(posedge clk or negedge run)
    if (!run) test_sync <= 2'b00;
    else      test_sync <= {test_sync[0], test};

  // SETTLE AND COUNT
  logic [8:0] cycle;
  logic [7:0] ones;

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      cycle <= '0;
      ones  <= '0;
      tdone <= 1'b0;
    end else if (!test_sync[1]) begin
      cycle <= '0;
      ones  <= '0;
      tdone <= 1'b0;
    end else if (!tdone) begin
      if (cycle >= SETTLE) ones <= ones + {7'd0, dout};
      if (cycle == SETTLE + COUNT - 1) tdone <= 1'b1;
      cycle <= cycle + 9'd1;
    end

  assign tcount = ones;
  assign tpass  = tdone && ones >= LOW && ones <= HIGH;

endmodule
