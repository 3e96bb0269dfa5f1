v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=TP}
C {ipin.sym} -1200 -570 0 0 {name=p2 lab=TN}
C {ipin.sym} -1200 -540 0 0 {name=p3 lab=REF}
C {opin.sym} -1200 -510 0 0 {name=p4 lab=SP}
C {opin.sym} -1200 -480 0 0 {name=p5 lab=SN}
C {opin.sym} -1200 -450 0 0 {name=p6 lab=PUL}
C {opin.sym} -1200 -420 0 0 {name=p7 lab=WIN}
C {ipin.sym} -1200 -390 0 0 {name=p8 lab=WCLR}
C {ipin.sym} -1200 -360 0 0 {name=p9 lab=EN}
C {iopin.sym} -1200 -330 0 0 {name=p10 lab=IB}
C {iopin.sym} -1200 -300 0 0 {name=p11 lab=VCC}
C {iopin.sym} -1200 -270 0 0 {name=p12 lab=VDD}
C {iopin.sym} -1200 -240 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode: 50 uA, long L for mirror match} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MB1 w=0.8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {10 uA to the pMOS diode} 610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {pMOS diode, 10 uA} 1110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDD}
T {5 uA into the common-mode diode} 1610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MV w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VCM}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=VCM}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
T {wide: sets the sampling common mode near 0.35 V} 2110 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CV w=11.5e-6 l=11.5e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l21 lab=VCM}
C {lab_pin.sym} 2500 30 0 0 {name=l22 lab=VSS}
T {200 fF: keeps the sampling kicks off VCM} 2610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CCP w=5.77e-6 l=5.77e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 230 0 0 {name=l23 lab=TP}
C {lab_pin.sym} 0 290 0 0 {name=l24 lab=XP}
T {50 fF against about 25 fF of hold cap, switches and bias: 0.65 of the 0.29 V tank swing, 20 fF on the tank} 110 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 260 0 0 {name=RBP w=0.5e-6 l=5.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 230 0 0 {name=l25 lab=XP}
C {lab_pin.sym} 500 290 0 0 {name=l26 lab=VCM}
T {3 kohm bias: clears the charge a hold cap brings from the last sample (tau 0.2 ns); corner 0.7 GHz, 2 % of the tank loss} 610 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MSP w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 980 260 0 0 {name=l28 lab=TRK}
C {lab_pin.sym} 1020 290 0 0 {name=l29 lab=HP}
C {lab_pin.sym} 1020 260 0 0 {name=l30 lab=VSS}
T {sampler: R_on C_hold near 5 ps, little attenuation at 7.75 GHz} 1110 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=CHP w=2.58e-6 l=2.58e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l31 lab=HP}
C {lab_pin.sym} 1500 290 0 0 {name=l32 lab=VSS}
T {10 fF hold: kT/C 0.64 mV; small, so it carries little of the last sample into the next} 1610 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MDP w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 1980 260 0 0 {name=l34 lab=TRKB}
C {lab_pin.sym} 2020 290 0 0 {name=l35 lab=HPD}
C {lab_pin.sym} 2020 260 0 0 {name=l36 lab=VSS}
T {dummy in antiphase: keeps the tank load constant} 2110 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 260 0 0 {name=CHDP w=2.58e-6 l=2.58e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2500 230 0 0 {name=l37 lab=HPD}
C {lab_pin.sym} 2500 290 0 0 {name=l38 lab=VSS}
T {matches the hold cap} 2610 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CCN w=5.77e-6 l=5.77e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 490 0 0 {name=l39 lab=TN}
C {lab_pin.sym} 0 550 0 0 {name=l40 lab=XN}
T {50 fF against about 25 fF of hold cap, switches and bias: 0.65 of the 0.29 V tank swing, 20 fF on the tank} 110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 520 0 0 {name=RBN w=0.5e-6 l=5.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 490 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 500 550 0 0 {name=l42 lab=VCM}
T {3 kohm bias: clears the charge a hold cap brings from the last sample (tau 0.2 ns); corner 0.7 GHz, 2 % of the tank loss} 610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MSN w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l43 lab=XN}
C {lab_pin.sym} 980 520 0 0 {name=l44 lab=TRK}
C {lab_pin.sym} 1020 550 0 0 {name=l45 lab=HN}
C {lab_pin.sym} 1020 520 0 0 {name=l46 lab=VSS}
T {sampler: R_on C_hold near 5 ps, little attenuation at 7.75 GHz} 1110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CHN w=2.58e-6 l=2.58e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 490 0 0 {name=l47 lab=HN}
C {lab_pin.sym} 1500 550 0 0 {name=l48 lab=VSS}
T {10 fF hold: kT/C 0.64 mV; small, so it carries little of the last sample into the next} 1610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MDN w=5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 1980 520 0 0 {name=l50 lab=TRKB}
C {lab_pin.sym} 2020 550 0 0 {name=l51 lab=HND}
C {lab_pin.sym} 2020 520 0 0 {name=l52 lab=VSS}
T {dummy in antiphase: keeps the tank load constant} 2110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 520 0 0 {name=CHDN w=2.58e-6 l=2.58e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2500 490 0 0 {name=l53 lab=HND}
C {lab_pin.sym} 2500 550 0 0 {name=l54 lab=VSS}
T {matches the hold cap} 2610 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MCP w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l55 lab=SPH}
C {lab_pin.sym} -20 780 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 20 750 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l58 lab=VDD}
T {20 uA: follower settles in about 100 ps} 110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 780 0 0 {name=RWP w=0.5e-6 l=8.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 750 0 0 {name=l59 lab=SPH}
C {lab_pin.sym} 500 810 0 0 {name=l60 lab=SP}
T {4.5 kohm at 20 uA: window 90 mV} 610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 780 0 0 {name=CWP w=3.65e-6 l=3.65e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 750 0 0 {name=l61 lab=SPH}
C {lab_pin.sym} 1000 810 0 0 {name=l62 lab=SP}
T {20 fF: comparator kickback lands equally on both inputs} 1110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MFP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l64 lab=HP}
C {lab_pin.sym} 1520 750 0 0 {name=l65 lab=SP}
C {lab_pin.sym} 1520 780 0 0 {name=l66 lab=SP}
T {source follower, own well: no body effect} 1610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=MCDP w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l67 lab=SPD}
C {lab_pin.sym} 1980 780 0 0 {name=l68 lab=pbias}
C {lab_pin.sym} 2020 750 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2020 780 0 0 {name=l70 lab=VDD}
T {dummy follower bias} 2110 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 780 0 0 {name=MFDP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 810 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2480 780 0 0 {name=l72 lab=HPD}
C {lab_pin.sym} 2520 750 0 0 {name=l73 lab=SPD}
C {lab_pin.sym} 2520 780 0 0 {name=l74 lab=SPD}
T {gives the dummy hold node the same gate load} 2610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MCN w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l75 lab=SNH}
C {lab_pin.sym} -20 1040 0 0 {name=l76 lab=pbias}
C {lab_pin.sym} 20 1010 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 20 1040 0 0 {name=l78 lab=VDD}
T {20 uA: follower settles in about 100 ps} 110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1040 0 0 {name=RWN w=0.5e-6 l=8.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1010 0 0 {name=l79 lab=SNH}
C {lab_pin.sym} 500 1070 0 0 {name=l80 lab=SN}
T {4.5 kohm at 20 uA: window 90 mV} 610 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1040 0 0 {name=CWN w=3.65e-6 l=3.65e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 1010 0 0 {name=l81 lab=SNH}
C {lab_pin.sym} 1000 1070 0 0 {name=l82 lab=SN}
T {20 fF: comparator kickback lands equally on both inputs} 1110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MFN w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1480 1040 0 0 {name=l84 lab=HN}
C {lab_pin.sym} 1520 1010 0 0 {name=l85 lab=SN}
C {lab_pin.sym} 1520 1040 0 0 {name=l86 lab=SN}
T {source follower, own well: no body effect} 1610 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=MCDN w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l87 lab=SND}
C {lab_pin.sym} 1980 1040 0 0 {name=l88 lab=pbias}
C {lab_pin.sym} 2020 1010 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2020 1040 0 0 {name=l90 lab=VDD}
T {dummy follower bias} 2110 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1040 0 0 {name=MFDN w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2480 1040 0 0 {name=l92 lab=HND}
C {lab_pin.sym} 2520 1010 0 0 {name=l93 lab=SND}
C {lab_pin.sym} 2520 1040 0 0 {name=l94 lab=SND}
T {gives the dummy hold node the same gate load} 2610 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=CwSP value=10f m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l95 lab=SP}
C {lab_pin.sym} 0 1330 0 0 {name=l96 lab=VSS}
T {wire estimate} 110 1260 0 0 0.2 0.2 {}
C {capa.sym} 500 1300 0 0 {name=CwSN value=10f m=1}
C {lab_pin.sym} 500 1270 0 0 {name=l97 lab=SN}
C {lab_pin.sym} 500 1330 0 0 {name=l98 lab=VSS}
T {wire estimate} 610 1260 0 0 0.2 0.2 {}
C {capa.sym} 1000 1300 0 0 {name=CwPUL value=10f m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=l99 lab=PUL}
C {lab_pin.sym} 1000 1330 0 0 {name=l100 lab=VSS}
T {wire estimate} 1110 1260 0 0 0.2 0.2 {}
C {capa.sym} 1500 1300 0 0 {name=CwWIN value=10f m=1}
C {lab_pin.sym} 1500 1270 0 0 {name=l101 lab=WIN}
C {lab_pin.sym} 1500 1330 0 0 {name=l102 lab=VSS}
T {wire estimate} 1610 1260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 1300 0 0 {name=XG0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 1300 0 0 {name=l103 lab=refn}
C {lab_pin.sym} 1940 1280 0 0 {name=l104 lab=REF}
C {lab_pin.sym} 1940 1320 0 0 {name=l105 lab=EN}
T {EN low stops sampling and PUL} 2110 1260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 1300 0 0 {name=XG1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2540 1300 0 0 {name=l106 lab=ref1}
C {lab_pin.sym} 2460 1300 0 0 {name=l107 lab=refn}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1560 0 0 {name=XG2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 1560 0 0 {name=l108 lab=delay1}
C {lab_pin.sym} -40 1560 0 0 {name=l109 lab=ref1}
T {three buffers and an inverter: track window about 130 ps} 110 1520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 1560 0 0 {name=XG3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1560 0 0 {name=l110 lab=delay2}
C {lab_pin.sym} 460 1560 0 0 {name=l111 lab=delay1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 1560 0 0 {name=XG15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 1560 0 0 {name=l112 lab=delay3}
C {lab_pin.sym} 960 1560 0 0 {name=l113 lab=delay2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 1560 0 0 {name=XG4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 1560 0 0 {name=l114 lab=sampledn}
C {lab_pin.sym} 1460 1560 0 0 {name=l115 lab=delay3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 1560 0 0 {name=XG5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 1560 0 0 {name=l116 lab=sampled}
C {lab_pin.sym} 1960 1560 0 0 {name=l117 lab=sampledn}
T {rises at the sampling instant} 2110 1520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2500 1560 0 0 {name=XG6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2560 1560 0 0 {name=l118 lab=windowb}
C {lab_pin.sym} 2440 1540 0 0 {name=l119 lab=ref1}
C {lab_pin.sym} 2440 1580 0 0 {name=l120 lab=sampledn}
T {low while REF is high and not yet sampled} 2610 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MI1P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l121 lab=window}
C {lab_pin.sym} -20 1820 0 0 {name=l122 lab=windowb}
C {lab_pin.sym} 20 1790 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 20 1820 0 0 {name=l124 lab=VDD}
T {the NAND drives only this gate} 110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1820 0 0 {name=MI1N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l125 lab=window}
C {lab_pin.sym} 480 1820 0 0 {name=l126 lab=windowb}
C {lab_pin.sym} 520 1850 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 520 1820 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1820 0 0 {name=MI2P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1850 0 0 {name=l129 lab=windowm}
C {lab_pin.sym} 980 1820 0 0 {name=l130 lab=window}
C {lab_pin.sym} 1020 1790 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1020 1820 0 0 {name=l132 lab=VDD}
T {matched by the pass gate} 1110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MI2N w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l133 lab=windowm}
C {lab_pin.sym} 1480 1820 0 0 {name=l134 lab=window}
C {lab_pin.sym} 1520 1850 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1820 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=MI3P w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l137 lab=TRK}
C {lab_pin.sym} 1980 1820 0 0 {name=l138 lab=windowm}
C {lab_pin.sym} 2020 1790 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2020 1820 0 0 {name=l140 lab=VDD}
T {drives 16 um of switch gates, 15 ps edges} 2110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1820 0 0 {name=MI3N w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1790 0 0 {name=l141 lab=TRK}
C {lab_pin.sym} 2480 1820 0 0 {name=l142 lab=windowm}
C {lab_pin.sym} 2520 1850 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2520 1820 0 0 {name=l144 lab=VSS}
T {falling edge takes the sample} 2610 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MI4N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l145 lab=window}
C {lab_pin.sym} -20 2080 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 20 2110 0 0 {name=l147 lab=windowp}
C {lab_pin.sym} 20 2080 0 0 {name=l148 lab=VSS}
T {always-on pass gate, small: the dummy turns on just after the sample} 110 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2080 0 0 {name=MI4P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2110 0 0 {name=l149 lab=window}
C {lab_pin.sym} 480 2080 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 520 2050 0 0 {name=l151 lab=windowp}
C {lab_pin.sym} 520 2080 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2080 0 0 {name=MI5P w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2110 0 0 {name=l153 lab=TRKB}
C {lab_pin.sym} 980 2080 0 0 {name=l154 lab=windowp}
C {lab_pin.sym} 1020 2050 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1020 2080 0 0 {name=l156 lab=VDD}
T {antiphase drive for the dummies} 1110 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MI5N w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l157 lab=TRKB}
C {lab_pin.sym} 1480 2080 0 0 {name=l158 lab=windowp}
C {lab_pin.sym} 1520 2110 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 2080 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=MQP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l161 lab=starvedfirst}
C {lab_pin.sym} 1980 2080 0 0 {name=l162 lab=sampled}
C {lab_pin.sym} 2020 2050 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 2020 2080 0 0 {name=l164 lab=VDD}
T {first starved delay: the pump mirrors settle before PUL} 2110 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2080 0 0 {name=MQN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2050 0 0 {name=l165 lab=starvedfirst}
C {lab_pin.sym} 2480 2080 0 0 {name=l166 lab=sampled}
C {lab_pin.sym} 2520 2110 0 0 {name=l167 lab=startsource}
C {lab_pin.sym} 2520 2080 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MQI w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l169 lab=startsource}
C {lab_pin.sym} -20 2340 0 0 {name=l170 lab=IB}
C {lab_pin.sym} 20 2370 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l172 lab=VSS}
T {25 uA} 110 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2340 0 0 {name=CQ w=4.3e-6 l=4.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 2310 0 0 {name=l173 lab=starvedfirst}
C {lab_pin.sym} 500 2370 0 0 {name=l174 lab=VSS}
T {PUL starts about 1 ns after the sample: the pump mirrors have settled} 610 2300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 2340 0 0 {name=XG16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 2340 0 0 {name=l175 lab=late}
C {lab_pin.sym} 960 2340 0 0 {name=l176 lab=starvedfirst}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 2340 0 0 {name=XG19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 2340 0 0 {name=l177 lab=laten}
C {lab_pin.sym} 1460 2340 0 0 {name=l178 lab=late}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=MPP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l179 lab=starved}
C {lab_pin.sym} 1980 2340 0 0 {name=l180 lab=late}
C {lab_pin.sym} 2020 2310 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2020 2340 0 0 {name=l182 lab=VDD}
T {fast reset} 2110 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2340 0 0 {name=MPN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2310 0 0 {name=l183 lab=starved}
C {lab_pin.sym} 2480 2340 0 0 {name=l184 lab=late}
C {lab_pin.sym} 2520 2370 0 0 {name=l185 lab=starvedsource}
C {lab_pin.sym} 2520 2340 0 0 {name=l186 lab=VSS}
T {R_on 2 kohm, small against RP} 2610 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RP w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l187 lab=starvedsource}
C {lab_pin.sym} 0 2630 0 0 {name=l188 lab=VSS}
T {14 kohm: R C sets T_p near 400 ps (0.1 T_ref, the plan's K_ss) and follows the sscp degeneration R over the corners, so g_m T_p spreads less} 110 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2600 0 0 {name=CP w=2.6e-6 l=2.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 2570 0 0 {name=l189 lab=starved}
C {lab_pin.sym} 500 2630 0 0 {name=l190 lab=VSS}
T {10 fF plus about 8 fF of gates and junctions} 610 2560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 2600 0 0 {name=XG7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 2600 0 0 {name=l191 lab=pulsed}
C {lab_pin.sym} 960 2600 0 0 {name=l192 lab=starved}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 2600 0 0 {name=XG8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 2600 0 0 {name=l193 lab=pulse}
C {lab_pin.sym} 1440 2580 0 0 {name=l194 lab=laten}
C {lab_pin.sym} 1440 2620 0 0 {name=l195 lab=pulsed}
T {PUL from the sample until the starved edge} 1610 2560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 2600 0 0 {name=XG9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 2600 0 0 {name=l196 lab=PUL}
C {lab_pin.sym} 1960 2600 0 0 {name=l197 lab=pulse}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2500 2600 0 0 {name=XG10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2540 2600 0 0 {name=l198 lab=clock1}
C {lab_pin.sym} 2460 2600 0 0 {name=l199 lab=pulsed}
T {comparators decide 200 ps after PUL: the kickback misses the pump} 2610 2560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 2860 0 0 {name=XG20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 2860 0 0 {name=l200 lab=clock2}
C {lab_pin.sym} -40 2860 0 0 {name=l201 lab=clock1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 2860 0 0 {name=XG21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 2860 0 0 {name=l202 lab=clock3}
C {lab_pin.sym} 460 2860 0 0 {name=l203 lab=clock2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 2860 0 0 {name=XG24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 2860 0 0 {name=l204 lab=clock4}
C {lab_pin.sym} 960 2860 0 0 {name=l205 lab=clock3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 2860 0 0 {name=XG25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 2860 0 0 {name=l206 lab=clock}
C {lab_pin.sym} 1460 2860 0 0 {name=l207 lab=clock4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2860 0 0 {name=MKA0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 0 {name=l208 lab=tailA}
C {lab_pin.sym} 1980 2860 0 0 {name=l209 lab=clock}
C {lab_pin.sym} 2020 2890 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 2020 2860 0 0 {name=l211 lab=VSS}
T {StrongARM tail} 2110 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2860 0 0 {name=MKA1 w=1u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2830 0 0 {name=l212 lab=leftA}
C {lab_pin.sym} 2480 2860 0 0 {name=l213 lab=SP}
C {lab_pin.sym} 2520 2890 0 0 {name=l214 lab=tailA}
C {lab_pin.sym} 2520 2860 0 0 {name=l215 lab=VSS}
T {input pair: small kickback, offset a few mV} 2610 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MKA2 w=1u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l216 lab=rightA}
C {lab_pin.sym} -20 3120 0 0 {name=l217 lab=SNH}
C {lab_pin.sym} 20 3150 0 0 {name=l218 lab=tailA}
C {lab_pin.sym} 20 3120 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3120 0 0 {name=MKA3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3090 0 0 {name=l220 lab=outA}
C {lab_pin.sym} 480 3120 0 0 {name=l221 lab=outbA}
C {lab_pin.sym} 520 3150 0 0 {name=l222 lab=leftA}
C {lab_pin.sym} 520 3120 0 0 {name=l223 lab=VSS}
T {latch} 610 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3120 0 0 {name=MKA4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3090 0 0 {name=l224 lab=outbA}
C {lab_pin.sym} 980 3120 0 0 {name=l225 lab=outA}
C {lab_pin.sym} 1020 3150 0 0 {name=l226 lab=rightA}
C {lab_pin.sym} 1020 3120 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3120 0 0 {name=MKA5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3150 0 0 {name=l228 lab=outA}
C {lab_pin.sym} 1480 3120 0 0 {name=l229 lab=outbA}
C {lab_pin.sym} 1520 3090 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1520 3120 0 0 {name=l231 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3120 0 0 {name=MKA6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3150 0 0 {name=l232 lab=outbA}
C {lab_pin.sym} 1980 3120 0 0 {name=l233 lab=outA}
C {lab_pin.sym} 2020 3090 0 0 {name=l234 lab=VDD}
C {lab_pin.sym} 2020 3120 0 0 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3120 0 0 {name=MKA7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3150 0 0 {name=l236 lab=outA}
C {lab_pin.sym} 2480 3120 0 0 {name=l237 lab=clock}
C {lab_pin.sym} 2520 3090 0 0 {name=l238 lab=VDD}
C {lab_pin.sym} 2520 3120 0 0 {name=l239 lab=VDD}
T {precharge} 2610 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MKA8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l240 lab=outbA}
C {lab_pin.sym} -20 3380 0 0 {name=l241 lab=clock}
C {lab_pin.sym} 20 3350 0 0 {name=l242 lab=VDD}
C {lab_pin.sym} 20 3380 0 0 {name=l243 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3380 0 0 {name=MKA9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3410 0 0 {name=l244 lab=leftA}
C {lab_pin.sym} 480 3380 0 0 {name=l245 lab=clock}
C {lab_pin.sym} 520 3350 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 520 3380 0 0 {name=l247 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3380 0 0 {name=MKA10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3410 0 0 {name=l248 lab=rightA}
C {lab_pin.sym} 980 3380 0 0 {name=l249 lab=clock}
C {lab_pin.sym} 1020 3350 0 0 {name=l250 lab=VDD}
C {lab_pin.sym} 1020 3380 0 0 {name=l251 lab=VDD}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 3380 0 0 {name=XOA VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1560 3380 0 0 {name=l252 lab=outsideA}
C {lab_pin.sym} 1440 3360 0 0 {name=l253 lab=outA}
C {lab_pin.sym} 1440 3400 0 0 {name=l254 lab=keepA}
T {set-reset latch: holds the decision through the precharge} 1610 3340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 3380 0 0 {name=XLA VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 3380 0 0 {name=l255 lab=keepA}
C {lab_pin.sym} 1940 3360 0 0 {name=l256 lab=outbA}
C {lab_pin.sym} 1940 3400 0 0 {name=l257 lab=outsideA}
T {equal load on both latch nodes} 2110 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3380 0 0 {name=MKB0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3350 0 0 {name=l258 lab=tailB}
C {lab_pin.sym} 2480 3380 0 0 {name=l259 lab=clock}
C {lab_pin.sym} 2520 3410 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 2520 3380 0 0 {name=l261 lab=VSS}
T {StrongARM tail} 2610 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MKB1 w=1u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l262 lab=leftB}
C {lab_pin.sym} -20 3640 0 0 {name=l263 lab=SN}
C {lab_pin.sym} 20 3670 0 0 {name=l264 lab=tailB}
C {lab_pin.sym} 20 3640 0 0 {name=l265 lab=VSS}
T {input pair: small kickback, offset a few mV} 110 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3640 0 0 {name=MKB2 w=1u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3610 0 0 {name=l266 lab=rightB}
C {lab_pin.sym} 480 3640 0 0 {name=l267 lab=SPH}
C {lab_pin.sym} 520 3670 0 0 {name=l268 lab=tailB}
C {lab_pin.sym} 520 3640 0 0 {name=l269 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3640 0 0 {name=MKB3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3610 0 0 {name=l270 lab=outB}
C {lab_pin.sym} 980 3640 0 0 {name=l271 lab=outbB}
C {lab_pin.sym} 1020 3670 0 0 {name=l272 lab=leftB}
C {lab_pin.sym} 1020 3640 0 0 {name=l273 lab=VSS}
T {latch} 1110 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3640 0 0 {name=MKB4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3610 0 0 {name=l274 lab=outbB}
C {lab_pin.sym} 1480 3640 0 0 {name=l275 lab=outB}
C {lab_pin.sym} 1520 3670 0 0 {name=l276 lab=rightB}
C {lab_pin.sym} 1520 3640 0 0 {name=l277 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3640 0 0 {name=MKB5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3670 0 0 {name=l278 lab=outB}
C {lab_pin.sym} 1980 3640 0 0 {name=l279 lab=outbB}
C {lab_pin.sym} 2020 3610 0 0 {name=l280 lab=VDD}
C {lab_pin.sym} 2020 3640 0 0 {name=l281 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3640 0 0 {name=MKB6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 3670 0 0 {name=l282 lab=outbB}
C {lab_pin.sym} 2480 3640 0 0 {name=l283 lab=outB}
C {lab_pin.sym} 2520 3610 0 0 {name=l284 lab=VDD}
C {lab_pin.sym} 2520 3640 0 0 {name=l285 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MKB7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l286 lab=outB}
C {lab_pin.sym} -20 3900 0 0 {name=l287 lab=clock}
C {lab_pin.sym} 20 3870 0 0 {name=l288 lab=VDD}
C {lab_pin.sym} 20 3900 0 0 {name=l289 lab=VDD}
T {precharge} 110 3860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3900 0 0 {name=MKB8 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3930 0 0 {name=l290 lab=outbB}
C {lab_pin.sym} 480 3900 0 0 {name=l291 lab=clock}
C {lab_pin.sym} 520 3870 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 520 3900 0 0 {name=l293 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3900 0 0 {name=MKB9 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3930 0 0 {name=l294 lab=leftB}
C {lab_pin.sym} 980 3900 0 0 {name=l295 lab=clock}
C {lab_pin.sym} 1020 3870 0 0 {name=l296 lab=VDD}
C {lab_pin.sym} 1020 3900 0 0 {name=l297 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3900 0 0 {name=MKB10 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3930 0 0 {name=l298 lab=rightB}
C {lab_pin.sym} 1480 3900 0 0 {name=l299 lab=clock}
C {lab_pin.sym} 1520 3870 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 1520 3900 0 0 {name=l301 lab=VDD}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 3900 0 0 {name=XOB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 3900 0 0 {name=l302 lab=outsideB}
C {lab_pin.sym} 1940 3880 0 0 {name=l303 lab=outB}
C {lab_pin.sym} 1940 3920 0 0 {name=l304 lab=keepB}
T {set-reset latch: holds the decision through the precharge} 2110 3860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2500 3900 0 0 {name=XLB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2560 3900 0 0 {name=l305 lab=keepB}
C {lab_pin.sym} 2440 3880 0 0 {name=l306 lab=outbB}
C {lab_pin.sym} 2440 3920 0 0 {name=l307 lab=outsideB}
T {equal load on both latch nodes} 2610 3860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 4160 0 0 {name=XG22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 4160 0 0 {name=l308 lab=flagclock}
C {lab_pin.sym} -40 4160 0 0 {name=l309 lab=ref1}
T {flag clock on the next REF edge: the set-reset latches hold the last decision} 110 4120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 500 4160 0 0 {name=XG11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 4160 0 0 {name=l310 lab=inside}
C {lab_pin.sym} 440 4140 0 0 {name=l311 lab=outsideA}
C {lab_pin.sym} 440 4180 0 0 {name=l312 lab=outsideB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 4160 0 0 {name=XG12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 4160 0 0 {name=l313 lab=flag}
C {lab_pin.sym} 940 4140 0 0 {name=l314 lab=inside}
C {lab_pin.sym} 940 4180 0 0 {name=l315 lab=winb}
T {sticky: once set, D stays high} 1110 4120 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 4160 0 0 {name=XG13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 4160 0 0 {name=l316 lab=clearb}
C {lab_pin.sym} 1460 4160 0 0 {name=l317 lab=WCLR}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2000 4160 0 0 {name=XG14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2090 4140 0 0 {name=l318 lab=WIN}
C {lab_pin.sym} 2090 4160 0 0 {name=l319 lab=winb}
C {lab_pin.sym} 1910 4140 0 0 {name=l320 lab=flagclock}
C {lab_pin.sym} 1910 4160 0 0 {name=l321 lab=flag}
C {lab_pin.sym} 1910 4180 0 0 {name=l322 lab=clearb}
