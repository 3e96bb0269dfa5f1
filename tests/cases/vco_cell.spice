* varactor part of the vco cell, with a bank segment and the tail, as xschem writes them
.subckt vco TP TN VCTRL B0 B1 B2 EN IB VCC VDD VSS
XM1 IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XR6 IB mirror_gate VSS rppd w=0.5u l=38u m=1 b=0
XM2 tail mirror_gate VSS VSS sg13_lv_nmos w=4u l=1u ng=2 m=80
XR7 VDD varactor_bias3 VSS rppd w=0.5u l=67u m=1 b=0
XR9 varactor_bias3 VSS VSS rppd w=0.5u l=24u m=1 b=0
XC8 TP varactor1_p cap_cmim w=14u l=14u m=1
XM7 varactor1_p VCTRL varactor1_p VSS sg13_lv_nmos rfmode=1 w=40u l=0.2u ng=2 m=1
XR10 varactor1_p VSS VSS rppd w=0.5u l=38u m=1 b=0
XC9 TN varactor1_n cap_cmim w=14u l=14u m=1
XM8 varactor1_n VCTRL varactor1_n VSS sg13_lv_nmos rfmode=1 w=40u l=0.2u ng=2 m=1
XR11 varactor1_n VSS VSS rppd w=0.5u l=38u m=1 b=0
XC12 TP varactor3_p cap_cmim w=14u l=14u m=1
XM11 varactor3_p VCTRL varactor3_p VSS sg13_lv_nmos rfmode=1 w=40u l=0.2u ng=2 m=1
XR14 varactor3_p varactor_bias3 VSS rppd w=0.5u l=38u m=1 b=0
XC13 TN varactor3_n cap_cmim w=14u l=14u m=1
XM12 varactor3_n VCTRL varactor3_n VSS sg13_lv_nmos rfmode=1 w=40u l=0.2u ng=2 m=1
XR15 varactor3_n varactor_bias3 VSS rppd w=0.5u l=38u m=1 b=0
XC14 TP bank0_p cap_cmim w=6.4u l=6.4u m=1
XM13 bank0_p B0 bank0_n VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XC15 TN bank0_n cap_cmim w=6.4u l=6.4u m=1
XM9 varactor2_p VCTRL varactor2_p VSS sg13_lv_nmos rfmode=1 w=40u l=0.2u ng=2 m=1
XC10 TP varactor2_p cap_cmim w=14u l=14u m=1
XM10 varactor2_n VCTRL varactor2_n VSS sg13_lv_nmos rfmode=1 w=40u l=0.2u ng=2 m=1
XC11 TN varactor2_n cap_cmim w=14u l=14u m=1
.ends
