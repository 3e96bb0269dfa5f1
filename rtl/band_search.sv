// Finds the oscillator band whose count at VMID lies nearest the target.
module band_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,      // low abandons a search
  input  logic              start,       // one-cycle pulse, oscillator already enabled
  input  logic              fb4,
  input  logic [1:0]        fbcnt,
  output logic              done,        // one-cycle pulse
  output logic              fail,        // with done: no band reaches the target
  output logic [2:0]        band,        // code on trial, then the one found
  output logic              div_rst_n,
  output logic signed [7:0] error        // last count less the target, saturated
);

  // COUNT PLAN
  // At lock FB = REF, so either rate counts 512 FB edges in 128 CLK62 cycles less the
  // restart (two REF edges of the swallow's release and 2.5 ns of latency), which
  // leaves 510. One count is 14.6 MHz at M = 30 and 15.1 MHz at M = 31.
  localparam logic [10:0] TARGET    = 11'd510;
  localparam logic [10:0] HALF_STEP = 11'd4;    // half of a 115 MHz band step
  localparam logic [10:0] REACH     = 11'd6;    // beyond this the target is outside the bank
  localparam logic [7:0]  WINDOW    = 8'd128;
  localparam logic [7:0]  FIRST_SETTLE = 8'd4;  // oscillator start-up
  localparam logic [7:0]  SETTLE    = 8'd2;     // band switch

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} phase_t;

  phase_t      phase;
  logic [7:0]  tick;
  logic [1:0]  step;                // 0 to 2 binary, 3 the neighbour
  logic [2:0]  low, high;
  logic [2:0]  probe_band;
  logic [10:0] probe_count;
  logic [10:0] count;
  logic        last_window;

  fb_count counter (
    .clk       (clk),
    .rst_n     (rst_n),
    .div_rst_n (div_rst_n),
    .fb4       (fb4),
    .fbcnt     (fbcnt),
    .count     (count)
  );

  // DECISIONS
  // The pin follows div_rst_n one cycle late through the output register, so the window
  // closes at tick WINDOW + 1, and the synchroniser shows its sample one cycle later.
  function automatic logic signed [7:0] saturate(input logic [10:0] edges);
    logic signed [11:0] difference;
    difference = $signed({1'b0, edges}) - $signed({1'b0, TARGET});
    if (difference > 12'sd127)  return 8'sd127;
    if (difference < -12'sd128) return -8'sd128;
    return difference[7:0];
  endfunction

  logic [10:0] distance, probe_distance;
  logic        above, probe_above, next_exists;
  logic [2:0]  next_band;

  assign last_window    = phase == COUNTING && tick == WINDOW + 8'd2;
  assign above          = count > TARGET;
  assign distance       = above ? count - TARGET : TARGET - count;
  assign probe_above    = probe_count > TARGET;
  assign probe_distance = probe_above ? probe_count - TARGET : TARGET - probe_count;
  assign next_exists    = above ? band != 3'd7 : band != 3'd0;
  assign next_band      = above ? band + 3'd1 : band - 3'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      tick        <= '0;
      step        <= '0;
      low         <= '0;
      high        <= '0;
      band        <= 3'd3;
      probe_band  <= '0;
      probe_count <= '0;
      div_rst_n   <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      error       <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      if (!enable) begin
        phase     <= IDLE;
        div_rst_n <= 1'b0;
      end else
      case (phase)
        IDLE:
          if (start) begin
            phase     <= SETTLING;
            tick      <= FIRST_SETTLE;
            step      <= '0;
            low       <= 3'd0;
            high      <= 3'd7;
            band      <= 3'd3;
            div_rst_n <= 1'b0;
          end

        SETTLING: begin
          tick <= tick - 8'd1;
          if (tick == 8'd1) begin
            phase     <= COUNTING;
            tick      <= '0;
            div_rst_n <= 1'b1;
          end
        end

        COUNTING: begin
          tick <= tick + 8'd1;
          if (tick == WINDOW + 8'd1) div_rst_n <= 1'b0;

          if (last_window) begin
            error <= saturate(count);
            phase <= SETTLING;
            tick  <= SETTLE;
            step  <= step + 2'd1;

            case (step)
              // binary steps: a count at or above the midpoint to the next band down
              // moves the search to the slower half. A call on the midpoint itself goes that
              // way because the neighbour step can still reach back to the faster band, and
              // never the other way round.
              2'd0, 2'd1: begin
                if (count >= TARGET + HALF_STEP) begin
                  low  <= band + 3'd1;
                  band <= 3'((4'(band) + 4'd1 + 4'(high)) >> 1);
                end else begin
                  high <= band;
                  band <= 3'((4'(low) + 4'(band)) >> 1);
                end
              end

              // last binary probe: keep it and try its neighbour on the target's side
              2'd2: begin
                probe_band  <= band;
                probe_count <= count;
                if (count == TARGET || !next_exists) begin
                  phase <= IDLE;
                  done  <= 1'b1;
                  fail  <= distance > REACH;
                end else begin
                  band <= next_band;
                end
              end

              default: begin
                phase <= IDLE;
                done  <= 1'b1;
                if (probe_distance <= distance) begin
                  band  <= probe_band;
                  error <= saturate(probe_count);
                  fail <= probe_distance > REACH;
                end else begin
                  fail <= distance > REACH;
                end
              end
            endcase
          end
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
