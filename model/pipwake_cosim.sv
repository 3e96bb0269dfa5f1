// Control logic with its ports packed into one input and one output vector for ngspice's d_cosim.
module pipwake_cosim (
  input  logic [20:0] in,   // clk, rst_n, fb4, fbcnt[1:0], flag, win, hact, sleep, reg_addr[2:0], reg_write, reg_wdata[7:0]
  output logic [30:0] out   // reg_rdata[7:0], band[2:0], gm[2:0], asel, vco_en, presc_en, div_rst_n, fll_en, ss_en,
                            // dz_sel, preset, flag_clr, win_clr, out_en, locked, lol, lor, cal_fail, slip, pfd_en
);

  pipwake_logic core (
    .clk       (in[20]),
    .rst_n     (in[19]),
    .fb4       (in[18]),
    .fbcnt     (in[17:16]),
    .flag      (in[15]),
    .win       (in[14]),
    .hact      (in[13]),
    .sleep     (in[12]),
    .reg_addr  (in[11:9]),
    .reg_write (in[8]),
    .reg_wdata (in[7:0]),
    .reg_rdata (out[30:23]),
    .band      (out[22:20]),
    .gm        (out[19:17]),
    .asel      (out[16]),
    .vco_en    (out[15]),
    .presc_en  (out[14]),
    .div_rst_n (out[13]),
    .fll_en    (out[12]),
    .ss_en     (out[11]),
    .dz_sel    (out[10]),
    .preset    (out[9]),
    .flag_clr  (out[8]),
    .win_clr   (out[7]),
    .out_en    (out[6]),
    .locked    (out[5]),
    .lol       (out[4]),
    .lor       (out[3]),
    .cal_fail  (out[2]),
    .slip      (out[1]),
    .pfd_en    (out[0])
  );

endmodule
