v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -390 0 0 {name=p2 lab=RSTN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=Q}
C {opin.sym} -400 -330 0 0 {name=p4 lab=S0}
C {opin.sym} -400 -300 0 0 {name=p5 lab=S1}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=VSS}
T {Clock gate: FB held low inside while RSTN is low; reset device then meets no fight} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l1 lab=clock_n}
C {lab_pin.sym} 400 200 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 440 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 440 200 0 0 {name=l4 lab=VDD}
T {0.6u: 250 MHz, small load on FB} 460 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l5 lab=clock_n}
C {lab_pin.sym} 820 200 0 0 {name=l6 lab=RSTN}
C {lab_pin.sym} 860 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l8 lab=VDD}
T {0.6u} 880 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l9 lab=clock_n}
C {lab_pin.sym} 1240 200 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 1280 230 0 0 {name=l11 lab=gate_mid}
C {lab_pin.sym} 1280 200 0 0 {name=l12 lab=VSS}
T {0.6u: series pair} 1300 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l13 lab=gate_mid}
C {lab_pin.sym} 1660 200 0 0 {name=l14 lab=RSTN}
C {lab_pin.sym} 1700 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l16 lab=VSS}
T {0.6u: series pair} 1720 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l17 lab=clock}
C {lab_pin.sym} 2080 200 0 0 {name=l18 lab=clock_n}
C {lab_pin.sym} 2120 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 2120 200 0 0 {name=l20 lab=VDD}
T {1.2u: two flops of clock gates} 2140 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l21 lab=clock}
C {lab_pin.sym} -20 420 0 0 {name=l22 lab=clock_n}
C {lab_pin.sym} 20 450 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l24 lab=VSS}
T {0.6u} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 420 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l25 lab=reset}
C {lab_pin.sym} 400 420 0 0 {name=l26 lab=RSTN}
C {lab_pin.sym} 440 390 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 440 420 0 0 {name=l28 lab=VDD}
T {0.5u: reset for the stored nodes} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l29 lab=reset}
C {lab_pin.sym} 820 420 0 0 {name=l30 lab=RSTN}
C {lab_pin.sym} 860 450 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 420 0 0 {name=l32 lab=VSS}
T {0.3u} 880 345 0 0 0.2 0.2 {}
T {TSPC flop A: state_a next = NOT state_b} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l33 lab=pA}
C {lab_pin.sym} 400 640 0 0 {name=l34 lab=state_b}
C {lab_pin.sym} 440 610 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 440 640 0 0 {name=l36 lab=VDD}
T {0.6u: 250 MHz needs no more} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l37 lab=xA}
C {lab_pin.sym} 820 640 0 0 {name=l38 lab=clock}
C {lab_pin.sym} 860 610 0 0 {name=l39 lab=pA}
C {lab_pin.sym} 860 640 0 0 {name=l40 lab=VDD}
T {0.6u: series with data pMOS} 880 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 640 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l41 lab=xA}
C {lab_pin.sym} 1240 640 0 0 {name=l42 lab=state_b}
C {lab_pin.sym} 1280 670 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1280 640 0 0 {name=l44 lab=VSS}
T {0.3u: single device to ground} 1300 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 0 {name=l45 lab=yA}
C {lab_pin.sym} 1660 640 0 0 {name=l46 lab=clock}
C {lab_pin.sym} 1700 610 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1700 640 0 0 {name=l48 lab=VDD}
T {0.6u: precharge} 1720 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l49 lab=yA}
C {lab_pin.sym} 2080 640 0 0 {name=l50 lab=xA}
C {lab_pin.sym} 2120 670 0 0 {name=l51 lab=mA}
C {lab_pin.sym} 2120 640 0 0 {name=l52 lab=VSS}
T {0.6u: fast discharge, small dip} 2140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l53 lab=mA}
C {lab_pin.sym} -20 860 0 0 {name=l54 lab=clock}
C {lab_pin.sym} 20 890 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 860 0 0 {name=l56 lab=VSS}
T {0.6u: series partner} 40 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 860 0 0 {name=MPA4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 890 0 0 {name=l57 lab=state_a}
C {lab_pin.sym} 400 860 0 0 {name=l58 lab=yA}
C {lab_pin.sym} 440 830 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 440 860 0 0 {name=l60 lab=VDD}
T {0.6u: output rise} 460 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 860 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l61 lab=state_a}
C {lab_pin.sym} 820 860 0 0 {name=l62 lab=yA}
C {lab_pin.sym} 860 890 0 0 {name=l63 lab=kA}
C {lab_pin.sym} 860 860 0 0 {name=l64 lab=VSS}
T {0.3u: weak, limits the dip} 880 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 860 0 0 {name=MNA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l65 lab=kA}
C {lab_pin.sym} 1240 860 0 0 {name=l66 lab=clock}
C {lab_pin.sym} 1280 890 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1280 860 0 0 {name=l68 lab=VSS}
T {0.3u: series partner} 1300 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 860 0 0 {name=MNA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l69 lab=state_a}
C {lab_pin.sym} 1660 860 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1700 890 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1700 860 0 0 {name=l72 lab=VSS}
T {0.3u: reset, clock held low} 1720 785 0 0 0.2 0.2 {}
T {TSPC flop B: state_b_n next = NOT state_a} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1080 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1110 0 0 {name=l73 lab=pB}
C {lab_pin.sym} 400 1080 0 0 {name=l74 lab=state_a}
C {lab_pin.sym} 440 1050 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 440 1080 0 0 {name=l76 lab=VDD}
T {0.6u: 250 MHz needs no more} 460 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1080 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1110 0 0 {name=l77 lab=xB}
C {lab_pin.sym} 820 1080 0 0 {name=l78 lab=clock}
C {lab_pin.sym} 860 1050 0 0 {name=l79 lab=pB}
C {lab_pin.sym} 860 1080 0 0 {name=l80 lab=VDD}
T {0.6u: series with data pMOS} 880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1080 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1050 0 0 {name=l81 lab=xB}
C {lab_pin.sym} 1240 1080 0 0 {name=l82 lab=state_a}
C {lab_pin.sym} 1280 1110 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1280 1080 0 0 {name=l84 lab=VSS}
T {0.3u: single device to ground} 1300 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1080 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1110 0 0 {name=l85 lab=yB}
C {lab_pin.sym} 1660 1080 0 0 {name=l86 lab=clock}
C {lab_pin.sym} 1700 1050 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1700 1080 0 0 {name=l88 lab=VDD}
T {0.6u: precharge} 1720 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1080 0 0 {name=MNB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 0 {name=l89 lab=yB}
C {lab_pin.sym} 2080 1080 0 0 {name=l90 lab=xB}
C {lab_pin.sym} 2120 1110 0 0 {name=l91 lab=mB}
C {lab_pin.sym} 2120 1080 0 0 {name=l92 lab=VSS}
T {0.6u: fast discharge, small dip} 2140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l93 lab=mB}
C {lab_pin.sym} -20 1300 0 0 {name=l94 lab=clock}
C {lab_pin.sym} 20 1330 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l96 lab=VSS}
T {0.6u: series partner} 40 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MPB4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l97 lab=state_b_n}
C {lab_pin.sym} 400 1300 0 0 {name=l98 lab=yB}
C {lab_pin.sym} 440 1270 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l100 lab=VDD}
T {0.6u: output rise} 460 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MNB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l101 lab=state_b_n}
C {lab_pin.sym} 820 1300 0 0 {name=l102 lab=yB}
C {lab_pin.sym} 860 1330 0 0 {name=l103 lab=kB}
C {lab_pin.sym} 860 1300 0 0 {name=l104 lab=VSS}
T {0.3u: weak, limits the dip} 880 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MNB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l105 lab=kB}
C {lab_pin.sym} 1240 1300 0 0 {name=l106 lab=clock}
C {lab_pin.sym} 1280 1330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1280 1300 0 0 {name=l108 lab=VSS}
T {0.3u: series partner} 1300 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MNB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l109 lab=state_b_n}
C {lab_pin.sym} 1660 1300 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 1700 1330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1700 1300 0 0 {name=l112 lab=VSS}
T {0.3u: reset, clock held low} 1720 1225 0 0 0.2 0.2 {}
T {Outputs: S1 = state_a, S0 = state_b_n, Q = NOT S1 rises as the count wraps to 0} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1520 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 0 {name=l113 lab=state_b}
C {lab_pin.sym} 400 1520 0 0 {name=l114 lab=state_b_n}
C {lab_pin.sym} 440 1490 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 440 1520 0 0 {name=l116 lab=VDD}
T {0.6u: static copy, light load on the stored node} 460 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1520 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1490 0 0 {name=l117 lab=state_b}
C {lab_pin.sym} 820 1520 0 0 {name=l118 lab=state_b_n}
C {lab_pin.sym} 860 1550 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 860 1520 0 0 {name=l120 lab=VSS}
T {0.3u} 880 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1520 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 0 {name=l121 lab=state_a_n}
C {lab_pin.sym} 1240 1520 0 0 {name=l122 lab=state_a}
C {lab_pin.sym} 1280 1490 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1280 1520 0 0 {name=l124 lab=VDD}
T {0.6u: static copy} 1300 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1520 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1490 0 0 {name=l125 lab=state_a_n}
C {lab_pin.sym} 1660 1520 0 0 {name=l126 lab=state_a}
C {lab_pin.sym} 1700 1550 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1700 1520 0 0 {name=l128 lab=VSS}
T {0.3u} 1720 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=MP8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l129 lab=S0}
C {lab_pin.sym} -20 1740 0 0 {name=l130 lab=state_b}
C {lab_pin.sym} 20 1710 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 1740 0 0 {name=l132 lab=VDD}
T {1u: wire to the logic} 40 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1740 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1710 0 0 {name=l133 lab=S0}
C {lab_pin.sym} 400 1740 0 0 {name=l134 lab=state_b}
C {lab_pin.sym} 440 1770 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 440 1740 0 0 {name=l136 lab=VSS}
T {0.5u} 460 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1740 0 0 {name=MP9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 0 {name=l137 lab=S1}
C {lab_pin.sym} 820 1740 0 0 {name=l138 lab=state_a_n}
C {lab_pin.sym} 860 1710 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 860 1740 0 0 {name=l140 lab=VDD}
T {1u: wire to the logic} 880 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1740 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1710 0 0 {name=l141 lab=S1}
C {lab_pin.sym} 1240 1740 0 0 {name=l142 lab=state_a_n}
C {lab_pin.sym} 1280 1770 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1280 1740 0 0 {name=l144 lab=VSS}
T {0.5u} 1300 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1740 0 0 {name=MP10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l145 lab=Q}
C {lab_pin.sym} 1660 1740 0 0 {name=l146 lab=S1}
C {lab_pin.sym} 1700 1710 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1700 1740 0 0 {name=l148 lab=VDD}
T {2u: FB4 clocks the logic counter} 1720 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1740 0 0 {name=MN10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1710 0 0 {name=l149 lab=Q}
C {lab_pin.sym} 2080 1740 0 0 {name=l150 lab=S1}
C {lab_pin.sym} 2120 1770 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2120 1740 0 0 {name=l152 lab=VSS}
T {1u} 2140 1665 0 0 0.2 0.2 {}
T {Reset pulls: the stack nodes that a held divider leaves without a DC path} 0 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MNR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l300 lab=mA}
C {lab_pin.sym} -20 1960 0 0 {name=l301 lab=reset}
C {lab_pin.sym} 20 1990 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 20 1960 0 0 {name=l303 lab=VSS}
T {0.15u: mA between two off nMOS in reset} 40 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1960 0 0 {name=MNR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1930 0 0 {name=l304 lab=pA}
C {lab_pin.sym} 400 1960 0 0 {name=l305 lab=reset}
C {lab_pin.sym} 440 1990 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 440 1960 0 0 {name=l307 lab=VSS}
T {0.15u: pA, data pMOS off in reset} 460 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1960 0 0 {name=MPR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1930 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 820 1960 0 0 {name=l309 lab=RSTN}
C {lab_pin.sym} 860 1990 0 0 {name=l310 lab=gate_mid}
C {lab_pin.sym} 860 1960 0 0 {name=l311 lab=VDD}
T {0.15u: clock gate stack, FB low} 880 1885 0 0 0.2 0.2 {}
