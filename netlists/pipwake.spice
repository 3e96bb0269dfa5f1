* Pipwake loop: every analog block in transistors, the logic's ports as the subcircuit's ports
.subckt pipwake REF RSTN OUTP OUTN
+ B0 B1 B2 G0 G1 G2 ASEL VCO_EN PRESC_EN DIV_RSTN PFD_EN FLL_EN SS_EN DZ_SEL PRESET FLAG_CLR WIN_CLR SLEEP
+ CLK62 FB4 FBCNT0 FBCNT1 FLAG HACT WIN
+ VCC VDD VSS

* LOGIC INPUTS THROUGH KIT BUFFERS
xbuf_b0 b0 B0 VDD VSS sg13g2_buf_1
xbuf_b1 b1 B1 VDD VSS sg13g2_buf_1
xbuf_b2 b2 B2 VDD VSS sg13g2_buf_1
xbuf_g0 g0 G0 VDD VSS sg13g2_buf_1
xbuf_g1 g1 G1 VDD VSS sg13g2_buf_1
xbuf_g2 g2 G2 VDD VSS sg13g2_buf_1
xbuf_asel asel ASEL VDD VSS sg13g2_buf_1
xbuf_vco vco_en VCO_EN VDD VSS sg13g2_buf_1
xbuf_presc presc_en PRESC_EN VDD VSS sg13g2_buf_1
xbuf_div div_rstn DIV_RSTN VDD VSS sg13g2_buf_1
xbuf_pfd pfd_en PFD_EN VDD VSS sg13g2_buf_1
xbuf_fll fll_en FLL_EN VDD VSS sg13g2_buf_1
xbuf_ss ss_en SS_EN VDD VSS sg13g2_buf_1
xbuf_dz dz_sel DZ_SEL VDD VSS sg13g2_buf_1
xbuf_preset preset PRESET VDD VSS sg13g2_buf_1
xbuf_fclr flag_clr FLAG_CLR VDD VSS sg13g2_buf_1
xbuf_wclr win_clr WIN_CLR VDD VSS sg13g2_buf_1
xbuf_sleep sleep SLEEP VDD VSS sg13g2_buf_1

* BIAS
xbias ib_vco ib_buf ib_presc ib_spd ib_sscp ib_fll vmid VDD VCC VDD VSS bias

* OSCILLATOR AND OUTPUT
xvco tp tn vctrl b0 b1 b2 vco_en ib_vco VCC VDD VSS vco
xcoil tp tn VCC VSS coil
xout tp tn OUTP OUTN vco_en ib_buf VCC VSS cml_buf

* SUB-SAMPLING PATH
* the sampler tracks whenever the oscillator runs, so its load on the tank never steps
xspd tp tn REF sp sn pul WIN win_clr vco_en ib_spd VCC VDD VSS spd
xsscp sp sn pul vctrl g0 g1 g2 ss_en sleep ib_sscp VDD VSS sscp

* FREQUENCY-LOCKED HELPER
xpfd REF fb up dn FLAG HACT flag_clr dz_sel pfd_en VDD VSS pfd_dz
xfll up dn preset vmid vctrl sleep fll_en ib_fll VDD VSS fll_cp
xdiv tp tn asel div_rstn REF fb mc presc_en ib_presc VCC VDD VSS divider
xdiv4 fb div_rstn FB4 FBCNT0 FBCNT1 VDD VSS div4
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
