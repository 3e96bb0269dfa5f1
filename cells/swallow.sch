v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -510 0 0 {name=p2 lab=ASEL}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=RSTN}
C {ipin.sym} -400 -450 0 0 {name=p4 lab=REF}
C {opin.sym} -400 -420 0 0 {name=p5 lab=FB}
C {opin.sym} -400 -390 0 0 {name=p6 lab=MC}
C {opin.sym} -400 -360 0 0 {name=p7 lab=PRSTN}
C {iopin.sym} -400 -330 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p9 lab=VSS}
T {Reset: RSTN clears at once; its release reaches PRSTN on the second REF rising edge} 0 160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 330 180 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 330 200 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 330 220 0 0 {name=l3 lab=RSTN}
C {lab_pin.sym} 510 180 0 0 {name=l4 lab=sync1}
C {lab_pin.sym} 510 200 0 0 {name=l5 lab=sync1_n}
T {static: holds through a stopped REF} 460 125 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 840 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 750 180 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 750 200 0 0 {name=l7 lab=sync1}
C {lab_pin.sym} 750 220 0 0 {name=l8 lab=RSTN}
C {lab_pin.sym} 930 180 0 0 {name=l9 lab=sync2}
C {lab_pin.sym} 930 200 0 0 {name=l10 lab=sync2_n}
T {second stage: RSTN comes from the CLK62 domain} 880 125 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1260 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 200 0 0 {name=l11 lab=sync2}
C {lab_pin.sym} 1300 200 0 0 {name=l12 lab=PRSTN}
T {x4: drives presc45 RSTN wire and the counters} 1300 125 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1680 200 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1640 200 0 0 {name=l13 lab=PRSTN}
C {lab_pin.sym} 1720 200 0 0 {name=l14 lab=reset}
T {x1: one reset gate} 1720 125 0 0 0.2 0.2 {}
T {Clock: NAND gate holds the counters clock low in reset, then a driver for 5 TSPC flops} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 420 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l15 lab=clock_n}
C {lab_pin.sym} 400 420 0 0 {name=l16 lab=CK}
C {lab_pin.sym} 440 390 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 440 420 0 0 {name=l18 lab=VDD}
T {1.5u: NAND rise} 460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 420 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l19 lab=clock_n}
C {lab_pin.sym} 820 420 0 0 {name=l20 lab=PRSTN}
C {lab_pin.sym} 860 390 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 860 420 0 0 {name=l22 lab=VDD}
T {1u: static gate input} 880 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 420 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l23 lab=clock_n}
C {lab_pin.sym} 1240 420 0 0 {name=l24 lab=CK}
C {lab_pin.sym} 1280 450 0 0 {name=l25 lab=gate_mid}
C {lab_pin.sym} 1280 420 0 0 {name=l26 lab=VSS}
T {1.5u: series pair, fall as rise} 1300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 420 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l27 lab=gate_mid}
C {lab_pin.sym} 1660 420 0 0 {name=l28 lab=PRSTN}
C {lab_pin.sym} 1700 450 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1700 420 0 0 {name=l30 lab=VSS}
T {1.5u: series pair} 1720 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=MP3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l31 lab=clock}
C {lab_pin.sym} 2080 420 0 0 {name=l32 lab=clock_n}
C {lab_pin.sym} 2120 390 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 2120 420 0 0 {name=l34 lab=VDD}
T {4u: 30 fF of clock gates, 20 ps edge} 2140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l35 lab=clock}
C {lab_pin.sym} -20 640 0 0 {name=l36 lab=clock_n}
C {lab_pin.sym} 20 670 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l38 lab=VSS}
T {2u: half the pMOS} 40 565 0 0 0.2 0.2 {}
T {Program counter N = 7: Johnson ring, Q0 next = NOR(Q2, Q3), Qk next = Q(k-1)} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 860 0 0 {name=MP01 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 890 0 0 {name=l39 lab=p0}
C {lab_pin.sym} 400 860 0 0 {name=l40 lab=q2_n}
C {lab_pin.sym} 440 830 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 440 860 0 0 {name=l42 lab=VDD}
T {1u: parallel pair, one on at a time} 460 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 860 0 0 {name=MP02 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 890 0 0 {name=l43 lab=p0}
C {lab_pin.sym} 820 860 0 0 {name=l44 lab=q3_n}
C {lab_pin.sym} 860 830 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 860 860 0 0 {name=l46 lab=VDD}
T {1u: parallel pair} 880 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 860 0 0 {name=MP00 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 890 0 0 {name=l47 lab=x0}
C {lab_pin.sym} 1240 860 0 0 {name=l48 lab=clock}
C {lab_pin.sym} 1280 830 0 0 {name=l49 lab=p0}
C {lab_pin.sym} 1280 860 0 0 {name=l50 lab=VDD}
T {1.5u: series with the pair} 1300 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 860 0 0 {name=MN01 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l51 lab=x0}
C {lab_pin.sym} 1660 860 0 0 {name=l52 lab=q2_n}
C {lab_pin.sym} 1700 890 0 0 {name=l53 lab=n0}
C {lab_pin.sym} 1700 860 0 0 {name=l54 lab=VSS}
T {0.8u: series pair} 1720 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 860 0 0 {name=MN02 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l55 lab=n0}
C {lab_pin.sym} 2080 860 0 0 {name=l56 lab=q3_n}
C {lab_pin.sym} 2120 890 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2120 860 0 0 {name=l58 lab=VSS}
T {0.8u: series pair} 2140 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MP03 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l59 lab=y0}
C {lab_pin.sym} -20 1080 0 0 {name=l60 lab=clock}
C {lab_pin.sym} 20 1050 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l62 lab=VDD}
T {1u: precharge in half a period} 40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1080 0 0 {name=MN03 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l63 lab=y0}
C {lab_pin.sym} 400 1080 0 0 {name=l64 lab=x0}
C {lab_pin.sym} 440 1110 0 0 {name=l65 lab=m02}
C {lab_pin.sym} 440 1080 0 0 {name=l66 lab=VSS}
T {1.2u: fast discharge keeps the output dip small} 460 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=MN04 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l67 lab=m02}
C {lab_pin.sym} 820 1080 0 0 {name=l68 lab=clock}
C {lab_pin.sym} 860 1110 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 860 1080 0 0 {name=l70 lab=VSS}
T {1.2u: as the series partner} 880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1080 0 0 {name=MP04 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1110 0 0 {name=l71 lab=q0_n}
C {lab_pin.sym} 1240 1080 0 0 {name=l72 lab=y0}
C {lab_pin.sym} 1280 1050 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1280 1080 0 0 {name=l74 lab=VDD}
T {1.2u: output rise} 1300 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1080 0 0 {name=MN05 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1050 0 0 {name=l75 lab=q0_n}
C {lab_pin.sym} 1660 1080 0 0 {name=l76 lab=y0}
C {lab_pin.sym} 1700 1110 0 0 {name=l77 lab=m03}
C {lab_pin.sym} 1700 1080 0 0 {name=l78 lab=VSS}
T {0.6u: weak on purpose, limits the dip} 1720 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1080 0 0 {name=MN06 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1050 0 0 {name=l79 lab=m03}
C {lab_pin.sym} 2080 1080 0 0 {name=l80 lab=clock}
C {lab_pin.sym} 2120 1110 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 1080 0 0 {name=l82 lab=VSS}
T {0.6u: series partner} 2140 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP05 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l83 lab=q0_n}
C {lab_pin.sym} -20 1300 0 0 {name=l84 lab=PRSTN}
C {lab_pin.sym} 20 1270 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 20 1300 0 0 {name=l86 lab=VDD}
T {0.5u: reset holds Q low; clock is low, no fight} 40 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MP06 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l87 lab=q0}
C {lab_pin.sym} 400 1300 0 0 {name=l88 lab=q0_n}
C {lab_pin.sym} 440 1270 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 440 1300 0 0 {name=l90 lab=VDD}
T {1u: static Q for the next flop} 460 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MN08 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l91 lab=q0}
C {lab_pin.sym} 820 1300 0 0 {name=l92 lab=q0_n}
C {lab_pin.sym} 860 1330 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 860 1300 0 0 {name=l94 lab=VSS}
T {0.5u} 880 1225 0 0 0.2 0.2 {}
T {Flop 1 of the ring: QB1 next = QB0} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1520 0 0 {name=MP11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 0 {name=l95 lab=p1}
C {lab_pin.sym} 400 1520 0 0 {name=l96 lab=q0}
C {lab_pin.sym} 440 1490 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 440 1520 0 0 {name=l98 lab=VDD}
T {1u: stage 1 rise in the low phase} 460 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1520 0 0 {name=MP10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 0 {name=l99 lab=x1}
C {lab_pin.sym} 820 1520 0 0 {name=l100 lab=clock}
C {lab_pin.sym} 860 1490 0 0 {name=l101 lab=p1}
C {lab_pin.sym} 860 1520 0 0 {name=l102 lab=VDD}
T {1u: series with the data pMOS} 880 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1520 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1490 0 0 {name=l103 lab=x1}
C {lab_pin.sym} 1240 1520 0 0 {name=l104 lab=q0}
C {lab_pin.sym} 1280 1550 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1280 1520 0 0 {name=l106 lab=VSS}
T {0.5u: one device to ground} 1300 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1520 0 0 {name=MP13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 0 {name=l107 lab=y1}
C {lab_pin.sym} 1660 1520 0 0 {name=l108 lab=clock}
C {lab_pin.sym} 1700 1490 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1700 1520 0 0 {name=l110 lab=VDD}
T {1u: precharge in half a period} 1720 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1520 0 0 {name=MN13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1490 0 0 {name=l111 lab=y1}
C {lab_pin.sym} 2080 1520 0 0 {name=l112 lab=x1}
C {lab_pin.sym} 2120 1550 0 0 {name=l113 lab=m12}
C {lab_pin.sym} 2120 1520 0 0 {name=l114 lab=VSS}
T {1.2u: fast discharge keeps the output dip small} 2140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MN14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 0 {name=l115 lab=m12}
C {lab_pin.sym} -20 1740 0 0 {name=l116 lab=clock}
C {lab_pin.sym} 20 1770 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 20 1740 0 0 {name=l118 lab=VSS}
T {1.2u: as the series partner} 40 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1740 0 0 {name=MP14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l119 lab=q1_n}
C {lab_pin.sym} 400 1740 0 0 {name=l120 lab=y1}
C {lab_pin.sym} 440 1710 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 440 1740 0 0 {name=l122 lab=VDD}
T {1.2u: output rise} 460 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1740 0 0 {name=MN15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1710 0 0 {name=l123 lab=q1_n}
C {lab_pin.sym} 820 1740 0 0 {name=l124 lab=y1}
C {lab_pin.sym} 860 1770 0 0 {name=l125 lab=m13}
C {lab_pin.sym} 860 1740 0 0 {name=l126 lab=VSS}
T {0.6u: weak on purpose, limits the dip} 880 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1740 0 0 {name=MN16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1710 0 0 {name=l127 lab=m13}
C {lab_pin.sym} 1240 1740 0 0 {name=l128 lab=clock}
C {lab_pin.sym} 1280 1770 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1280 1740 0 0 {name=l130 lab=VSS}
T {0.6u: series partner} 1300 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1740 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l131 lab=q1_n}
C {lab_pin.sym} 1660 1740 0 0 {name=l132 lab=PRSTN}
C {lab_pin.sym} 1700 1710 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1700 1740 0 0 {name=l134 lab=VDD}
T {0.5u: reset holds Q low; clock is low, no fight} 1720 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1740 0 0 {name=MP16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l135 lab=q1}
C {lab_pin.sym} 2080 1740 0 0 {name=l136 lab=q1_n}
C {lab_pin.sym} 2120 1710 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2120 1740 0 0 {name=l138 lab=VDD}
T {1u: static Q for the next flop} 2140 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l139 lab=q1}
C {lab_pin.sym} -20 1960 0 0 {name=l140 lab=q1_n}
C {lab_pin.sym} 20 1990 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 20 1960 0 0 {name=l142 lab=VSS}
T {0.5u} 40 1885 0 0 0.2 0.2 {}
T {Flop 2 of the ring: QB2 next = QB1} 0 2140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2180 0 0 {name=MP21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 0 {name=l143 lab=p2}
C {lab_pin.sym} 400 2180 0 0 {name=l144 lab=q1}
C {lab_pin.sym} 440 2150 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 440 2180 0 0 {name=l146 lab=VDD}
T {1u: stage 1 rise in the low phase} 460 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2180 0 0 {name=MP20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 0 {name=l147 lab=x2}
C {lab_pin.sym} 820 2180 0 0 {name=l148 lab=clock}
C {lab_pin.sym} 860 2150 0 0 {name=l149 lab=p2}
C {lab_pin.sym} 860 2180 0 0 {name=l150 lab=VDD}
T {1u: series with the data pMOS} 880 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2180 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2150 0 0 {name=l151 lab=x2}
C {lab_pin.sym} 1240 2180 0 0 {name=l152 lab=q1}
C {lab_pin.sym} 1280 2210 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1280 2180 0 0 {name=l154 lab=VSS}
T {0.5u: one device to ground} 1300 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2180 0 0 {name=MP23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2210 0 0 {name=l155 lab=y2}
C {lab_pin.sym} 1660 2180 0 0 {name=l156 lab=clock}
C {lab_pin.sym} 1700 2150 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1700 2180 0 0 {name=l158 lab=VDD}
T {1u: precharge in half a period} 1720 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2180 0 0 {name=MN23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2150 0 0 {name=l159 lab=y2}
C {lab_pin.sym} 2080 2180 0 0 {name=l160 lab=x2}
C {lab_pin.sym} 2120 2210 0 0 {name=l161 lab=m22}
C {lab_pin.sym} 2120 2180 0 0 {name=l162 lab=VSS}
T {1.2u: fast discharge keeps the output dip small} 2140 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l163 lab=m22}
C {lab_pin.sym} -20 2400 0 0 {name=l164 lab=clock}
C {lab_pin.sym} 20 2430 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 20 2400 0 0 {name=l166 lab=VSS}
T {1.2u: as the series partner} 40 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=MP24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2430 0 0 {name=l167 lab=q2_n}
C {lab_pin.sym} 400 2400 0 0 {name=l168 lab=y2}
C {lab_pin.sym} 440 2370 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 440 2400 0 0 {name=l170 lab=VDD}
T {1.2u: output rise} 460 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MN25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l171 lab=q2_n}
C {lab_pin.sym} 820 2400 0 0 {name=l172 lab=y2}
C {lab_pin.sym} 860 2430 0 0 {name=l173 lab=m23}
C {lab_pin.sym} 860 2400 0 0 {name=l174 lab=VSS}
T {0.6u: weak on purpose, limits the dip} 880 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2400 0 0 {name=MN26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 0 {name=l175 lab=m23}
C {lab_pin.sym} 1240 2400 0 0 {name=l176 lab=clock}
C {lab_pin.sym} 1280 2430 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1280 2400 0 0 {name=l178 lab=VSS}
T {0.6u: series partner} 1300 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2400 0 0 {name=MP25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2430 0 0 {name=l179 lab=q2_n}
C {lab_pin.sym} 1660 2400 0 0 {name=l180 lab=PRSTN}
C {lab_pin.sym} 1700 2370 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1700 2400 0 0 {name=l182 lab=VDD}
T {0.5u: reset holds Q low; clock is low, no fight} 1720 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MP26 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 0 {name=l183 lab=q2}
C {lab_pin.sym} 2080 2400 0 0 {name=l184 lab=q2_n}
C {lab_pin.sym} 2120 2370 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2120 2400 0 0 {name=l186 lab=VDD}
T {1u: static Q for the next flop} 2140 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MN28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2590 0 0 {name=l187 lab=q2}
C {lab_pin.sym} -20 2620 0 0 {name=l188 lab=q2_n}
C {lab_pin.sym} 20 2650 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 20 2620 0 0 {name=l190 lab=VSS}
T {0.5u} 40 2545 0 0 0.2 0.2 {}
T {Flop 3 of the ring: QB3 next = QB2} 0 2800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2840 0 0 {name=MP31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2870 0 0 {name=l191 lab=p3}
C {lab_pin.sym} 400 2840 0 0 {name=l192 lab=q2}
C {lab_pin.sym} 440 2810 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 440 2840 0 0 {name=l194 lab=VDD}
T {1u: stage 1 rise in the low phase} 460 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2840 0 0 {name=MP30 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2870 0 0 {name=l195 lab=x3}
C {lab_pin.sym} 820 2840 0 0 {name=l196 lab=clock}
C {lab_pin.sym} 860 2810 0 0 {name=l197 lab=p3}
C {lab_pin.sym} 860 2840 0 0 {name=l198 lab=VDD}
T {1u: series with the data pMOS} 880 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2840 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2810 0 0 {name=l199 lab=x3}
C {lab_pin.sym} 1240 2840 0 0 {name=l200 lab=q2}
C {lab_pin.sym} 1280 2870 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1280 2840 0 0 {name=l202 lab=VSS}
T {0.5u: one device to ground} 1300 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2840 0 0 {name=MP33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2870 0 0 {name=l203 lab=y3}
C {lab_pin.sym} 1660 2840 0 0 {name=l204 lab=clock}
C {lab_pin.sym} 1700 2810 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1700 2840 0 0 {name=l206 lab=VDD}
T {1u: precharge in half a period} 1720 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2840 0 0 {name=MN33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2810 0 0 {name=l207 lab=y3}
C {lab_pin.sym} 2080 2840 0 0 {name=l208 lab=x3}
C {lab_pin.sym} 2120 2870 0 0 {name=l209 lab=m32}
C {lab_pin.sym} 2120 2840 0 0 {name=l210 lab=VSS}
T {1.2u: fast discharge keeps the output dip small} 2140 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=MN34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l211 lab=m32}
C {lab_pin.sym} -20 3060 0 0 {name=l212 lab=clock}
C {lab_pin.sym} 20 3090 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 20 3060 0 0 {name=l214 lab=VSS}
T {1.2u: as the series partner} 40 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3060 0 0 {name=MP34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3090 0 0 {name=l215 lab=q3_n}
C {lab_pin.sym} 400 3060 0 0 {name=l216 lab=y3}
C {lab_pin.sym} 440 3030 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 440 3060 0 0 {name=l218 lab=VDD}
T {1.2u: output rise} 460 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3060 0 0 {name=MN35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3030 0 0 {name=l219 lab=q3_n}
C {lab_pin.sym} 820 3060 0 0 {name=l220 lab=y3}
C {lab_pin.sym} 860 3090 0 0 {name=l221 lab=m33}
C {lab_pin.sym} 860 3060 0 0 {name=l222 lab=VSS}
T {0.6u: weak on purpose, limits the dip} 880 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3060 0 0 {name=MN36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 0 {name=l223 lab=m33}
C {lab_pin.sym} 1240 3060 0 0 {name=l224 lab=clock}
C {lab_pin.sym} 1280 3090 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1280 3060 0 0 {name=l226 lab=VSS}
T {0.6u: series partner} 1300 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3060 0 0 {name=MP35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 0 {name=l227 lab=q3_n}
C {lab_pin.sym} 1660 3060 0 0 {name=l228 lab=PRSTN}
C {lab_pin.sym} 1700 3030 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 1700 3060 0 0 {name=l230 lab=VDD}
T {0.5u: reset holds Q low; clock is low, no fight} 1720 2985 0 0 0.2 0.2 {}
T {Swallow counter A = 2|3: MC flop, QB next = NAND(QB2, QB1, QB0 | ASEL), MC = NOT QB} 0 3240 0 0 0.3 0.3 {}
T {MC flop clocked by CK itself, ahead of the ring (hold: ring moves 150 ps after CK at fast)} 420 3240 0 0 0.3 0.3 {}
T {so presc45 takes MC before its decision: MC must reach presc45 within 300 ps of CK at slow} 840 3240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3280 0 0 {name=MPS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3310 0 0 {name=l231 lab=p4}
C {lab_pin.sym} 1240 3280 0 0 {name=l232 lab=q2_n}
C {lab_pin.sym} 1280 3250 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 1280 3280 0 0 {name=l234 lab=VDD}
T {1u: parallel branch} 1300 3205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3280 0 0 {name=MPS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3310 0 0 {name=l235 lab=p4}
C {lab_pin.sym} 1660 3280 0 0 {name=l236 lab=q1_n}
C {lab_pin.sym} 1700 3250 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1700 3280 0 0 {name=l238 lab=VDD}
T {1u: parallel branch} 1720 3205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3280 0 0 {name=MPS3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3310 0 0 {name=l239 lab=p4}
C {lab_pin.sym} 2080 3280 0 0 {name=l240 lab=q0_n}
C {lab_pin.sym} 2120 3250 0 0 {name=l241 lab=p5}
C {lab_pin.sym} 2120 3280 0 0 {name=l242 lab=VDD}
T {1.5u: two in series} 2140 3205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=MPS4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=l243 lab=p5}
C {lab_pin.sym} -20 3500 0 0 {name=l244 lab=ASEL}
C {lab_pin.sym} 20 3470 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 20 3500 0 0 {name=l246 lab=VDD}
T {1.5u: static select} 40 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3500 0 0 {name=MPS0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3530 0 0 {name=l247 lab=x4}
C {lab_pin.sym} 400 3500 0 0 {name=l248 lab=CK}
C {lab_pin.sym} 440 3470 0 0 {name=l249 lab=p4}
C {lab_pin.sym} 440 3500 0 0 {name=l250 lab=VDD}
T {1.5u: series with the network} 460 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3500 0 0 {name=MNS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3470 0 0 {name=l251 lab=x4}
C {lab_pin.sym} 820 3500 0 0 {name=l252 lab=q2_n}
C {lab_pin.sym} 860 3530 0 0 {name=l253 lab=n4}
C {lab_pin.sym} 860 3500 0 0 {name=l254 lab=VSS}
T {1u: three deep} 880 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3500 0 0 {name=MNS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3470 0 0 {name=l255 lab=n4}
C {lab_pin.sym} 1240 3500 0 0 {name=l256 lab=q1_n}
C {lab_pin.sym} 1280 3530 0 0 {name=l257 lab=n5}
C {lab_pin.sym} 1280 3500 0 0 {name=l258 lab=VSS}
T {1u: three deep} 1300 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3500 0 0 {name=MNS3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3470 0 0 {name=l259 lab=n5}
C {lab_pin.sym} 1660 3500 0 0 {name=l260 lab=q0_n}
C {lab_pin.sym} 1700 3530 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1700 3500 0 0 {name=l262 lab=VSS}
T {1u: parallel with ASEL} 1720 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3500 0 0 {name=MNS4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3470 0 0 {name=l263 lab=n5}
C {lab_pin.sym} 2080 3500 0 0 {name=l264 lab=ASEL}
C {lab_pin.sym} 2120 3530 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 2120 3500 0 0 {name=l266 lab=VSS}
T {1u: static select} 2140 3425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3720 0 0 {name=MP43 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 0 {name=l267 lab=y4}
C {lab_pin.sym} -20 3720 0 0 {name=l268 lab=CK}
C {lab_pin.sym} 20 3690 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 20 3720 0 0 {name=l270 lab=VDD}
T {1u: precharge in half a period} 40 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3720 0 0 {name=MN43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3690 0 0 {name=l271 lab=y4}
C {lab_pin.sym} 400 3720 0 0 {name=l272 lab=x4}
C {lab_pin.sym} 440 3750 0 0 {name=l273 lab=m42}
C {lab_pin.sym} 440 3720 0 0 {name=l274 lab=VSS}
T {1.2u: fast discharge keeps the output dip small} 460 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3720 0 0 {name=MN44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3690 0 0 {name=l275 lab=m42}
C {lab_pin.sym} 820 3720 0 0 {name=l276 lab=CK}
C {lab_pin.sym} 860 3750 0 0 {name=l277 lab=VSS}
C {lab_pin.sym} 860 3720 0 0 {name=l278 lab=VSS}
T {1.2u: as the series partner} 880 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3720 0 0 {name=MP44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3750 0 0 {name=l279 lab=q4_n}
C {lab_pin.sym} 1240 3720 0 0 {name=l280 lab=y4}
C {lab_pin.sym} 1280 3690 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 1280 3720 0 0 {name=l282 lab=VDD}
T {1.2u: output rise} 1300 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3720 0 0 {name=MN45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3690 0 0 {name=l283 lab=q4_n}
C {lab_pin.sym} 1660 3720 0 0 {name=l284 lab=y4}
C {lab_pin.sym} 1700 3750 0 0 {name=l285 lab=m43}
C {lab_pin.sym} 1700 3720 0 0 {name=l286 lab=VSS}
T {1.2u: stronger than the ring: MC is the critical path to presc45} 1720 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3720 0 0 {name=MN46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3690 0 0 {name=l287 lab=m43}
C {lab_pin.sym} 2080 3720 0 0 {name=l288 lab=CK}
C {lab_pin.sym} 2120 3750 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 2120 3720 0 0 {name=l290 lab=VSS}
T {1.2u: series partner} 2140 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3940 0 0 {name=MN47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3910 0 0 {name=l291 lab=q4_n}
C {lab_pin.sym} -20 3940 0 0 {name=l292 lab=reset}
C {lab_pin.sym} 20 3970 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 20 3940 0 0 {name=l294 lab=VSS}
T {0.5u: reset holds MC high} 40 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3940 0 0 {name=MP47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3970 0 0 {name=l295 lab=y4}
C {lab_pin.sym} 400 3940 0 0 {name=l296 lab=PRSTN}
C {lab_pin.sym} 440 3910 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 440 3940 0 0 {name=l298 lab=VDD}
T {0.5u: y held high in reset, so stage 3 agrees with the reset whatever CK is} 460 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3940 0 0 {name=MP46 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3970 0 0 {name=l299 lab=MC}
C {lab_pin.sym} 820 3940 0 0 {name=l300 lab=q4_n}
C {lab_pin.sym} 860 3910 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 860 3940 0 0 {name=l302 lab=VDD}
T {2.4u: MC wire and presc45 input, 9 fF, one stage only} 880 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3940 0 0 {name=MN48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3910 0 0 {name=l303 lab=MC}
C {lab_pin.sym} 1240 3940 0 0 {name=l304 lab=q4_n}
C {lab_pin.sym} 1280 3970 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 1280 3940 0 0 {name=l306 lab=VSS}
T {1.2u} 1300 3865 0 0 0.2 0.2 {}
T {FB = Q3, high for states s4 to s6: 12 of M input cycles} 0 4120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4160 0 0 {name=MP36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4190 0 0 {name=l307 lab=fb_a}
C {lab_pin.sym} 400 4160 0 0 {name=l308 lab=q3_n}
C {lab_pin.sym} 440 4130 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 440 4160 0 0 {name=l310 lab=VDD}
T {0.8u: light load on the stored node} 460 4085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4160 0 0 {name=MN38 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4130 0 0 {name=l311 lab=fb_a}
C {lab_pin.sym} 820 4160 0 0 {name=l312 lab=q3_n}
C {lab_pin.sym} 860 4190 0 0 {name=l313 lab=VSS}
C {lab_pin.sym} 860 4160 0 0 {name=l314 lab=VSS}
T {0.4u} 880 4085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4160 0 0 {name=MP37 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4190 0 0 {name=l315 lab=fb_b}
C {lab_pin.sym} 1240 4160 0 0 {name=l316 lab=fb_a}
C {lab_pin.sym} 1280 4130 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 1280 4160 0 0 {name=l318 lab=VDD}
T {2u: taper x2.5} 1300 4085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4160 0 0 {name=MN39 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4130 0 0 {name=l319 lab=fb_b}
C {lab_pin.sym} 1660 4160 0 0 {name=l320 lab=fb_a}
C {lab_pin.sym} 1700 4190 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 1700 4160 0 0 {name=l322 lab=VSS}
T {1u} 1720 4085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4160 0 0 {name=MP38 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4190 0 0 {name=l323 lab=FB}
C {lab_pin.sym} 2080 4160 0 0 {name=l324 lab=fb_b}
C {lab_pin.sym} 2120 4130 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 2120 4160 0 0 {name=l326 lab=VDD}
T {5u: FB wire, pfd_dz, div4} 2140 4085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4380 0 0 {name=MN3A l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4350 0 0 {name=l327 lab=FB}
C {lab_pin.sym} -20 4380 0 0 {name=l328 lab=fb_b}
C {lab_pin.sym} 20 4410 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 20 4380 0 0 {name=l330 lab=VSS}
T {2.5u} 40 4305 0 0 0.2 0.2 {}
T {Reset pulls: the stack nodes that a held divider leaves without a DC path} 0 4500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=MNR0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4570 0 0 {name=l900 lab=m02}
C {lab_pin.sym} -20 4600 0 0 {name=l901 lab=reset}
C {lab_pin.sym} 20 4630 0 0 {name=l902 lab=VSS}
C {lab_pin.sym} 20 4600 0 0 {name=l903 lab=VSS}
T {0.15u: m02 between two off nMOS in reset} 40 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4600 0 0 {name=MNR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4570 0 0 {name=l904 lab=p0}
C {lab_pin.sym} 400 4600 0 0 {name=l905 lab=reset}
C {lab_pin.sym} 440 4630 0 0 {name=l906 lab=VSS}
C {lab_pin.sym} 440 4600 0 0 {name=l907 lab=VSS}
T {0.15u: p0, stage 0 data pMOS off in reset} 460 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4600 0 0 {name=MNR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4570 0 0 {name=l908 lab=p4}
C {lab_pin.sym} 820 4600 0 0 {name=l909 lab=reset}
C {lab_pin.sym} 860 4630 0 0 {name=l910 lab=VSS}
C {lab_pin.sym} 860 4600 0 0 {name=l911 lab=VSS}
T {0.15u: p4, swallow data pMOS off in reset} 880 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4600 0 0 {name=MPR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4570 0 0 {name=l912 lab=VDD}
C {lab_pin.sym} 1240 4600 0 0 {name=l913 lab=PRSTN}
C {lab_pin.sym} 1280 4630 0 0 {name=l914 lab=p5}
C {lab_pin.sym} 1280 4600 0 0 {name=l915 lab=VDD}
T {0.15u: p5, ASEL pMOS off at 31} 1300 4525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4600 0 0 {name=MPR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4570 0 0 {name=l916 lab=VDD}
C {lab_pin.sym} 1660 4600 0 0 {name=l917 lab=PRSTN}
C {lab_pin.sym} 1700 4630 0 0 {name=l918 lab=gate_mid}
C {lab_pin.sym} 1700 4600 0 0 {name=l919 lab=VDD}
T {0.15u: clock gate stack, CK low} 1720 4525 0 0 0.2 0.2 {}
