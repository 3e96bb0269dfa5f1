* Pulse-swallow divider M = 4N + A: presc45 (CML 4/5) and swallow (TSPC N = 7, A = 2|3).
* ASEL low: M = 30 (7.50 GHz); ASEL high: M = 31 (7.75 GHz). FB rises once every M input cycles.
* swallow retimes RSTN onto a REF rising edge and sends it (PRSTN) to presc45, so both restart together.
.subckt divider INP INN ASEL RSTN REF FB MC EN IB VCC VDD VSS
xprescaler INP INN MC prescaler_reset prescaler_out EN IB VCC VDD VSS presc45
xswallow prescaler_out ASEL RSTN REF FB MC prescaler_reset VDD VSS swallow
* wire estimate: presc45 OUT to swallow CK, 50 um side by side
Cwprescaler_out prescaler_out VSS 5f
* wire estimate: MC back to presc45, 50 um
Cwmc MC VSS 5f
* wire estimate: retimed reset to presc45, 50 um
Cwprescaler_reset prescaler_reset VSS 5f
* wire estimate: FB to pfd_dz and div4, 150 um
Cwfb FB VSS 15f
.ends divider
