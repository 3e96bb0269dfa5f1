// Unit testbench of the control logic around a behavioural stand-in for the loop.
`timescale 1ns / 1ps

module logic_tb;

  localparam real T_CLK = 16.0;

  // DUT
  logic       clk = 1'b0, rst_n = 1'b1, fb4 = 1'b1, flag = 1'b0, win = 1'b0, hact = 1'b0;
  logic       sleep = 1'b0, reg_write = 1'b0;
  logic [1:0] fbcnt = 2'b00;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;

  logic [7:0] reg_rdata;
  logic [2:0] band, gm;
  logic asel, vco_en, presc_en, div_rst_n, fll_en, ss_en, dz_sel, preset, flag_clr, win_clr;
  logic out_en, locked, lol, lor, cal_fail, slip, pfd_en;

  pipwake_logic dut (.*);

  // REF AND CLK62
  logic ref_clock = 1'b0, ref_run = 1'b1;
  int   ref_edges = 0;

  always #2 if (ref_run) ref_clock = ~ref_clock;

  always @(posedge ref_clock) begin
    ref_edges++;
    if (ref_edges % 2 == 0) clk = ~clk;
  end

  // OSCILLATOR AND DIVIDERS
  // Band centres at VMID fall from band 0 by a fixed step. Once the helper runs the loop is
  // taken to sit on the target at once. FB runs only with the prescaler enabled.
  real bank_top, bank_step, target;
  logic [1:0] position = 2'd0;

  function automatic real band_centre(input int code);
    return bank_top - code * bank_step;
  endfunction

  function automatic int nearest_band();
    int best = 0;
    for (int b = 1; b < 8; b++)
      if ((band_centre(b) - target) ** 2 < (band_centre(best) - target) ** 2) best = b;
    return best;
  endfunction

  function automatic real fb_period();
    real frequency;
    frequency = pfd_en === 1'b1 ? target : band_centre(band);
    return (asel ? 31.0 : 30.0) / frequency * 1.0e9;
  endfunction

  function automatic logic dividing();
    return vco_en === 1'b1 && presc_en === 1'b1 && div_rst_n === 1'b1;
  endfunction

  initial forever begin
    wait (vco_en === 1'b1 && presc_en === 1'b1 && div_rst_n === 1'b1);
    #10.5;  // two REF edges of the swallow's release, then its latency
    while (dividing()) begin
      position = position + 2'd1;
      fbcnt    = position ^ (position >> 1);
      fb4      = ~fbcnt[1];
      #(fb_period());
    end
  end

  always @(negedge div_rst_n) begin
    position = 2'd0;
    fbcnt    = 2'b00;
    fb4      = 1'b1;
  end

  // PFD AND SAMPLER FLAGS
  // HACT and FLAG set for a while after the helper starts, WIN after the sampler starts.
  real helper_start = 0.0, sampler_start = 0.0;
  real helper_busy, sampler_busy, flag_from, flag_until, win_sample_time;
  int  slips_needed, slips_seen;
  logic hact_forever;

  always @(posedge fll_en or negedge dz_sel) helper_start = $realtime;
  always @(posedge ss_en) sampler_start = $realtime;
  always @(posedge slip) slips_seen++;

  // evaluated at each REF edge, since a continuous assignment would not follow $realtime
  function automatic logic helper_on();
    return pfd_en === 1'b1 && fll_en === 1'b1 && dz_sel === 1'b0;
  endfunction

  function automatic logic hact_cond();
    return helper_on() && (hact_forever || $realtime < helper_start + helper_busy);
  endfunction

  function automatic logic flag_cond();
    return helper_on() && $realtime < helper_start + helper_busy / 2
        || pfd_en === 1'b1 && $realtime >= flag_from && $realtime < flag_until
        || pfd_en === 1'b1 && vco_en === 1'b1 && fll_en === 1'b0 && slips_seen < slips_needed;
  endfunction

  function automatic logic win_cond();
    return ss_en === 1'b1 && $realtime < sampler_start + sampler_busy;
  endfunction

  always @(posedge ref_clock or posedge flag_clr)
    if (flag_clr) begin
      flag <= 1'b0;
      hact <= 1'b0;
    end else begin
      if (flag_cond()) flag <= 1'b1;
      if (hact_cond()) hact <= 1'b1;
    end

  always @(posedge ref_clock or posedge win_clr)
    if (win_clr) begin
      win <= 1'b0;
    end else if (win_cond()) begin
      win <= 1'b1;
      win_sample_time = $realtime;
    end

  // RECORDS
  real  ss_time, dz_time, gm_back_time, win_set_time, lock_time, start_time;
  logic gm_at_ss, gm_at_dz, ever_locked, ever_failed, locked_unsampled, out_en_wrong;
  int   searches;

  always @(posedge ss_en) #1 begin ss_time = $realtime; gm_at_ss = gm === 3'b111; end
  always @(posedge dz_sel) #1 begin dz_time = $realtime; gm_at_dz = gm === 3'b111; end
  always @(gm) if (gm !== 3'b111 && $realtime > ss_time && ss_en === 1'b1 && gm_back_time < ss_time)
    gm_back_time = $realtime;
  always @(posedge win) win_set_time = $realtime;
  always @(posedge locked) begin ever_locked = 1'b1; lock_time = $realtime; end
  always @(posedge cal_fail) ever_failed = 1'b1;
  always @(posedge clk) if (locked === 1'b1 && ss_en !== 1'b1) locked_unsampled = 1'b1;
  always @(posedge clk) if (out_en !== locked) out_en_wrong = 1'b1;
  always @(posedge preset) if (pfd_en === 1'b0) searches++;

  // HELPERS
  int cases = 0, failures = 0;

  task automatic start(input real top, input real step, input real frequency, input logic rate);
    rst_n        = 1'b0;
    ref_run      = 1'b1;
    sleep        = 1'b0;
    bank_top     = top;
    bank_step    = step;
    target       = frequency;
    helper_busy  = 1500.0;
    sampler_busy = 400.0;
    flag_from    = 1.0e12;
    flag_until   = 0.0;
    hact_forever = 1'b0;
    slips_needed = 0;
    slips_seen   = 0;
    ss_time      = 0.0;
    dz_time      = 0.0;
    gm_back_time = 0.0;
    win_set_time = 0.0;
    win_sample_time = 0.0;
    lock_time    = 0.0;
    ever_locked  = 1'b0;
    ever_failed  = 1'b0;
    locked_unsampled = 1'b0;
    out_en_wrong = 1'b0;
    searches     = 0;
    #100 rst_n = 1'b1;
    start_time = $realtime;
    write_register(3'd0, {6'b0, rate, 1'b1});
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic run_for(input real microseconds);
    #(microseconds * 1000.0);
  endtask

  // every case also fails if OUT_EN ever differed from LOCKED on a CLK62 edge
  task automatic report(input string name, input logic pass, input string detail);
    cases++;
    if (!pass || out_en_wrong) failures++;
    $display("case %-18s %s  %s%s", name, pass && !out_en_wrong ? "pass" : "FAIL", detail,
             out_en_wrong ? ", OUT_EN differed from LOCKED" : "");
  endtask

  // The sampler goes on at g_m 111 before DZSEL rises, and g_m comes back only after WIN
  // has stayed clear for the hold.
  function automatic logic handover_in_order(input int hold = 32);
    return gm_at_ss && gm_at_dz && dz_time > ss_time && gm_back_time > dz_time
        && gm_back_time - win_set_time >= hold * T_CLK;
  endfunction

  task automatic cold_start(input string name, input real top, input real step,
                            input real frequency, input logic rate);
    int expected;
    start(top, step, frequency, rate);
    expected = nearest_band();
    run_for(16.0);
    report(name, ever_locked && !ever_failed && band == expected && handover_in_order(),
           $sformatf("band %0d (nearest %0d), lock at %.2f us, COUNT %0d, hand-over in order %b",
                     band, expected, ever_locked ? (lock_time - start_time) / 1000.0 : -1.0, $signed(dut.count_error),
                     handover_in_order()));
  endtask

  // CASES
  initial begin
    // band centres 8.02 GHz down by 120 MHz: 7.50 GHz nearest band 4, 7.75 GHz band 2
    cold_start("cold_7g50", 8.02e9, 120e6, 7.50e9, 1'b0);
    cold_start("cold_7g75", 8.02e9, 120e6, 7.75e9, 1'b1);

    // 0.95 of a step above the centre of band 3, and 10 MHz on the near side of the
    // first decision's midpoint
    cold_start("step_0p95", 7.75e9 - 0.05 * 120e6 + 2 * 120e6, 120e6, 7.75e9, 1'b1);
    cold_start("first_midpoint", 7.80e9 + 3 * 120e6, 120e6, 7.75e9, 1'b1);

    // band 3 62 and 66 MHz fast of 7.75 GHz with 115 MHz steps: it counts exactly on the first
    // decision's midpoint (514), and band 4 below is nearer
    cold_start("beyond_midpoint_62", 7.75e9 + 62e6 + 3 * 115e6, 115e6, 7.75e9, 1'b1);
    cold_start("beyond_midpoint_66", 7.75e9 + 66e6 + 3 * 115e6, 115e6, 7.75e9, 1'b1);

    // every band above 8.16 GHz
    start(9.0e9, 120e6, 7.50e9, 1'b0);
    run_for(12.0);
    report("outside_bank", cal_fail && !ever_locked,
           $sformatf("cal_fail %b, ever locked %b, COUNT error %0d", cal_fail, ever_locked,
                     $signed(dut.count_error)));

    // HACT never clears: two helper time-outs, one more search between them
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    hact_forever = 1'b1;
    run_for(34.0);
    report("helper_timeout", cal_fail && !ever_locked && searches == 2,
           $sformatf("cal_fail %b, searches %0d, ever locked %b", cal_fail, searches, ever_locked));

    // WIN set for 100 cycles after the sampler starts, at the longest hold of 128 cycles
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    write_register(3'd5, 8'b0011_1101);
    sampler_busy = 100 * T_CLK;
    run_for(16.0);
    begin
      real win_span;
      win_span = win_sample_time - ss_time;
      report("win_hold_100", ever_locked && !ever_failed && searches == 1 && handover_in_order(128)
                             && win_span >= 99 * T_CLK,
             $sformatf("WIN last set by a sample %.1f cycles after the sampler started, lock at %.2f us, searches %0d, hand-over in order %b",
                       win_span / T_CLK, ever_locked ? (lock_time - start_time) / 1000.0 : -1.0, searches,
                       handover_in_order(128)));
    end

    // WIN never clears: two hand-over time-outs, one more search between them
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    sampler_busy = 1.0e12;
    run_for(30.0);
    report("handover_timeout", cal_fail && !ever_locked && searches == 2,
           $sformatf("cal_fail %b, searches %0d, ever locked %b", cal_fail, searches, ever_locked));

    // FLAG in lock sends the loop back to the helper, which locks again
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    run_for(14.0);
    begin
      logic was_locked, back_to_helper, relocked;
      was_locked = locked;
      flag_from  = $realtime;
      flag_until = $realtime + 50.0;
      run_for(0.2);
      back_to_helper = !locked && lol && fll_en && !ss_en && !dz_sel && gm == 3'b011;
      ever_locked = 1'b0;
      run_for(4.0);
      relocked = ever_locked && locked && searches == 1;
      report("flag_in_lock", was_locked && back_to_helper && relocked && !locked_unsampled,
             $sformatf("locked before %b, helper after FLAG %b, locked again %b, locked with the sampler off %b",
                       was_locked, back_to_helper, relocked, locked_unsampled));
    end

    // rate change while locked: a new search ends on the other rate's band
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    run_for(14.0);
    begin
      logic was_locked;
      was_locked  = locked;
      target      = 7.75e9;
      ever_locked = 1'b0;
      write_register(3'd0, 8'b0000_0011);
      run_for(14.0);
      report("rate_change", was_locked && ever_locked && locked && searches == 2 && band == 2,
             $sformatf("searches %0d, band %0d, locked %b", searches, band, locked));
    end

    // REF stops while locked: the watchdog gates the output with CLK62 stopped
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    run_for(14.0);
    begin
      logic was_locked, frozen, relocked;
      was_locked = locked;
      ref_run = 1'b0;
      run_for(1.0);
      frozen = lor && !out_en && !ss_en && !fll_en && !locked && band == 3'd4;
      ever_locked = 1'b0;
      ref_run = 1'b1;
      run_for(5.0);
      relocked = !lor && ever_locked && locked && searches == 1;
      report("loss_of_ref", was_locked && frozen && relocked,
             $sformatf("frozen with REF stopped %b, locked again %b", frozen, relocked));
    end

    // standby and wake: codes held, no search, two slips, lock within 1.5 us
    start(8.02e9, 120e6, 7.50e9, 1'b0);
    run_for(14.0);
    begin
      logic was_locked, asleep, relocked;
      real  wake_time;
      was_locked = locked;
      sleep = 1'b1;
      run_for(0.5);
      asleep = !vco_en && !presc_en && !fll_en && !ss_en && !out_en && !div_rst_n && band == 3'd4;
      slips_needed = 2;
      slips_seen   = 0;
      ever_locked  = 1'b0;
      sleep = 1'b0;
      wake_time = $realtime;
      run_for(3.0);
      relocked = ever_locked && locked && searches == 1 && slips_seen == 2
              && lock_time - wake_time < 1500.0;
      report("standby_wake", was_locked && asleep && relocked,
             $sformatf("asleep %b, slips %0d, relock %.2f us", asleep, slips_seen,
                       (lock_time - wake_time) / 1000.0));
    end

    $display("logic.cases = %0d", cases);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
