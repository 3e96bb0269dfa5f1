// Counts FB edges from div4's output and state bits, read from CLK62 without a stop.
module fb_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div_rst_n,  // the divider's restart also clears these counters
  input  logic        fb4,
  input  logic [1:0]  fbcnt,      // div4 state (S1, S0), Gray
  output logic [10:0] count       // FB edges since the restart, as sampled two edges ago
);

  logic       clear_n;
  logic [8:0] rise_bin, fall_bin;
  logic [8:0] rise_gray, fall_gray;
  logic [8:0] rise_sync, fall_sync;
  logic [1:0] state_sync;

  assign clear_n = rst_n & div_rst_n;

  // FB4 DOMAIN
  // fb4 rises as div4 wraps to 00 and falls as it enters 11, so each counter is steady
  // while the other may be moving.
  always_ff @(posedge fb4 or negedge clear_n)
    if (!clear_n) begin
      rise_bin  <= '0;
      rise_gray <= '0;
    end else begin
      rise_bin  <= rise_bin + 1'b1;
      rise_gray <= (rise_bin + 1'b1) ^ ((rise_bin + 1'b1) >> 1);
    end

  always_ff @(negedge fb4 or negedge clear_n)
    if (!clear_n) begin
      fall_bin  <= '0;
      fall_gray <= '0;
    end else begin
      fall_bin  <= fall_bin + 1'b1;
      fall_gray <= (fall_bin + 1'b1) ^ ((fall_bin + 1'b1) >> 1);
    end

  // CLK62 DOMAIN
  sync2 #(.WIDTH(20)) sync_count (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({rise_gray, fall_gray, fbcnt}),
    .q     ({rise_sync, fall_sync, state_sync})
  );

  function automatic logic [8:0] gray_to_binary(input logic [8:0] gray);
    logic [8:0] binary;
    binary[8] = gray[8];
    for (int i = 7; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // Phase 1 or 2 reads the rise counter, 3 or 0 the fall counter.
  logic [1:0]  phase;
  logic [10:0] rise_edges, fall_edges;

  assign phase      = {state_sync[1], state_sync[1] ^ state_sync[0]};
  assign rise_edges = {gray_to_binary(rise_sync), 2'b00};
  assign fall_edges = {gray_to_binary(fall_sync), 2'b00};

  always_comb
    case (phase)
      2'd1, 2'd2: count = rise_edges + 11'(phase);
      2'd3:       count = fall_edges - 11'd1;
      default:    count = fall_edges;
    endcase

endmodule
