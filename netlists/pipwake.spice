* Pipwake loop: every analog block in transistors, the logic's ports as the subcircuit's ports
.subckt pipwake REF RSTN OUTP OUTN
+ B0 B1 B2 G0 G1 G2 ASEL VCO_EN PRESC_EN DIV_RSTN PFD_EN FLL_EN SS_EN DZ_SEL PRESET FLAG_CLR WIN_CLR SLEEP
+ CLK62 FB4 FBCNT0 FBCNT1 FLAG HACT WIN
+ VCC VDD VSS

* LOGIC INPUTS THROUGH KIT BUFFERS
* Each buffered net carries the suffix _buf: SPICE folds case, so B0 and b0 would be one node.
xbuf_b0 b0_buf B0 VDD VSS sg13g2_buf_1
xbuf_b1 b1_buf B1 VDD VSS sg13g2_buf_1
xbuf_b2 b2_buf B2 VDD VSS sg13g2_buf_1
xbuf_g0 g0_buf G0 VDD VSS sg13g2_buf_1
xbuf_g1 g1_buf G1 VDD VSS sg13g2_buf_1
xbuf_g2 g2_buf G2 VDD VSS sg13g2_buf_1
xbuf_asel asel_buf ASEL VDD VSS sg13g2_buf_1
xbuf_vco vco_en_buf VCO_EN VDD VSS sg13g2_buf_1
xbuf_presc presc_en_buf PRESC_EN VDD VSS sg13g2_buf_1
xbuf_div div_rstn_buf DIV_RSTN VDD VSS sg13g2_buf_1
xbuf_pfd pfd_en_buf PFD_EN VDD VSS sg13g2_buf_1
xbuf_fll fll_en_buf FLL_EN VDD VSS sg13g2_buf_1
xbuf_ss ss_en_buf SS_EN VDD VSS sg13g2_buf_1
xbuf_dz dz_sel_buf DZ_SEL VDD VSS sg13g2_buf_1
xbuf_preset preset_buf PRESET VDD VSS sg13g2_buf_1
xbuf_fclr flag_clr_buf FLAG_CLR VDD VSS sg13g2_buf_1
xbuf_wclr win_clr_buf WIN_CLR VDD VSS sg13g2_buf_1
xbuf_sleep sleep_buf SLEEP VDD VSS sg13g2_buf_1

* BIAS
xbias ib_vco ib_buf ib_presc ib_spd ib_sscp ib_fll vmid VDD VCC VDD VSS bias

* OSCILLATOR AND OUTPUT
xvco tp tn vctrl b0_buf b1_buf b2_buf vco_en_buf ib_vco VCC VDD VSS vco
xcoil tp tn VCC VSS coil
xout tp tn OUTP OUTN vco_en_buf ib_buf VCC VSS cml_buf

* SUB-SAMPLING PATH
* the sampler tracks whenever the oscillator runs, so its load on the tank never steps
xspd tp tn REF sp sn pul WIN win_clr_buf vco_en_buf ib_spd VCC VDD VSS spd
xsscp sp sn pul vctrl g0_buf g1_buf g2_buf ss_en_buf sleep_buf ib_sscp VDD VSS sscp

* FREQUENCY-LOCKED HELPER
xpfd REF fb up dn FLAG HACT flag_clr_buf dz_sel_buf pfd_en_buf VDD VSS pfd_dz
xfll up dn preset_buf vmid vctrl sleep_buf fll_en_buf ib_fll VDD VSS fll_cp
xdiv tp tn asel_buf div_rstn_buf REF fb mc presc_en_buf ib_presc VCC VDD VSS divider
xdiv4 fb div_rstn_buf FB4 FBCNT0 FBCNT1 VDD VSS div4
xref4 REF RSTN CLK62 VDD VSS ref4

* FILTER
xlpf vctrl nz VSS lpf

* WIRE ESTIMATES
* tank routing to the prescaler, sampler and buffer, about 150 um a side
cw_tp tp VSS 12f
cw_tn tn VSS 12f
* control node from both pumps to the filter
cw_vctrl vctrl VSS 15f
* REF and FB across the helper, about 200 um each
cw_ref REF VSS 20f
cw_fb fb VSS 20f
cw_up up VSS 3f
cw_dn dn VSS 3f
cw_sp sp VSS 5f
cw_sn sn VSS 5f
cw_pul pul VSS 5f
.ends pipwake
