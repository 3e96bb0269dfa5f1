// Register block on an 8-bit synchronous bus.
module registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] reg_addr,
  input  logic       reg_write,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,   // registered: valid the cycle after the address
  // CTRL
  output logic       run,
  output logic       rate,
  output logic       band_manual,
  output logic       recal,       // one-cycle strobe
  // BAND, GM, LOCKCFG
  output logic [2:0] manual_band,
  output logic [2:0] gm_code,
  output logic [1:0] quiet_select,
  output logic [1:0] hold_select,
  output logic [1:0] slip_limit,
  // STATUS, COUNT
  input  logic [2:0] found_band,
  input  logic       locked,
  input  logic       lol,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic [3:0] state,
  input  logic [7:0] count_error,
  output logic       lol_clear
);

  localparam logic [2:0] CTRL    = 3'd0;
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] GM      = 3'd2;
  localparam logic [2:0] STATUS  = 3'd3;
  localparam logic [2:0] COUNT   = 3'd4;
  localparam logic [2:0] LOCKCFG = 3'd5;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run          <= 1'b1;
      rate         <= 1'b0;
      band_manual  <= 1'b0;
      recal        <= 1'b0;
      manual_band  <= 3'd3;
      gm_code      <= 3'b011;
      quiet_select <= 2'd1;
      hold_select  <= 2'd1;
      slip_limit   <= 2'd3;
    end else begin
      recal <= 1'b0;
      if (reg_write)
        case (reg_addr)
          CTRL: begin
            run         <= reg_wdata[0];
            rate        <= reg_wdata[1];
            band_manual <= reg_wdata[2];
            recal       <= reg_wdata[3];
          end
          BAND:    manual_band <= reg_wdata[2:0];
          GM:      gm_code     <= reg_wdata[2:0];
          LOCKCFG: {slip_limit, hold_select, quiet_select} <= reg_wdata[5:0];
          default: ;
        endcase
    end

  // STICKY STATUS
  logic lor_clear, lor_seen;

  assign lol_clear = reg_write && reg_addr == STATUS && reg_wdata[1];
  assign lor_clear = reg_write && reg_addr == STATUS && reg_wdata[2];

  // The watchdog holds its freeze for two CLK62 edges after rst_n rises, so LOR is latched
  // only outside the reset state, or every reset would read as a loss of REF.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                      lor_seen <= 1'b0;
    else if (lor && state != 4'd0)   lor_seen <= 1'b1;
    else if (lor_clear)              lor_seen <= 1'b0;

  // reserved bits
  logic unused_wdata;

  assign unused_wdata = &reg_wdata[7:6];

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        CTRL:    reg_rdata <= {5'b0, band_manual, rate, run};
        BAND:    reg_rdata <= {1'b0, found_band, 1'b0, manual_band};
        GM:      reg_rdata <= {5'b0, gm_code};
        STATUS:  reg_rdata <= {state, cal_fail, lor_seen, lol, locked};
        COUNT:   reg_rdata <= count_error;
        LOCKCFG: reg_rdata <= {2'b0, slip_limit, hold_select, quiet_select};
        default: reg_rdata <= '0;
      endcase

endmodule
