// Watches FLAG in lock and through a wake, where it slips the divider back into line.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       locked,      // sequencer in lock
  input  logic       wake,        // sequencer waiting for FB to fall in after a wake
  input  logic       flag,        // synchronised
  input  logic [1:0] slip_limit,
  input  logic       lol_clear,
  output logic       flag_clr,
  output logic       slip,        // one-cycle pulse: the divider counts M - 1 once
  output logic       lost,
  output logic       lol,         // sticky loss of lock
  output logic       wake_done,
  output logic       wake_fail
);

  localparam logic [8:0] WAKE_QUIET = 9'd4;  // 16 REF cycles with FLAG clear

  logic       lock_clear, lock_valid, unused_quiet;
  logic       wake_clear, wake_valid, wake_quiet;
  logic [1:0] slips;

  // IN LOCK
  flag_quiet lock_watch (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (locked),
    .set    (flag),
    .length (9'd0),
    .clear  (lock_clear),
    .valid  (lock_valid),
    .quiet  (unused_quiet)
  );

  assign lost = lock_valid && flag;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)         lol <= 1'b0;
    else if (lost)      lol <= 1'b1;
    else if (lol_clear) lol <= 1'b0;

  // AFTER A WAKE
  flag_quiet wake_watch (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (wake),
    .set    (flag),
    .length (WAKE_QUIET),
    .clear  (wake_clear),
    .valid  (wake_valid),
    .quiet  (wake_quiet)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slips <= '0;
      slip  <= 1'b0;
    end else begin
      slip <= 1'b0;
      if (!wake) begin
        slips <= '0;
      end else if (wake_valid && flag && slips != slip_limit) begin
        slips <= slips + 2'd1;
        slip  <= 1'b1;
      end
    end

  assign wake_done = wake_quiet;
  assign wake_fail = wake_valid && flag && slips == slip_limit;
  assign flag_clr  = lock_clear | wake_clear;

endmodule
