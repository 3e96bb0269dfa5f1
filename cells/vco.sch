v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=TP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=TN}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=B0}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=B2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VCC}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
T {Nx=8: 0.5 mA an emitter at the 4 mA peak; the lower V_BE keeps V_CE <= 1.5 V hot} 50 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TP}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=base_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {as Q1} 750 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=TN}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=base_n}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=emitter}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {200 fF: the base takes 0.8 of the other side's swing} 1450 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 lab=TN}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {as C1} 2150 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=TP}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=base_n}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R1 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm: 1 % of the tank's loss, 25 mV base-current drop} 2850 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 -30 0 0 {name=l13 lab=base_p}
C {lab_pin.sym} 2800 30 0 0 {name=l14 lab=base_bias}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=R2 w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 3550 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 -30 0 0 {name=l15 lab=base_n}
C {lab_pin.sym} 3500 30 0 0 {name=l16 lab=base_bias}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R3 w=1u l=29u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7.6 kohm: base_bias = 0.84 VCC, V_CE <= 1.5 V slow and V_BC <= 0.4 V fast} 50 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=base_bias}
C {sg13g2_pr/rppd.sym} 700 260 0 0 {name=R4 w=1u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {8.3 kohm: cascode gate 0.67 VCC, tail drain 0.5 V slow} 750 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 230 0 0 {name=l19 lab=base_bias}
C {lab_pin.sym} 700 290 0 0 {name=l20 lab=cascode_gate}
C {sg13g2_pr/rppd.sym} 1400 260 0 0 {name=R5 w=0.5u l=61.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {32 kohm: 50 uA in the chain} 1450 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 230 0 0 {name=l21 lab=cascode_gate}
C {lab_pin.sym} 1400 290 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=C3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {0.94 pF: base_bias follows VCC at RF} 2150 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 230 0 0 {name=l23 lab=VCC}
C {lab_pin.sym} 2100 290 0 0 {name=l24 lab=base_bias}
C {sg13g2_pr/cap_cmim.sym} 2800 260 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {0.94 pF: quiet cascode gate} 2850 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 230 0 0 {name=l25 lab=cascode_gate}
C {lab_pin.sym} 2800 290 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 260 0 0 {name=M1 w=4u l=1u ng=2 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {diode for the 50 uA bias: IB about 0.45 V} 3550 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 230 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 3480 260 0 1 {name=l28 lab=IB}
C {lab_pin.sym} 3520 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 3520 260 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R6 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm with C5: 4 MHz pole on the bias noise} 50 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 490 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 0 550 0 0 {name=l32 lab=mirror_gate}
C {sg13g2_pr/cap_cmim.sym} 700 520 0 0 {name=C5 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {1.9 pF} 750 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 490 0 0 {name=l33 lab=mirror_gate}
C {lab_pin.sym} 700 550 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M2 w=4u l=1u ng=2 m=80 model="sg13_lv_nmos" spiceprefix=X}
T {m=80 of M1: 4 mA tail; L = 1 um for output resistance} 1450 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 490 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1380 520 0 1 {name=l36 lab=mirror_gate}
C {lab_pin.sym} 1420 550 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=M3 w=300u l=0.45u ng=30 m=1 model="sg13_hv_nmos" spiceprefix=X}
T {thick oxide: emitter reaches 1.65 V fast; holds tail near 0.55 V} 2150 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 490 0 0 {name=l39 lab=emitter}
C {lab_pin.sym} 2080 520 0 1 {name=l40 lab=cascode_gate}
C {lab_pin.sym} 2120 550 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 2120 520 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {EN low: mirror gate to VSS, tail off} 2850 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 490 0 0 {name=l43 lab=mirror_gate}
C {lab_pin.sym} 2780 520 0 1 {name=l44 lab=enable_n}
C {lab_pin.sym} 2820 550 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2820 520 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 520 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 model="sg13_lv_pmos" spiceprefix=X}
T {inverter for EN} 3550 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 550 0 0 {name=l47 lab=enable_n}
C {lab_pin.sym} 3480 520 0 1 {name=l48 lab=EN}
C {lab_pin.sym} 3520 490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 3520 520 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {inverter for EN} 50 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=enable_n}
C {lab_pin.sym} -20 780 0 1 {name=l52 lab=EN}
C {lab_pin.sym} 20 810 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 780 0 0 {name=R7 w=0.5u l=67u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {35 kohm: 20 uA chain, tap 0.50 V} 750 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 750 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 700 810 0 0 {name=l56 lab=varactor_bias3}
C {sg13g2_pr/rppd.sym} 1400 780 0 0 {name=R8 w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12.5 kohm} 1450 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 750 0 0 {name=l57 lab=varactor_bias3}
C {lab_pin.sym} 1400 810 0 0 {name=l58 lab=varactor_bias2}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=R9 w=0.5u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {12.5 kohm: tap 0.25 V} 2150 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 750 0 0 {name=l59 lab=varactor_bias2}
C {lab_pin.sym} 2100 810 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 780 0 0 {name=C6 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {0.94 pF: quiet tap} 2850 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 750 0 0 {name=l61 lab=varactor_bias2}
C {lab_pin.sym} 2800 810 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3500 780 0 0 {name=C7 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {0.94 pF: quiet tap} 3550 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 750 0 0 {name=l63 lab=varactor_bias3}
C {lab_pin.sym} 3500 810 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C8 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {294 fF: 3x the varactor, keeps 3/4 of its swing} 50 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1010 0 0 {name=l65 lab=TP}
C {lab_pin.sym} 0 1070 0 0 {name=l66 lab=varactor1_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1040 0 0 {name=M7 w=40u l=0.2u ng=2 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
T {40 um: 60 fF of C-V step; ng=2, wide fingers for Q; rfmode=1} 750 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1010 0 0 {name=l67 lab=varactor1_p}
C {lab_pin.sym} 680 1040 0 1 {name=l68 lab=VCTRL}
C {lab_pin.sym} 720 1070 0 0 {name=l69 lab=varactor1_p}
C {lab_pin.sym} 720 1040 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 1040 0 0 {name=R10 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm: 1 % of the tank's loss} 1450 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1010 0 0 {name=l71 lab=varactor1_p}
C {lab_pin.sym} 1400 1070 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 1040 0 0 {name=C9 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {segment 1, as segment 1} 2150 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 1010 0 0 {name=l73 lab=TN}
C {lab_pin.sym} 2100 1070 0 0 {name=l74 lab=varactor1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1040 0 0 {name=M8 w=40u l=0.2u ng=2 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
T {segment 1: S/D at 0.00 V} 2850 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 1010 0 0 {name=l75 lab=varactor1_n}
C {lab_pin.sym} 2780 1040 0 1 {name=l76 lab=VCTRL}
C {lab_pin.sym} 2820 1070 0 0 {name=l77 lab=varactor1_n}
C {lab_pin.sym} 2820 1040 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 1040 0 0 {name=R11 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment 1, as segment 1} 3550 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 1010 0 0 {name=l79 lab=varactor1_n}
C {lab_pin.sym} 3500 1070 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C10 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {segment 2, as segment 1} 50 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1270 0 0 {name=l81 lab=TP}
C {lab_pin.sym} 0 1330 0 0 {name=l82 lab=varactor2_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=M9 w=40u l=0.2u ng=2 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
T {segment 2: S/D at 0.25 V} 750 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1270 0 0 {name=l83 lab=varactor2_p}
C {lab_pin.sym} 680 1300 0 1 {name=l84 lab=VCTRL}
C {lab_pin.sym} 720 1330 0 0 {name=l85 lab=varactor2_p}
C {lab_pin.sym} 720 1300 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 1300 0 0 {name=R12 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment 2, as segment 1} 1450 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1270 0 0 {name=l87 lab=varactor2_p}
C {lab_pin.sym} 1400 1330 0 0 {name=l88 lab=varactor_bias2}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=C11 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {segment 2, as segment 1} 2150 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 1270 0 0 {name=l89 lab=TN}
C {lab_pin.sym} 2100 1330 0 0 {name=l90 lab=varactor2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=M10 w=40u l=0.2u ng=2 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
T {segment 2: S/D at 0.25 V} 2850 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 1270 0 0 {name=l91 lab=varactor2_n}
C {lab_pin.sym} 2780 1300 0 1 {name=l92 lab=VCTRL}
C {lab_pin.sym} 2820 1330 0 0 {name=l93 lab=varactor2_n}
C {lab_pin.sym} 2820 1300 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 1300 0 0 {name=R13 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment 2, as segment 1} 3550 1220 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 1270 0 0 {name=l95 lab=varactor2_n}
C {lab_pin.sym} 3500 1330 0 0 {name=l96 lab=varactor_bias2}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C12 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {segment 3, as segment 1} 50 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1530 0 0 {name=l97 lab=TP}
C {lab_pin.sym} 0 1590 0 0 {name=l98 lab=varactor3_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=M11 w=40u l=0.2u ng=2 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
T {segment 3: S/D at 0.50 V} 750 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1530 0 0 {name=l99 lab=varactor3_p}
C {lab_pin.sym} 680 1560 0 1 {name=l100 lab=VCTRL}
C {lab_pin.sym} 720 1590 0 0 {name=l101 lab=varactor3_p}
C {lab_pin.sym} 720 1560 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 1560 0 0 {name=R14 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment 3, as segment 1} 1450 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1530 0 0 {name=l103 lab=varactor3_p}
C {lab_pin.sym} 1400 1590 0 0 {name=l104 lab=varactor_bias3}
C {sg13g2_pr/cap_cmim.sym} 2100 1560 0 0 {name=C13 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {segment 3, as segment 1} 2150 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 1530 0 0 {name=l105 lab=TN}
C {lab_pin.sym} 2100 1590 0 0 {name=l106 lab=varactor3_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1560 0 0 {name=M12 w=40u l=0.2u ng=2 m=1 model="sg13_lv_nmos rfmode=1" spiceprefix=X}
T {segment 3: S/D at 0.50 V} 2850 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 1530 0 0 {name=l107 lab=varactor3_n}
C {lab_pin.sym} 2780 1560 0 1 {name=l108 lab=VCTRL}
C {lab_pin.sym} 2820 1590 0 0 {name=l109 lab=varactor3_n}
C {lab_pin.sym} 2820 1560 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 1560 0 0 {name=R15 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {segment 3, as segment 1} 3550 1480 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 1530 0 0 {name=l111 lab=varactor3_n}
C {lab_pin.sym} 3500 1590 0 0 {name=l112 lab=varactor_bias3}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C14 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
T {61 fF x1: 126 MHz a step at 7.6 GHz} 50 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1790 0 0 {name=l113 lab=TP}
C {lab_pin.sym} 0 1850 0 0 {name=l114 lab=bank0_p}
C {sg13g2_pr/cap_cmim.sym} 700 1820 0 0 {name=C15 model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
T {as the TP side} 750 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1790 0 0 {name=l115 lab=TN}
C {lab_pin.sym} 700 1850 0 0 {name=l116 lab=bank0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=M13 w=40u l=0.13u ng=8 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {40 um: 20 ohm x1/1, Q of 50 on} 1450 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1790 0 0 {name=l117 lab=bank0_p}
C {lab_pin.sym} 1380 1820 0 1 {name=l118 lab=B0}
C {lab_pin.sym} 1420 1850 0 0 {name=l119 lab=bank0_n}
C {lab_pin.sym} 1420 1820 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model="sg13_lv_pmos" spiceprefix=X}
T {inverter: plates high when off} 2150 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1850 0 0 {name=l121 lab=bank0_off}
C {lab_pin.sym} 2080 1820 0 1 {name=l122 lab=B0}
C {lab_pin.sym} 2120 1790 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2120 1820 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1820 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {inverter} 2850 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 1790 0 0 {name=l125 lab=bank0_off}
C {lab_pin.sym} 2780 1820 0 1 {name=l126 lab=B0}
C {lab_pin.sym} 2820 1850 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 1820 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 1820 0 0 {name=R16 w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 kohm pair: plates at 0.6 V off, 0 V on} 3550 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 1790 0 0 {name=l129 lab=bank0_off}
C {lab_pin.sym} 3500 1850 0 0 {name=l130 lab=bank0_bias}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R17 w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {so the off switch sees at most 0.9 V} 50 2000 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2050 0 0 {name=l131 lab=bank0_bias}
C {lab_pin.sym} 0 2110 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 2080 0 0 {name=R18 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm feeds} 750 2000 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2050 0 0 {name=l133 lab=bank0_bias}
C {lab_pin.sym} 700 2110 0 0 {name=l134 lab=bank0_p}
C {sg13g2_pr/rppd.sym} 1400 2080 0 0 {name=R19 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as the TP side} 1450 2000 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2050 0 0 {name=l135 lab=bank0_bias}
C {lab_pin.sym} 1400 2110 0 0 {name=l136 lab=bank0_n}
C {sg13g2_pr/cap_cmim.sym} 2100 2080 0 0 {name=C16 model=cap_cmim w=6.4u l=6.4u m=2 spiceprefix=X}
T {m=2} 2150 2000 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 2050 0 0 {name=l137 lab=TP}
C {lab_pin.sym} 2100 2110 0 0 {name=l138 lab=bank1_p}
C {sg13g2_pr/cap_cmim.sym} 2800 2080 0 0 {name=C17 model=cap_cmim w=6.4u l=6.4u m=2 spiceprefix=X}
T {as the TP side} 2850 2000 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 2050 0 0 {name=l139 lab=TN}
C {lab_pin.sym} 2800 2110 0 0 {name=l140 lab=bank1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2080 0 0 {name=M16 w=80u l=0.13u ng=16 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {80 um: scaled with the caps} 3550 2000 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 2050 0 0 {name=l141 lab=bank1_p}
C {lab_pin.sym} 3480 2080 0 1 {name=l142 lab=B1}
C {lab_pin.sym} 3520 2110 0 0 {name=l143 lab=bank1_n}
C {lab_pin.sym} 3520 2080 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model="sg13_lv_pmos" spiceprefix=X}
T {inverter: plates high when off} 50 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l145 lab=bank1_off}
C {lab_pin.sym} -20 2340 0 1 {name=l146 lab=B1}
C {lab_pin.sym} 20 2310 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 20 2340 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2340 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {inverter} 750 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 2310 0 0 {name=l149 lab=bank1_off}
C {lab_pin.sym} 680 2340 0 1 {name=l150 lab=B1}
C {lab_pin.sym} 720 2370 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 720 2340 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 2340 0 0 {name=R20 w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 kohm pair: plates at 0.6 V off, 0 V on} 1450 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2310 0 0 {name=l153 lab=bank1_off}
C {lab_pin.sym} 1400 2370 0 0 {name=l154 lab=bank1_bias}
C {sg13g2_pr/rppd.sym} 2100 2340 0 0 {name=R21 w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {so the off switch sees at most 0.9 V} 2150 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 2310 0 0 {name=l155 lab=bank1_bias}
C {lab_pin.sym} 2100 2370 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/rppd.sym} 2800 2340 0 0 {name=R22 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm feeds} 2850 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 2310 0 0 {name=l157 lab=bank1_bias}
C {lab_pin.sym} 2800 2370 0 0 {name=l158 lab=bank1_p}
C {sg13g2_pr/rppd.sym} 3500 2340 0 0 {name=R23 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as the TP side} 3550 2260 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 2310 0 0 {name=l159 lab=bank1_bias}
C {lab_pin.sym} 3500 2370 0 0 {name=l160 lab=bank1_n}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C18 model=cap_cmim w=6.4u l=6.4u m=4 spiceprefix=X}
T {m=4} 50 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2570 0 0 {name=l161 lab=TP}
C {lab_pin.sym} 0 2630 0 0 {name=l162 lab=bank2_p}
C {sg13g2_pr/cap_cmim.sym} 700 2600 0 0 {name=C19 model=cap_cmim w=6.4u l=6.4u m=4 spiceprefix=X}
T {as the TP side} 750 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2570 0 0 {name=l163 lab=TN}
C {lab_pin.sym} 700 2630 0 0 {name=l164 lab=bank2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=M19 w=160u l=0.13u ng=32 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {160 um: scaled with the caps} 1450 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2570 0 0 {name=l165 lab=bank2_p}
C {lab_pin.sym} 1380 2600 0 1 {name=l166 lab=B2}
C {lab_pin.sym} 1420 2630 0 0 {name=l167 lab=bank2_n}
C {lab_pin.sym} 1420 2600 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=M20 w=1u l=0.13u ng=1 m=1 model="sg13_lv_pmos" spiceprefix=X}
T {inverter: plates high when off} 2150 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2630 0 0 {name=l169 lab=bank2_off}
C {lab_pin.sym} 2080 2600 0 1 {name=l170 lab=B2}
C {lab_pin.sym} 2120 2570 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 2120 2600 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2600 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 model="sg13_lv_nmos" spiceprefix=X}
T {inverter} 2850 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 2570 0 0 {name=l173 lab=bank2_off}
C {lab_pin.sym} 2780 2600 0 1 {name=l174 lab=B2}
C {lab_pin.sym} 2820 2630 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2820 2600 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 2600 0 0 {name=R24 w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {40 kohm pair: plates at 0.6 V off, 0 V on} 3550 2520 0 0 0.15 0.15 {}
C {lab_pin.sym} 3500 2570 0 0 {name=l177 lab=bank2_off}
C {lab_pin.sym} 3500 2630 0 0 {name=l178 lab=bank2_bias}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=R25 w=0.5u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {so the off switch sees at most 0.9 V} 50 2780 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2830 0 0 {name=l179 lab=bank2_bias}
C {lab_pin.sym} 0 2890 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 2860 0 0 {name=R26 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm feeds} 750 2780 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2830 0 0 {name=l181 lab=bank2_bias}
C {lab_pin.sym} 700 2890 0 0 {name=l182 lab=bank2_p}
C {sg13g2_pr/rppd.sym} 1400 2860 0 0 {name=R27 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as the TP side} 1450 2780 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2830 0 0 {name=l183 lab=bank2_bias}
C {lab_pin.sym} 1400 2890 0 0 {name=l184 lab=bank2_n}
C {sg13g2_pr/cap_cmim.sym} 2100 2860 0 0 {name=C20 model=cap_cmim w=16.6u l=16.6u m=1 spiceprefix=X}
T {413 fF: fixed part of the tank; centres the band plan between slow and fast with cml_buf and presc45 on the tank} 2150 2780 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 2830 0 0 {name=l185 lab=TP}
C {lab_pin.sym} 2100 2890 0 0 {name=l186 lab=TN}
