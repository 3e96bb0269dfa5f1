// Control logic of the Pipwake loop, clocked by CLK62.
module pipwake_logic (
  input  logic       clk,         // CLK62
  input  logic       rst_n,
  input  logic       fb4,
  input  logic [1:0] fbcnt,
  input  logic       flag,
  input  logic       win,
  input  logic       hact,
  input  logic       sleep,
  input  logic [2:0] reg_addr,
  input  logic       reg_write,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic [2:0] gm,
  output logic       asel,
  output logic       vco_en,
  output logic       presc_en,
  output logic       div_rst_n,
  output logic       fll_en,
  output logic       ss_en,
  output logic       dz_sel,
  output logic       preset,
  output logic       flag_clr,
  output logic       win_clr,
  output logic       out_en,
  output logic       locked,
  output logic       lol,
  output logic       lor,
  output logic       cal_fail,
  output logic       slip,
  output logic       pfd_en
);

  // INPUT SYNCHRONISERS
  logic flag_s, win_s, hact_s, sleep_s, freeze, freeze_s;

  sync2 #(.WIDTH(5)) sync_inputs (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({flag, win, hact, sleep, freeze}),
    .q     ({flag_s, win_s, hact_s, sleep_s, freeze_s})
  );

  // REGISTERS
  logic       run, rate, band_manual, recal, lol_clear;
  logic [2:0] manual_band, gm_code;
  logic [1:0] quiet_select, hold_select, slip_limit;
  logic [3:0] status_state;
  logic [7:0] count_error;
  logic [2:0] search_band;

  registers regs (
    .clk          (clk),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_write    (reg_write),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .run          (run),
    .rate         (rate),
    .band_manual  (band_manual),
    .recal        (recal),
    .manual_band  (manual_band),
    .gm_code      (gm_code),
    .quiet_select (quiet_select),
    .hold_select  (hold_select),
    .slip_limit   (slip_limit),
    .found_band   (search_band),
    .locked       (locked),
    .lol          (lol),
    .lor          (lor),
    .cal_fail     (cal_fail),
    .state        (status_state),
    .count_error  (count_error),
    .lol_clear    (lol_clear)
  );

  // SEQUENCER
  logic [2:0] state;
  logic       search_start, start_helper, start_hold, preset_first;
  logic       seq_asel, seq_vco_en, seq_presc_en, seq_pfd_en, seq_div_rst_n;
  logic       wake_sampler, wake_watch, seq_out_en, seq_locked, seq_cal_fail;
  logic       search_done, search_fail, search_div_rst_n;
  logic       acquire_done, acquire_timeout, lock_lost, wake_done, wake_fail;

  sequencer seq (
    .clk             (clk),
    .rst_n           (rst_n),
    .run             (run),
    .rate            (rate),
    .band_manual     (band_manual),
    .recal           (recal),
    .sleep           (sleep_s),
    .freeze          (freeze_s),
    .search_done     (search_done),
    .search_fail     (search_fail),
    .acquire_done    (acquire_done),
    .acquire_timeout (acquire_timeout),
    .lock_lost       (lock_lost),
    .wake_done       (wake_done),
    .wake_fail       (wake_fail),
    .state           (state),
    .search_start    (search_start),
    .start_helper    (start_helper),
    .start_hold      (start_hold),
    .preset_first    (preset_first),
    .asel            (seq_asel),
    .vco_en          (seq_vco_en),
    .presc_en        (seq_presc_en),
    .pfd_en          (seq_pfd_en),
    .div_rst_n       (seq_div_rst_n),
    .wake_sampler    (wake_sampler),
    .wake_watch      (wake_watch),
    .out_en          (seq_out_en),
    .locked          (seq_locked),
    .cal_fail        (seq_cal_fail)
  );

  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;

  // BAND SEARCH
  band_search search (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (state == SEARCH),
    .start     (search_start),
    .fb4       (fb4),
    .fbcnt     (fbcnt),
    .done      (search_done),
    .fail      (search_fail),
    .band      (search_band),
    .div_rst_n (search_div_rst_n),
    .error     (count_error)
  );

  // HELPER AND HAND-OVER
  logic ho_preset, ho_fll_en, ho_ss_en, ho_dz_sel, ho_gm_boost, ho_flag_clr, ho_win_clr, ho_helper;

  handover hand (
    .clk          (clk),
    .rst_n        (rst_n),
    .start_helper (start_helper),
    .start_hold   (start_hold),
    .preset_first (preset_first),
    .abort        (state != ACQUIRE && state != LOCKED),
    .hact         (hact_s),
    .flag         (flag_s),
    .win          (win_s),
    .quiet_length (9'd8 << quiet_select),
    .hold_length  (9'd16 << hold_select),
    .preset       (ho_preset),
    .fll_en       (ho_fll_en),
    .ss_en        (ho_ss_en),
    .dz_sel       (ho_dz_sel),
    .gm_boost     (ho_gm_boost),
    .flag_clr     (ho_flag_clr),
    .win_clr      (ho_win_clr),
    .helper       (ho_helper),
    .done         (acquire_done),
    .timeout      (acquire_timeout)
  );

  // LOCK
  logic lock_flag_clr, lock_slip, lock_lol;

  lock_detect lock (
    .clk        (clk),
    .rst_n      (rst_n),
    .locked     (state == LOCKED),
    .wake       (wake_watch),
    .flag       (flag_s),
    .slip_limit (slip_limit),
    .lol_clear  (lol_clear),
    .flag_clr   (lock_flag_clr),
    .slip       (lock_slip),
    .lost       (lock_lost),
    .lol        (lock_lol),
    .wake_done  (wake_done),
    .wake_fail  (wake_fail)
  );

  // LOSS OF REF
  ref_watchdog watchdog (
    .clk    (clk),
    .rst_n  (rst_n),
    .fb4    (fb4),
    .freeze (freeze)
  );

  // STATUS
  always_comb
    case (state)
      ACQUIRE: status_state = ho_helper ? 4'd2 : 4'd3;
      LOCKED:  status_state = 4'd4;
      3'd4:    status_state = 4'd5;
      3'd5:    status_state = 4'd6;
      3'd6:    status_state = 4'd7;
      3'd7:    status_state = 4'd8;
      default: status_state = {1'b0, state};
    endcase

  // OUTPUT REGISTERS
  // The hand-over starts one cycle after the sequencer's state, so the start pulses carry
  // the sampler and the preset through that cycle without a break.
  logic hold_next, preset_next;

  assign hold_next   = wake_sampler | start_hold;
  assign preset_next = state == SEARCH || ho_preset || start_helper && preset_first;

  // The pumps, the sampler, the output gate and the lock flag are also cleared at once
  // by the watchdog, since CLK62 is gone when it acts.
  logic hold_n;

  assign hold_n = rst_n & ~freeze;

  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n) begin
      fll_en <= 1'b0;
      ss_en  <= 1'b0;
      out_en <= 1'b0;
      locked <= 1'b0;
    end else begin
      fll_en <= ho_fll_en;
      ss_en  <= ho_ss_en | hold_next;
      out_en <= seq_out_en;
      locked <= seq_locked;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band      <= 3'd3;
      gm        <= 3'b011;
      asel      <= 1'b0;
      vco_en    <= 1'b0;
      presc_en  <= 1'b0;
      div_rst_n <= 1'b0;
      dz_sel    <= 1'b0;
      preset    <= 1'b0;
      flag_clr  <= 1'b0;
      win_clr   <= 1'b0;
      lol       <= 1'b0;
      cal_fail  <= 1'b0;
      slip      <= 1'b0;
      pfd_en    <= 1'b0;
    end else begin
      band      <= state == SEARCH ? search_band
                 : band_manual     ? manual_band
                 : search_band;
      gm        <= ho_gm_boost || hold_next ? 3'b111 : gm_code;
      asel      <= seq_asel;
      vco_en    <= seq_vco_en;
      presc_en  <= seq_presc_en;
      div_rst_n <= state == SEARCH ? search_div_rst_n : seq_div_rst_n;
      dz_sel    <= ho_dz_sel | hold_next;
      preset    <= preset_next;
      flag_clr  <= ho_flag_clr | lock_flag_clr;
      win_clr   <= ho_win_clr;
      lol       <= lock_lol;
      cal_fail  <= seq_cal_fail;
      slip      <= lock_slip;
      pfd_en    <= seq_pfd_en;
    end

  assign lor = freeze;

endmodule
