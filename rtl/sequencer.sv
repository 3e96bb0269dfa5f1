// Start-up, lock, standby and freeze sequence of the loop.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       rate,
  input  logic       band_manual,
  input  logic       recal,
  input  logic       sleep,          // synchronised
  input  logic       freeze,         // synchronised
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       acquire_done,
  input  logic       acquire_timeout,
  input  logic       lock_lost,
  input  logic       wake_done,
  input  logic       wake_fail,
  output logic [2:0] state,
  output logic       search_start,
  output logic       start_helper,
  output logic       start_hold,
  output logic       preset_first,
  output logic       asel,
  output logic       vco_en,
  output logic       presc_en,
  output logic       pfd_en,
  output logic       div_rst_n,      // outside band search
  output logic       wake_sampler,   // sampler on at g_m 111, pump off
  output logic       wake_watch,
  output logic       out_en,
  output logic       locked,
  output logic       cal_fail
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] STANDBY = 3'd4;
  localparam logic [2:0] WAKE    = 3'd5;
  localparam logic [2:0] FREEZE  = 3'd6;
  localparam logic [2:0] FAILED  = 3'd7;

  localparam logic [6:0] BIAS_CYCLES    = 7'd64;  // 1 us for the bias to settle
  localparam logic [6:0] RESTART_CYCLES = 7'd4;   // oscillator restart before the divider
  localparam logic [6:0] FB_CYCLES      = 7'd2;   // divider latency before FLAG is read
  localparam logic [6:0] REF_BACK       = 7'd16;

  logic [6:0] timer;
  logic       retried;        // one helper time-out already sent back to band search
  logic       resume_search;  // freeze came during band search

  // A band set by hand skips the search.
  logic       search_next;
  logic [2:0] search_state;

  assign search_state = band_manual ? ACQUIRE : SEARCH;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= RESET;
      timer         <= '0;
      retried       <= 1'b0;
      resume_search <= 1'b0;
      asel          <= 1'b0;
      search_start  <= 1'b0;
      start_helper  <= 1'b0;
      start_hold    <= 1'b0;
      preset_first  <= 1'b0;
    end else begin
      search_start <= 1'b0;
      start_helper <= 1'b0;
      start_hold   <= 1'b0;
      preset_first <= 1'b0;
      if (timer != '1) timer <= timer + 7'd1;

      if (!run) begin
        state   <= RESET;
        timer   <= '0;
        retried <= 1'b0;
      end else if (search_next) begin
        state        <= search_state;
        asel         <= rate;
        search_start <= !band_manual;
        start_helper <= band_manual;
        preset_first <= band_manual;
        retried      <= 1'b0;
      end else if (freeze && state != RESET && state != STANDBY && state != FREEZE
                   && state != FAILED) begin
        state         <= FREEZE;
        timer         <= '0;
        resume_search <= state == SEARCH;
      end else
        case (state)
          SEARCH:
            if (search_done) begin
              if (search_fail) begin
                state <= FAILED;
              end else begin
                state        <= ACQUIRE;
                start_helper <= 1'b1;
                preset_first <= 1'b1;
              end
            end

          ACQUIRE:
            if (sleep) begin
              state <= STANDBY;
            end else if (acquire_done) begin
              state <= LOCKED;
            end else if (acquire_timeout) begin
              if (retried) begin
                state <= FAILED;
              end else begin
                retried      <= 1'b1;
                state        <= search_state;
                search_start <= !band_manual;
                start_helper <= band_manual;
                preset_first <= band_manual;
              end
            end

          LOCKED: begin
            retried <= 1'b0;
            if (sleep) begin
              state <= STANDBY;
            end else if (lock_lost) begin
              state        <= ACQUIRE;
              start_helper <= 1'b1;
            end
          end

          STANDBY:
            if (!sleep) begin
              state <= WAKE;
              timer <= '0;
            end

          // the helper comes back at DZ_h if slips cannot bring FB in
          WAKE:
            if (sleep) begin
              state <= STANDBY;
            end else if (wake_done) begin
              state      <= ACQUIRE;
              start_hold <= 1'b1;
            end else if (wake_fail) begin
              state        <= ACQUIRE;
              start_helper <= 1'b1;
            end

          FREEZE:
            if (freeze) begin
              timer <= '0;
            end else if (timer >= REF_BACK) begin
              state         <= resume_search ? search_state : ACQUIRE;
              search_start  <= resume_search && !band_manual;
              start_helper  <= !resume_search || band_manual;
              preset_first  <= resume_search && band_manual;
              resume_search <= 1'b0;
            end

          FAILED: ;

          default:
            if (timer >= BIAS_CYCLES) begin
              state        <= search_state;
              asel         <= rate;
              search_start <= !band_manual;
              start_helper <= band_manual;
              preset_first <= band_manual;
            end
        endcase
    end

  // A recalibration, or a rate change anywhere the band matters, starts a new search.
  assign search_next = recal && state != RESET
                    || rate != asel && (state == ACQUIRE || state == LOCKED
                                        || state == STANDBY && !sleep || state == WAKE);

  // OUTPUTS
  logic running, restarted;

  assign running   = state == SEARCH || state == ACQUIRE || state == LOCKED
                  || state == WAKE || state == FREEZE;
  assign restarted = state == ACQUIRE || state == LOCKED || state == FREEZE
                  || state == WAKE && timer >= RESTART_CYCLES;

  assign vco_en       = running;
  assign presc_en     = running;
  assign div_rst_n    = restarted;
  assign pfd_en       = restarted;
  assign wake_sampler = state == WAKE;
  assign wake_watch   = state == WAKE && timer >= RESTART_CYCLES + FB_CYCLES;
  assign out_en       = state == LOCKED;
  assign locked       = state == LOCKED;
  assign cal_fail     = state == FAILED;

endmodule
