// Runs the helper until it goes quiet, then hands the loop to the sampler make before break.
module handover (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start_helper,  // one-cycle pulse
  input  logic       start_hold,    // one-cycle pulse, from a wake with the sampler already on
  input  logic       preset_first,  // with start_helper: VCTRL to VMID before the pump runs
  input  logic       abort,
  input  logic       hact,          // synchronised
  input  logic       flag,
  input  logic       win,
  input  logic [8:0] quiet_length,
  input  logic [8:0] hold_length,
  output logic       preset,
  output logic       fll_en,
  output logic       ss_en,
  output logic       dz_sel,
  output logic       gm_boost,
  output logic       flag_clr,
  output logic       win_clr,
  output logic       helper,        // helper running, sampler off
  output logic       done,
  output logic       timeout        // one-cycle pulse
);

  localparam logic [8:0] PRESET_CYCLES  = 9'd4;    // 64 ns for VCTRL to reach VMID
  localparam logic [8:0] HELPER_TIMEOUT = 9'd375;  // 6 us
  localparam logic [8:0] PULL_IN        = 9'd100;  // 1.6 us, twice the longest pull-in on record
  // The hold's time-out also covers the watcher's own delay: the MAKE cycle, WIN's next REF
  // edge, two synchroniser flops, a read every fifth cycle while WIN keeps returning, and the
  // flush after the last clear.
  localparam logic [8:0] WATCH_LATENCY  = 9'd16;
  localparam logic [1:0] MAX_FALLBACKS  = 2'd3;

  typedef enum logic [2:0] {IDLE, PRESET, HELPER, MAKE, HOLD, DONE} phase_t;

  phase_t     phase;
  logic [8:0] timer;
  logic [1:0] fallbacks;

  // FLAG WATCHERS
  logic helper_clear, helper_quiet, unused_valid;
  logic hold_clear, hold_valid, hold_quiet;

  flag_quiet helper_watch (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (phase == HELPER),
    .set    (hact | flag),
    .length (quiet_length),
    .clear  (helper_clear),
    .valid  (unused_valid),
    .quiet  (helper_quiet)
  );

  flag_quiet hold_watch (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (phase == HOLD),
    .set    (win | flag),
    .length (hold_length),
    .clear  (hold_clear),
    .valid  (hold_valid),
    .quiet  (hold_quiet)
  );

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      fallbacks <= '0;
      timeout   <= 1'b0;
    end else begin
      timeout <= 1'b0;
      if (timer != '1) timer <= timer + 1'b1;

      if (abort) begin
        phase <= IDLE;
      end else if (start_helper) begin
        if (preset_first) phase <= PRESET;
        else              phase <= HELPER;
        timer     <= '0;
        fallbacks <= '0;
      end else if (start_hold) begin
        phase     <= HOLD;
        timer     <= '0;
        fallbacks <= '0;
      end else
        case (phase)
          PRESET:
            if (timer + 9'd1 >= PRESET_CYCLES) begin
              phase <= HELPER;
              timer <= '0;
            end

          HELPER:
            if (helper_quiet) begin
              phase <= MAKE;
              timer <= '0;
            end else if (timer >= HELPER_TIMEOUT) begin
              phase   <= IDLE;
              timeout <= 1'b1;
            end

          MAKE:
            phase <= HOLD;

          // a slip while the sampler settles hands the loop back to the helper
          HOLD:
            if (hold_valid && flag) begin
              if (fallbacks == MAX_FALLBACKS) begin
                phase   <= IDLE;
                timeout <= 1'b1;
              end else begin
                phase     <= HELPER;
                timer     <= '0;
                fallbacks <= fallbacks + 2'd1;
              end
            end else if (hold_quiet) begin
              phase <= DONE;
            end else if (timer >= hold_length + PULL_IN + WATCH_LATENCY) begin
              phase   <= IDLE;
              timeout <= 1'b1;
            end

          default: ;
        endcase
    end

  // OUTPUTS
  assign preset   = phase == PRESET;
  assign helper   = phase == PRESET || phase == HELPER;
  assign fll_en   = phase == HELPER || phase == MAKE || phase == HOLD || phase == DONE;
  assign ss_en    = phase == MAKE || phase == HOLD || phase == DONE;
  assign gm_boost = phase == MAKE || phase == HOLD;
  assign dz_sel   = phase == HOLD || phase == DONE;
  // A restart from lock arrives while the phase still reads DONE, so the start pulses mask
  // done for that cycle, or the sequencer would go straight back to lock.
  assign done     = phase == DONE && !start_helper && !start_hold;
  assign flag_clr = helper_clear | hold_clear;
  assign win_clr  = hold_clear;

endmodule
