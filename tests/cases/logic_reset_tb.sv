// Reset test of the control logic: every output known after reset, whatever came before.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int SEEDS = 8;

  logic       clk = 1'b0, rst_n = 1'b0, fb4 = 1'b1, flag = 1'b0, win = 1'b0, hact = 1'b0;
  logic       sleep = 1'b0, reg_write = 1'b0, clk_run = 1'b1, fb_run = 1'b1;
  logic [1:0] fbcnt = 2'b00;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;

  logic [7:0] reg_rdata;
  logic [2:0] band, gm;
  logic asel, vco_en, presc_en, div_rst_n, fll_en, ss_en, dz_sel, preset, flag_clr, win_clr;
  logic out_en, locked, lol, lor, cal_fail, slip, pfd_en;

  pipwake_logic dut (.*);

  always #8 if (clk_run) clk = ~clk;

  // div4 stand-in: FB at a random rate around 250 MHz
  int seed;
  logic [1:0] position = 2'd0;

  always begin
    #(3.0 + ($urandom(seed) % 2000) / 1000.0);
    if (fb_run && div_rst_n === 1'b1) begin
      position = position + 2'd1;
      fbcnt    = position ^ (position >> 1);
      fb4      = ~fbcnt[1];
    end else if (div_rst_n !== 1'b1) begin
      position = 2'd0;
      fbcnt    = 2'b00;
      fb4      = 1'b1;
    end
  end

  function automatic int unknowns();
    logic [31:0] outputs;
    int count = 0;
    outputs = {reg_rdata, band, gm, asel, vco_en, presc_en, div_rst_n, fll_en, ss_en, dz_sel,
               preset, flag_clr, win_clr, out_en, locked, lol, lor, cal_fail, slip, pfd_en};
    for (int i = 0; i < 32; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // RANDOM HISTORY
  // Seed 0 starts from power-up with every flop unknown; the others first run random bus
  // writes and inputs for a random time, so that reset meets random register contents.
  task automatic scramble(input int cycles);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk);
      reg_write = $urandom(seed) % 3 == 0;
      reg_addr  = $urandom(seed) % 8;
      reg_wdata = $urandom(seed);
      flag      = $urandom(seed) % 4 == 0;
      win       = $urandom(seed) % 4 == 0;
      hact      = $urandom(seed) % 4 == 0;
      sleep     = $urandom(seed) % 64 == 0 ? ~sleep : sleep;
      fb_run    = $urandom(seed) % 256 != 0;
    end
    reg_write = 1'b0;
    flag = 1'b0;
    win  = 1'b0;
    hact = 1'b0;
  endtask

  int total = 0, status_errors = 0;
  int found;
  logic [7:0] status;

  initial begin
    for (int s = 0; s < SEEDS; s++) begin
      seed = 1000 + s;
      found = 0;
      if (s > 0) begin
        rst_n = 1'b1;
        scramble(200 + $urandom(seed) % 2000);
      end

      // asynchronous: the clock stopped while reset is applied
      #($urandom(seed) % 16);
      clk_run = 1'b0;
      rst_n   = 1'b0;
      #20;
      found += unknowns();

      // then with the clock running in reset, and two cycles after release
      clk_run = 1'b1;
      repeat (3) @(posedge clk);
      #1 found += unknowns();
      @(negedge clk) rst_n = 1'b1;
      repeat (2) @(posedge clk);
      #1 found += unknowns();

      // STATUS 0.5 us after the release, still in the reset state
      repeat (29) @(posedge clk);
      @(negedge clk) reg_addr = 3'd3;
      @(posedge clk) #1 status = reg_rdata;
      if (status !== 8'h00) status_errors++;

      $display("seed %0d: unknown output bits %0d, STATUS %b", 1000 + s, found, status);
      total += found;
    end
    $display("reset_unknowns = %0d", total);
    $display("reset_status_errors = %0d", status_errors);
    $finish;
  end

endmodule
