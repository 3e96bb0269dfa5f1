// Detects a stopped CLK62 from the FB4 side and freezes the loop through asynchronous clears.
module ref_watchdog (
  input  logic clk,
  input  logic rst_n,
  input  logic fb4,
  output logic freeze   // set at once, released two CLK62 edges after REF returns
);

  localparam logic [4:0] LIMIT = 5'd16;  // FB4 cycles without a heartbeat edge, four expected

  // HEARTBEAT
  // A CLK62 toggle every fourth cycle stays far below FB4 at any band, so its edges are
  // never lost to aliasing when FB4 runs at exactly CLK62.
  logic [2:0] beat;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) beat <= '0;
    else        beat <= beat + 3'd1;

  // FB4 DOMAIN
  logic       beat_sync, beat_last;
  logic [4:0] idle;
  logic       lost;

  sync2 sync_beat (
    .clk   (fb4),
    .rst_n (rst_n),
    .d     (beat[2]),
    .q     (beat_sync)
  );

  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) begin
      beat_last <= 1'b0;
      idle      <= '0;
      lost      <= 1'b0;
    end else begin
      beat_last <= beat_sync;
      if (beat_sync != beat_last) begin
        idle <= '0;
        lost <= 1'b0;
      end else if (idle == LIMIT) begin
        lost <= 1'b1;
      end else begin
        idle <= idle + 5'd1;
      end
    end

  // RELEASE THROUGH CLK62
  logic       kill;
  logic [1:0] hold;

  assign kill = lost | ~rst_n;

  always_ff @(posedge clk or posedge kill)
    if (kill) hold <= 2'b11;
    else      hold <= {hold[0], 1'b0};

  assign freeze = hold[1];

endmodule
