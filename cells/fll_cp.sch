v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -870 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 -840 0 0 {name=p3 lab=PRESET}
C {ipin.sym} -400 -810 0 0 {name=p4 lab=VMID}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=VCTRL}
C {ipin.sym} -400 -750 0 0 {name=p6 lab=SLEEP}
C {ipin.sym} -400 -720 0 0 {name=p7 lab=EN}
C {iopin.sym} -400 -690 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -660 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -630 0 0 {name=p10 lab=VSS}
T {BIAS} -400 -600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mbias l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l11 lab=IB}
C {lab_pin.sym} -20 -500 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 20 -470 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 -500 0 0 {name=l14 lab=VSS}
T {50 uA diode, long for matching} 40 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=Msink l=1u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 0 {name=l15 lab=SINKTOP}
C {lab_pin.sym} 180 -500 0 0 {name=l16 lab=NGATE}
C {lab_pin.sym} 220 -470 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 220 -500 0 0 {name=l18 lab=VSS}
T {x1.35: 60 uA at the low drain voltage} 240 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=Mpref l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l19 lab=PGATE}
C {lab_pin.sym} 380 -500 0 0 {name=l20 lab=NGATE}
C {lab_pin.sym} 420 -470 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -500 0 0 {name=l22 lab=VSS}
T {x0.6: 30 uA to the p diode} 440 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=Mpdiode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l23 lab=PGATE}
C {lab_pin.sym} 580 -500 0 0 {name=l24 lab=PGATE}
C {lab_pin.sym} 620 -530 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l26 lab=VDD}
T {30 uA diode} 640 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=Msource l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 0 {name=l27 lab=SOURCETOP}
C {lab_pin.sym} 780 -500 0 0 {name=l28 lab=PGATE}
C {lab_pin.sym} 820 -530 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 820 -500 0 0 {name=l30 lab=VDD}
T {x2: I_fll 60 uA} 840 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=Mnpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l31 lab=NGATE}
C {lab_pin.sym} 980 -500 0 0 {name=l32 lab=ENABLE}
C {lab_pin.sym} 1020 -470 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 1020 -500 0 0 {name=l34 lab=VSS}
T {pump mirrors follow ENABLE} 1040 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=Mnoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l35 lab=NGATE}
C {lab_pin.sym} 1180 -500 0 0 {name=l36 lab=ENABLEN}
C {lab_pin.sym} 1220 -470 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1220 -500 0 0 {name=l38 lab=VSS}
T {mirror gate low when off} 1240 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 0 {name=l39 lab=PGATE}
C {lab_pin.sym} 1380 -500 0 0 {name=l40 lab=ENABLE}
C {lab_pin.sym} 1420 -530 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1420 -500 0 0 {name=l42 lab=VDD}
T {p mirror gate high when off} 1440 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=Mbuffer l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l43 lab=BUFTAILREF}
C {lab_pin.sym} 1580 -500 0 0 {name=l44 lab=IB}
C {lab_pin.sym} 1620 -470 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 -500 0 0 {name=l46 lab=VSS}
T {x0.2: 10 uA, on in standby} 1640 -550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=Mbufdiode l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 0 {name=l47 lab=BUFTAILREF}
C {lab_pin.sym} 1780 -500 0 0 {name=l48 lab=BUFTAILREF}
C {lab_pin.sym} 1820 -530 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1820 -500 0 0 {name=l50 lab=VDD}
T {10 uA diode} 1840 -550 0 0 0 0.2 0.2 {}
T {STEERING LOGIC} -400 -380 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xawake VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l51 lab=SLEEP}
C {lab_pin.sym} 40 -300 0 0 {name=l52 lab=AWAKE}
T {} -60 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -300 0 0 {name=xenn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -300 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 240 -300 0 0 {name=l54 lab=ENN}
T {} 140 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 -300 0 0 {name=xenable VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 -320 0 0 {name=l55 lab=ENN}
C {lab_pin.sym} 340 -280 0 0 {name=l56 lab=SLEEP}
C {lab_pin.sym} 460 -300 0 0 {name=l57 lab=ENABLE}
T {EN and not SLEEP} 340 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -300 0 0 {name=xenablen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -300 0 0 {name=l58 lab=ENABLE}
C {lab_pin.sym} 640 -300 0 0 {name=l59 lab=ENABLEN}
T {} 540 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -300 0 0 {name=xupoff VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -320 0 0 {name=l60 lab=UP}
C {lab_pin.sym} 740 -280 0 0 {name=l61 lab=ENABLE}
C {lab_pin.sym} 860 -300 0 0 {name=l62 lab=UPDUMP}
T {sink to the dump} 740 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -300 0 0 {name=xupon VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -320 0 0 {name=l63 lab=UPDUMP}
C {lab_pin.sym} 940 -280 0 0 {name=l64 lab=AWAKE}
C {lab_pin.sym} 1060 -300 0 0 {name=l65 lab=UPON}
T {sink to VCTRL; both on in standby} 940 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 -300 0 0 {name=xdnoff VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -320 0 0 {name=l66 lab=DN}
C {lab_pin.sym} 1140 -280 0 0 {name=l67 lab=ENABLE}
C {lab_pin.sym} 1260 -300 0 0 {name=l68 lab=DNONN}
T {} 1140 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -300 0 0 {name=xdnon VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -300 0 0 {name=l69 lab=DNONN}
C {lab_pin.sym} 1440 -300 0 0 {name=l70 lab=DNON}
T {} 1340 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -300 0 0 {name=xdnsw VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 -320 0 0 {name=l71 lab=DNON}
C {lab_pin.sym} 1540 -280 0 0 {name=l72 lab=SLEEP}
C {lab_pin.sym} 1660 -300 0 0 {name=l73 lab=DNONGATE}
T {source to VCTRL, active low} 1540 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1800 -300 0 0 {name=xdndump VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 -320 0 0 {name=l74 lab=DNONN}
C {lab_pin.sym} 1740 -280 0 0 {name=l75 lab=SLEEP}
C {lab_pin.sym} 1860 -300 0 0 {name=l76 lab=DNDUMPGATE}
T {source to the dump, active low} 1740 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 -300 0 0 {name=xpreset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1940 -320 0 0 {name=l77 lab=PRESET}
C {lab_pin.sym} 1940 -280 0 0 {name=l78 lab=AWAKE}
C {lab_pin.sym} 2060 -300 0 0 {name=l79 lab=PRESETN}
T {preset only when awake} 1940 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 -300 0 0 {name=xpreseton VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2160 -300 0 0 {name=l80 lab=PRESETN}
C {lab_pin.sym} 2240 -300 0 0 {name=l81 lab=PRESETON}
T {} 2140 -255 0 0 0 0.2 0.2 {}
T {SWITCHES} -400 -180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mupon l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l82 lab=SINKINNER}
C {lab_pin.sym} -20 -100 0 0 {name=l83 lab=UPON}
C {lab_pin.sym} 20 -70 0 0 {name=l84 lab=SINKTOP}
C {lab_pin.sym} 20 -100 0 0 {name=l85 lab=VSS}
T {minimum length: fast, little charge} 40 -150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mupdump l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l86 lab=DUMP}
C {lab_pin.sym} 180 -100 0 0 {name=l87 lab=UPDUMP}
C {lab_pin.sym} 220 -70 0 0 {name=l88 lab=SINKTOP}
C {lab_pin.sym} 220 -100 0 0 {name=l89 lab=VSS}
T {matches Mupon} 240 -150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mdnon l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l90 lab=SOURCEINNER}
C {lab_pin.sym} 380 -100 0 0 {name=l91 lab=DNONGATE}
C {lab_pin.sym} 420 -130 0 0 {name=l92 lab=SOURCETOP}
C {lab_pin.sym} 420 -100 0 0 {name=l93 lab=VDD}
T {twice the n switch for mobility} 440 -150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mdndump l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l94 lab=DUMP}
C {lab_pin.sym} 580 -100 0 0 {name=l95 lab=DNDUMPGATE}
C {lab_pin.sym} 620 -130 0 0 {name=l96 lab=SOURCETOP}
C {lab_pin.sym} 620 -100 0 0 {name=l97 lab=VDD}
T {matches Mdnon} 640 -150 0 0 0 0.2 0.2 {}
T {STANDBY ISOLATION (THICK OXIDE)} -400 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Misosink l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l98 lab=VCTRL}
C {lab_pin.sym} -20 100 0 0 {name=l99 lab=AWAKE}
C {lab_pin.sym} 20 130 0 0 {name=l100 lab=SINKINNER}
C {lab_pin.sym} 20 100 0 0 {name=l101 lab=VSS}
T {cascode and isolation; wide for 60 uA at VCTRL 0.25 V} 40 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=Misosource l=0.45u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l102 lab=VCTRL}
C {lab_pin.sym} 180 100 0 0 {name=l103 lab=SLEEP}
C {lab_pin.sym} 220 70 0 0 {name=l104 lab=SOURCEINNER}
C {lab_pin.sym} 220 100 0 0 {name=l105 lab=VDD}
T {wide: thick-oxide threshold eats headroom} 240 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=Misopresetn l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l106 lab=VCTRL}
C {lab_pin.sym} 380 100 0 0 {name=l107 lab=AWAKE}
C {lab_pin.sym} 420 130 0 0 {name=l108 lab=PRESETINNER}
C {lab_pin.sym} 420 100 0 0 {name=l109 lab=VSS}
T {wide: conducts near VMID with 1.2 V gate drive} 440 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=Misopresetp l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l110 lab=VCTRL}
C {lab_pin.sym} 580 100 0 0 {name=l111 lab=SLEEP}
C {lab_pin.sym} 620 70 0 0 {name=l112 lab=PRESETINNER}
C {lab_pin.sym} 620 100 0 0 {name=l113 lab=VDD}
T {upper half of the window} 640 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mpresetn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l114 lab=PRESETINNER}
C {lab_pin.sym} 780 100 0 0 {name=l115 lab=PRESETON}
C {lab_pin.sym} 820 130 0 0 {name=l116 lab=VMID}
C {lab_pin.sym} 820 100 0 0 {name=l117 lab=VSS}
T {preset switch} 840 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=Mpresetp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l118 lab=PRESETINNER}
C {lab_pin.sym} 980 100 0 0 {name=l119 lab=PRESETN}
C {lab_pin.sym} 1020 70 0 0 {name=l120 lab=VMID}
C {lab_pin.sym} 1020 100 0 0 {name=l121 lab=VDD}
T {preset switch} 1040 50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Mholdpreset l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l122 lab=PRESETINNER}
C {lab_pin.sym} 1180 100 0 0 {name=l123 lab=SLEEP}
C {lab_pin.sym} 1220 130 0 0 {name=l124 lab=DUMP}
C {lab_pin.sym} 1220 100 0 0 {name=l125 lab=VSS}
T {holds the preset inner node at VCTRL} 1240 50 0 0 0 0.2 0.2 {}
T {DUMP BUFFER} -400 220 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mtail l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l126 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l127 lab=BUFTAILREF}
C {lab_pin.sym} 20 270 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l129 lab=VDD}
T {20 uA tail} 40 250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Minplus l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l130 lab=MIRROR}
C {lab_pin.sym} 180 300 0 0 {name=l131 lab=VCTRL}
C {lab_pin.sym} 220 270 0 0 {name=l132 lab=TAIL}
C {lab_pin.sym} 220 300 0 0 {name=l133 lab=TAIL}
T {wide p pair in weak inversion: most headroom} 240 250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Minminus l=0.5u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l134 lab=DUMP}
C {lab_pin.sym} 380 300 0 0 {name=l135 lab=DUMP}
C {lab_pin.sym} 420 270 0 0 {name=l136 lab=TAIL}
C {lab_pin.sym} 420 300 0 0 {name=l137 lab=TAIL}
T {unity gain} 440 250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=Mloaddiode l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l138 lab=MIRROR}
C {lab_pin.sym} 180 450 0 0 {name=l139 lab=MIRROR}
C {lab_pin.sym} 220 480 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 220 450 0 0 {name=l141 lab=VSS}
T {mirror load} 240 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=Mload l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l142 lab=DUMP}
C {lab_pin.sym} 380 450 0 0 {name=l143 lab=MIRROR}
C {lab_pin.sym} 420 480 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 420 450 0 0 {name=l145 lab=VSS}
T {mirror load} 440 400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=Cdump model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l146 lab=DUMP}
C {lab_pin.sym} 600 430 0 0 {name=l147 lab=VSS}
T {0.6 pF: takes the 60 uA of one pulse with a few mV} 640 350 0 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=Cwvctrl m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l148 lab=VCTRL}
C {lab_pin.sym} 800 430 0 0 {name=l149 lab=VSS}
T {wire estimate} 830 380 0 0 0 0.2 0.2 {}
