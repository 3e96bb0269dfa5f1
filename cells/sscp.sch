v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=SP}
C {ipin.sym} -1200 -570 0 0 {name=p2 lab=SN}
C {ipin.sym} -1200 -540 0 0 {name=p3 lab=PUL}
C {iopin.sym} -1200 -510 0 0 {name=p4 lab=VCTRL}
C {ipin.sym} -1200 -480 0 0 {name=p5 lab=G0}
C {ipin.sym} -1200 -450 0 0 {name=p6 lab=G1}
C {ipin.sym} -1200 -420 0 0 {name=p7 lab=G2}
C {ipin.sym} -1200 -390 0 0 {name=p8 lab=EN}
C {ipin.sym} -1200 -360 0 0 {name=p9 lab=SLEEP}
C {iopin.sym} -1200 -330 0 0 {name=p10 lab=IB}
C {iopin.sym} -1200 -300 0 0 {name=p11 lab=VDD}
C {iopin.sym} -1200 -270 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode: 50 uA} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MB1 w=0.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {5 uA to the pMOS diode} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 0 0 0 {name=XC0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 0 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=EN}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2000 0 0 0 {name=XC1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 0 0 0 {name=l15 lab=active}
C {lab_pin.sym} 1940 -20 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 1940 20 0 0 {name=l17 lab=SLEEP}
T {pump runs with EN high and SLEEP low; otherwise out rests on the dump node, held at VCTRL} 2110 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2500 0 0 0 {name=XC2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2560 0 0 0 {name=l18 lab=pulse}
C {lab_pin.sym} 2440 -20 0 0 {name=l19 lab=PUL}
C {lab_pin.sym} 2440 20 0 0 {name=l20 lab=active}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=XC3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 260 0 0 {name=l21 lab=pulseb}
C {lab_pin.sym} -40 260 0 0 {name=l22 lab=pulse}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 260 0 0 {name=XC6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 260 0 0 {name=l23 lab=codeb0}
C {lab_pin.sym} 460 260 0 0 {name=l24 lab=G0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 260 0 0 {name=XC7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 260 0 0 {name=l25 lab=code0}
C {lab_pin.sym} 960 260 0 0 {name=l26 lab=codeb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 260 0 0 {name=XC8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 260 0 0 {name=l27 lab=codeb1}
C {lab_pin.sym} 1460 260 0 0 {name=l28 lab=G1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 260 0 0 {name=XC9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 260 0 0 {name=l29 lab=code1}
C {lab_pin.sym} 1960 260 0 0 {name=l30 lab=codeb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 260 0 0 {name=XC10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2540 260 0 0 {name=l31 lab=codeb2}
C {lab_pin.sym} 2460 260 0 0 {name=l32 lab=G2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=XC11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 520 0 0 {name=l33 lab=code2}
C {lab_pin.sym} -40 520 0 0 {name=l34 lab=codeb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MT1 w=0.8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l35 lab=tail1}
C {lab_pin.sym} 480 520 0 0 {name=l36 lab=IB}
C {lab_pin.sym} 520 550 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 520 520 0 0 {name=l38 lab=VSS}
T {10 uA a side} 610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MT2 w=0.8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l39 lab=tail2}
C {lab_pin.sym} 980 520 0 0 {name=l40 lab=IB}
C {lab_pin.sym} 1020 550 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=ME1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l43 lab=source1}
C {lab_pin.sym} 1480 520 0 0 {name=l44 lab=active}
C {lab_pin.sym} 1520 550 0 0 {name=l45 lab=tail1}
C {lab_pin.sym} 1520 520 0 0 {name=l46 lab=VSS}
T {enable} 1610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=ME2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l47 lab=source2}
C {lab_pin.sym} 1980 520 0 0 {name=l48 lab=active}
C {lab_pin.sym} 2020 550 0 0 {name=l49 lab=tail2}
C {lab_pin.sym} 2020 520 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 520 0 0 {name=M1 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 490 0 0 {name=l51 lab=left}
C {lab_pin.sym} 2480 520 0 0 {name=l52 lab=SP}
C {lab_pin.sym} 2520 550 0 0 {name=l53 lab=source1}
C {lab_pin.sym} 2520 520 0 0 {name=l54 lab=VSS}
T {wide, near weak inversion: 2/g_m about 11 kohm against 41 kohm of R} 2610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M2 w=10u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l55 lab=right}
C {lab_pin.sym} -20 780 0 0 {name=l56 lab=SN}
C {lab_pin.sym} 20 810 0 0 {name=l57 lab=source2}
C {lab_pin.sym} 20 780 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 780 0 0 {name=RD w=0.5e-6 l=78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 750 0 0 {name=l59 lab=source1}
C {lab_pin.sym} 500 810 0 0 {name=l60 lab=source2}
T {41 kohm is 70 % of 1/g_m; with T_p from an R C in spd, g_m T_p holds over the resistor corner} 610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 780 0 0 {name=MP1 w=0.5u l=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 0 {name=l61 lab=left}
C {lab_pin.sym} 980 780 0 0 {name=l62 lab=left}
C {lab_pin.sym} 1020 750 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1020 780 0 0 {name=l64 lab=VDD}
T {20 units of 0.5/0.5 um: legs at 1/20 each; L 0.5 um settles in the 1.1 ns before PUL (1 um left a third of the last sample)} 1110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MP2 w=0.5u l=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l65 lab=right}
C {lab_pin.sym} 1480 780 0 0 {name=l66 lab=right}
C {lab_pin.sym} 1520 750 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1520 780 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=MP3 w=0.5u l=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l69 lab=shifted}
C {lab_pin.sym} 1980 780 0 0 {name=l70 lab=right}
C {lab_pin.sym} 2020 750 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2020 780 0 0 {name=l72 lab=VDD}
T {copies the right side to the nMOS mirror} 2110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 780 0 0 {name=MN3 w=0.3u l=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 750 0 0 {name=l73 lab=shifted}
C {lab_pin.sym} 2480 780 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 2520 810 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2520 780 0 0 {name=l76 lab=VSS}
T {10 units, as the nMOS legs; drain near 0.6 V like theirs} 2610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNF w=1.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l78 lab=shifted}
C {lab_pin.sym} 20 1070 0 0 {name=l79 lab=mirror}
C {lab_pin.sym} 20 1040 0 0 {name=l80 lab=VSS}
T {follower closes the mirror, so MN3 and MP3 sit near the drain voltages of the legs and of MP2; its width nulls the charge at zero held voltage} 110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=MNB w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l81 lab=mirror}
C {lab_pin.sym} 480 1040 0 0 {name=l82 lab=IB}
C {lab_pin.sym} 520 1070 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 520 1040 0 0 {name=l84 lab=VSS}
T {about 2 uA for the follower} 610 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1040 0 0 {name=MO0P w=0.5u l=0.5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l85 lab=out}
C {lab_pin.sym} 980 1040 0 0 {name=l86 lab=left}
C {lab_pin.sym} 1020 1010 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1020 1040 0 0 {name=l88 lab=VDD}
T {7 units fixed} 1110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MO0N w=0.3u l=0.5u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l89 lab=out}
C {lab_pin.sym} 1480 1040 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} 1520 1070 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 1040 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=MO1P w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l93 lab=legp0}
C {lab_pin.sym} 1980 1040 0 0 {name=l94 lab=left}
C {lab_pin.sym} 2020 1010 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 2020 1040 0 0 {name=l96 lab=VDD}
T {1 unit} 2110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1040 0 0 {name=MS1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l97 lab=out}
C {lab_pin.sym} 2480 1040 0 0 {name=l98 lab=codeb0}
C {lab_pin.sym} 2520 1010 0 0 {name=l99 lab=legp0}
C {lab_pin.sym} 2520 1040 0 0 {name=l100 lab=VDD}
T {code switch: drop under 10 mV} 2610 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MO1N w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=legn0}
C {lab_pin.sym} -20 1300 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 20 1330 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MS1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l105 lab=out}
C {lab_pin.sym} 480 1300 0 0 {name=l106 lab=code0}
C {lab_pin.sym} 520 1330 0 0 {name=l107 lab=legn0}
C {lab_pin.sym} 520 1300 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MO2P w=0.5u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1330 0 0 {name=l109 lab=legp1}
C {lab_pin.sym} 980 1300 0 0 {name=l110 lab=left}
C {lab_pin.sym} 1020 1270 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1020 1300 0 0 {name=l112 lab=VDD}
T {2 units} 1110 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MS2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l113 lab=out}
C {lab_pin.sym} 1480 1300 0 0 {name=l114 lab=codeb1}
C {lab_pin.sym} 1520 1270 0 0 {name=l115 lab=legp1}
C {lab_pin.sym} 1520 1300 0 0 {name=l116 lab=VDD}
T {code switch: drop under 10 mV} 1610 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MO2N w=0.3u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l117 lab=legn1}
C {lab_pin.sym} 1980 1300 0 0 {name=l118 lab=mirror}
C {lab_pin.sym} 2020 1330 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1300 0 0 {name=MS2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 0 {name=l121 lab=out}
C {lab_pin.sym} 2480 1300 0 0 {name=l122 lab=code1}
C {lab_pin.sym} 2520 1330 0 0 {name=l123 lab=legn1}
C {lab_pin.sym} 2520 1300 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MO3P w=0.5u l=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l125 lab=legp2}
C {lab_pin.sym} -20 1560 0 0 {name=l126 lab=left}
C {lab_pin.sym} 20 1530 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 20 1560 0 0 {name=l128 lab=VDD}
T {5 units} 110 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1560 0 0 {name=MS3P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1590 0 0 {name=l129 lab=out}
C {lab_pin.sym} 480 1560 0 0 {name=l130 lab=codeb2}
C {lab_pin.sym} 520 1530 0 0 {name=l131 lab=legp2}
C {lab_pin.sym} 520 1560 0 0 {name=l132 lab=VDD}
T {code switch: drop under 10 mV} 610 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1560 0 0 {name=MO3N w=0.3u l=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l133 lab=legn2}
C {lab_pin.sym} 980 1560 0 0 {name=l134 lab=mirror}
C {lab_pin.sym} 1020 1590 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 1560 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=MS3N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l137 lab=out}
C {lab_pin.sym} 1480 1560 0 0 {name=l138 lab=code2}
C {lab_pin.sym} 1520 1590 0 0 {name=l139 lab=legn2}
C {lab_pin.sym} 1520 1560 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=MSTN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l141 lab=out}
C {lab_pin.sym} 1980 1560 0 0 {name=l142 lab=pulse}
C {lab_pin.sym} 2020 1590 0 0 {name=l143 lab=VCTRL}
C {lab_pin.sym} 2020 1560 0 0 {name=l144 lab=VSS}
T {onto VCTRL during PUL; 0.3 um: injection nets under 0.01 fC a cycle, little leakage in sleep} 2110 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1560 0 0 {name=MSTP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1590 0 0 {name=l145 lab=out}
C {lab_pin.sym} 2480 1560 0 0 {name=l146 lab=pulseb}
C {lab_pin.sym} 2520 1530 0 0 {name=l147 lab=VCTRL}
C {lab_pin.sym} 2520 1560 0 0 {name=l148 lab=out}
T {as the nMOS; own well on out: no well leakage onto VCTRL} 2610 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MSDN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l149 lab=out}
C {lab_pin.sym} -20 1820 0 0 {name=l150 lab=pulseb}
C {lab_pin.sym} 20 1850 0 0 {name=l151 lab=DUMP}
C {lab_pin.sym} 20 1820 0 0 {name=l152 lab=VSS}
T {into the dump otherwise, and in sleep: out held at VCTRL} 110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1820 0 0 {name=MSDP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1850 0 0 {name=l153 lab=out}
C {lab_pin.sym} 480 1820 0 0 {name=l154 lab=pulse}
C {lab_pin.sym} 520 1790 0 0 {name=l155 lab=DUMP}
C {lab_pin.sym} 520 1820 0 0 {name=l156 lab=out}
T {same on-resistance as the VCTRL side: out does not jump at the switch-over} 610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1820 0 0 {name=MBT w=1.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l157 lab=tailn}
C {lab_pin.sym} 980 1820 0 0 {name=l158 lab=IB}
C {lab_pin.sym} 1020 1850 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1020 1820 0 0 {name=l160 lab=VSS}
T {20 uA: output resistance near 3 kohm for the dumped current} 1110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MBN1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l161 lab=loadp}
C {lab_pin.sym} 1480 1820 0 0 {name=l162 lab=VCTRL}
C {lab_pin.sym} 1520 1850 0 0 {name=l163 lab=tailn}
C {lab_pin.sym} 1520 1820 0 0 {name=l164 lab=VSS}
T {wide pairs at low V_GS: both halves conduct mid-window} 1610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=MBN2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l165 lab=DUMP}
C {lab_pin.sym} 1980 1820 0 0 {name=l166 lab=DUMP}
C {lab_pin.sym} 2020 1850 0 0 {name=l167 lab=tailn}
C {lab_pin.sym} 2020 1820 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1820 0 0 {name=MBP1 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1850 0 0 {name=l169 lab=loadp}
C {lab_pin.sym} 2480 1820 0 0 {name=l170 lab=loadp}
C {lab_pin.sym} 2520 1790 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 2520 1820 0 0 {name=l172 lab=VDD}
T {wide loads: output reaches the window edges} 2610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MBP2 w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l173 lab=DUMP}
C {lab_pin.sym} -20 2080 0 0 {name=l174 lab=loadp}
C {lab_pin.sym} 20 2050 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2080 0 0 {name=MBU w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2110 0 0 {name=l177 lab=tailp}
C {lab_pin.sym} 480 2080 0 0 {name=l178 lab=pbias}
C {lab_pin.sym} 520 2050 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 520 2080 0 0 {name=l180 lab=VDD}
T {20 uA} 610 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2080 0 0 {name=MBP3 w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2110 0 0 {name=l181 lab=loadn}
C {lab_pin.sym} 980 2080 0 0 {name=l182 lab=VCTRL}
C {lab_pin.sym} 1020 2050 0 0 {name=l183 lab=tailp}
C {lab_pin.sym} 1020 2080 0 0 {name=l184 lab=tailp}
T {pMOS pair serves the bottom} 1110 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2080 0 0 {name=MBP4 w=16u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2110 0 0 {name=l185 lab=DUMP}
C {lab_pin.sym} 1480 2080 0 0 {name=l186 lab=DUMP}
C {lab_pin.sym} 1520 2050 0 0 {name=l187 lab=tailp}
C {lab_pin.sym} 1520 2080 0 0 {name=l188 lab=tailp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=MBN3 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l189 lab=loadn}
C {lab_pin.sym} 1980 2080 0 0 {name=l190 lab=loadn}
C {lab_pin.sym} 2020 2110 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2020 2080 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2080 0 0 {name=MBN4 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2050 0 0 {name=l193 lab=DUMP}
C {lab_pin.sym} 2480 2080 0 0 {name=l194 lab=loadn}
C {lab_pin.sym} 2520 2110 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2520 2080 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CD w=8.16e-6 l=8.16e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l197 lab=DUMP}
C {lab_pin.sym} 0 2370 0 0 {name=l198 lab=VSS}
T {100 fF: dominant pole, absorbs steering kicks} 110 2300 0 0 0.2 0.2 {}
C {capa.sym} 500 2340 0 0 {name=CwVCTRL value=10f m=1}
C {lab_pin.sym} 500 2310 0 0 {name=l199 lab=VCTRL}
C {lab_pin.sym} 500 2370 0 0 {name=l200 lab=VSS}
T {wire estimate} 610 2300 0 0 0.2 0.2 {}
