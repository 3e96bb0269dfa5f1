v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -970 0 0 {name=p1 lab=IBVCO}
C {opin.sym} -600 -940 0 0 {name=p2 lab=IBBUF}
C {opin.sym} -600 -910 0 0 {name=p3 lab=IBPRE}
C {opin.sym} -600 -880 0 0 {name=p4 lab=IBSPD}
C {opin.sym} -600 -850 0 0 {name=p5 lab=IBSS}
C {opin.sym} -600 -820 0 0 {name=p6 lab=IBCP}
C {opin.sym} -600 -790 0 0 {name=p7 lab=VMID}
C {ipin.sym} -600 -760 0 0 {name=p8 lab=EN}
C {iopin.sym} -600 -730 0 0 {name=p9 lab=VCC}
C {iopin.sym} -600 -700 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -670 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINVP w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {enable inverter} 40 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MINVN w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l8 lab=VSS}
T {enable inverter} 40 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M1 w=1e-6 l=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l9 lab=VN}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=VN}
C {lab_pin.sym} 20 470 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l12 lab=VSS}
T {unit nMOS, 2 um long for mirror match} 40 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M2 w=1e-6 l=2e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=VP}
C {lab_pin.sym} -20 660 0 0 {name=l14 lab=VN}
C {lab_pin.sym} 20 690 0 0 {name=l15 lab=NS}
C {lab_pin.sym} 20 660 0 0 {name=l16 lab=VSS}
T {K = 4: g_m = 1/RS in strong inversion} 40 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RS w=1e-6 l=95e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 0 850 0 0 {name=l17 lab=NS}
C {lab_pin.sym} 0 910 0 0 {name=l18 lab=VSS}
T {sets g_m and the 5 uA core current} 40 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M3 w=4e-6 l=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l19 lab=VN}
C {lab_pin.sym} -20 1100 0 0 {name=l20 lab=VP}
C {lab_pin.sym} 20 1070 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l22 lab=VDD}
T {core mirror, 2 um long} 40 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M4 w=4e-6 l=2e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l23 lab=VP}
C {lab_pin.sym} 400 0 0 0 {name=l24 lab=VP}
C {lab_pin.sym} 440 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l26 lab=VDD}
T {core mirror diode} 460 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MS1 w=0.5e-6 l=10e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l27 lab=X}
C {lab_pin.sym} 400 220 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 440 190 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=VDD}
T {weak pull-up, about 1 uA} 460 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MS2 w=2e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 410 0 0 {name=l31 lab=X}
C {lab_pin.sym} 400 440 0 0 {name=l32 lab=VN}
C {lab_pin.sym} 440 470 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 440 440 0 0 {name=l34 lab=VSS}
T {pulls X low once VN is up} 460 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MS3 w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l35 lab=VP}
C {lab_pin.sym} 400 660 0 0 {name=l36 lab=X}
C {lab_pin.sym} 440 690 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 440 660 0 0 {name=l38 lab=VSS}
T {start-up kick into the pMOS diode} 460 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MS4 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l39 lab=X}
C {lab_pin.sym} 400 880 0 0 {name=l40 lab=ENB}
C {lab_pin.sym} 440 910 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l42 lab=VSS}
T {holds X low when off} 460 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MK1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l43 lab=VN}
C {lab_pin.sym} 400 1100 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 440 1130 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 440 1100 0 0 {name=l46 lab=VSS}
T {off: nMOS gates to VSS} 460 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MK2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l47 lab=VP}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 860 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l50 lab=VDD}
T {off: pMOS gates to VDD} 880 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MIBSPD w=4e-6 l=2e-6 ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l51 lab=IBSPD}
C {lab_pin.sym} 820 220 0 0 {name=l52 lab=VP}
C {lab_pin.sym} 860 190 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 860 220 0 0 {name=l54 lab=VDD}
T {50 uA out, ten core units} 880 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MIBSS w=4e-6 l=2e-6 ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 0 {name=l55 lab=IBSS}
C {lab_pin.sym} 820 440 0 0 {name=l56 lab=VP}
C {lab_pin.sym} 860 410 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 860 440 0 0 {name=l58 lab=VDD}
T {50 uA out, ten core units} 880 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MIBCP w=4e-6 l=2e-6 ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l59 lab=IBCP}
C {lab_pin.sym} 820 660 0 0 {name=l60 lab=VP}
C {lab_pin.sym} 860 630 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 860 660 0 0 {name=l62 lab=VDD}
T {50 uA out, ten core units} 880 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=M5 w=1e-6 l=2e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l63 lab=NC}
C {lab_pin.sym} 820 880 0 0 {name=l64 lab=VN}
C {lab_pin.sym} 860 910 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 860 880 0 0 {name=l66 lab=VSS}
T {core current copied to the VCC side} 880 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=M6 w=2e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l67 lab=VPH}
C {lab_pin.sym} 820 1100 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 860 1130 0 0 {name=l69 lab=NC}
C {lab_pin.sym} 860 1100 0 0 {name=l70 lab=VSS}
T {cascode keeps M5 drain under 0.6 V} 880 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M7 w=4e-6 l=2e-6 ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l71 lab=VPH}
C {lab_pin.sym} 1240 0 0 0 {name=l72 lab=VPH}
C {lab_pin.sym} 1280 -30 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 1280 0 0 0 {name=l74 lab=VCC}
T {thick-oxide diode on VCC} 1300 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 220 0 0 {name=MIBVCO w=4e-6 l=2e-6 ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l75 lab=IBVCO}
C {lab_pin.sym} 1240 220 0 0 {name=l76 lab=VPH}
C {lab_pin.sym} 1280 190 0 0 {name=l77 lab=VCC}
C {lab_pin.sym} 1280 220 0 0 {name=l78 lab=VCC}
T {50 uA out} 1300 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 440 0 0 {name=MIBBUF w=4e-6 l=2e-6 ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l79 lab=IBBUF}
C {lab_pin.sym} 1240 440 0 0 {name=l80 lab=VPH}
C {lab_pin.sym} 1280 410 0 0 {name=l81 lab=VCC}
C {lab_pin.sym} 1280 440 0 0 {name=l82 lab=VCC}
T {50 uA out} 1300 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 660 0 0 {name=MIBPRE w=4e-6 l=2e-6 ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l83 lab=IBPRE}
C {lab_pin.sym} 1240 660 0 0 {name=l84 lab=VPH}
C {lab_pin.sym} 1280 630 0 0 {name=l85 lab=VCC}
C {lab_pin.sym} 1280 660 0 0 {name=l86 lab=VCC}
T {50 uA out} 1300 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 880 0 0 {name=RT w=0.5e-6 l=150e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 1260 850 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1260 910 0 0 {name=l88 lab=NM}
T {divider top, sets the follower level} 1300 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1100 0 0 {name=RB w=0.5e-6 l=150e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 1260 1070 0 0 {name=l89 lab=NM}
C {lab_pin.sym} 1260 1130 0 0 {name=l90 lab=NB}
T {divider bottom} 1300 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MK3 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 1660 0 0 0 {name=l92 lab=EN}
C {lab_pin.sym} 1700 30 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l94 lab=VSS}
T {divider and follower off with EN} 1720 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 220 0 0 {name=RGN w=0.5e-6 l=190e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 1680 190 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1680 250 0 0 {name=l96 lab=GN}
T {about 2 uA into the level shifters} 1720 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MRN w=1e-6 l=1e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 410 0 0 {name=l97 lab=GN}
C {lab_pin.sym} 1660 440 0 0 {name=l98 lab=GN}
C {lab_pin.sym} 1700 470 0 0 {name=l99 lab=NM}
C {lab_pin.sym} 1700 440 0 0 {name=l100 lab=VSS}
T {replica of MNO} 1720 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 660 0 0 {name=MRP w=2e-6 l=1e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 0 {name=l101 lab=GP}
C {lab_pin.sym} 1660 660 0 0 {name=l102 lab=GP}
C {lab_pin.sym} 1700 630 0 0 {name=l103 lab=NM}
C {lab_pin.sym} 1700 660 0 0 {name=l104 lab=NM}
T {replica of MPO, own well} 1720 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 880 0 0 {name=RGP w=0.5e-6 l=160e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 1680 850 0 0 {name=l105 lab=GP}
C {lab_pin.sym} 1680 910 0 0 {name=l106 lab=NB}
T {about 2 uA out of the level shifters} 1720 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MNO w=1e-6 l=1e-6 ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1660 1100 0 0 {name=l108 lab=GN}
C {lab_pin.sym} 1700 1130 0 0 {name=l109 lab=VMID}
C {lab_pin.sym} 1700 1100 0 0 {name=l110 lab=VSS}
T {sources the preset charge} 1720 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPO w=2e-6 l=1e-6 ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l112 lab=GP}
C {lab_pin.sym} 2120 -30 0 0 {name=l113 lab=VMID}
C {lab_pin.sym} 2120 0 0 0 {name=l114 lab=VMID}
T {sinks the preset charge} 2140 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 220 0 0 {name=CM model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {lab_pin.sym} 2100 190 0 0 {name=l115 lab=VMID}
C {lab_pin.sym} 2100 250 0 0 {name=l116 lab=VSS}
T {2.4 pF bypass} 2140 160 0 0 0 0.2 0.2 {}
