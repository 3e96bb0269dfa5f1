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
T {BIAS: IB MIRRORED TO THE PUMP AND THE BUFFER} -400 -700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mbias l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l11 lab=IB}
C {lab_pin.sym} -20 -600 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 20 -570 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l14 lab=VSS}
T {50 uA diode, twenty 2 um fingers: every mirror uses the same finger} 40 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -600 0 0 {name=Mnpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -630 0 0 {name=l15 lab=NGATE}
C {lab_pin.sym} 230 -600 0 0 {name=l16 lab=ENABLE}
C {lab_pin.sym} 270 -570 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 270 -600 0 0 {name=l18 lab=VSS}
T {mirrors follow ENABLE} 290 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=Mnoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 0 {name=l19 lab=NGATE}
C {lab_pin.sym} 480 -600 0 0 {name=l20 lab=ENABLEN}
C {lab_pin.sym} 520 -570 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 520 -600 0 0 {name=l22 lab=VSS}
T {mirror gate low when off} 540 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -600 0 0 {name=Msink l=1u w=52u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -630 0 0 {name=l23 lab=SINKTOP}
C {lab_pin.sym} 730 -600 0 0 {name=l24 lab=NGATE}
C {lab_pin.sym} 770 -570 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 770 -600 0 0 {name=l26 lab=VSS}
T {x1.3: I_fll 66 uA, one finger below the source's match so that the preset offset centres over corners; about 60 uA at VCTRL 0.25 V} 790 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=Mpref l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=l27 lab=PGATE}
C {lab_pin.sym} 980 -600 0 0 {name=l28 lab=NGATE}
C {lab_pin.sym} 1020 -570 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 -600 0 0 {name=l30 lab=VSS}
T {x0.1: 5 uA to the p diode} 1040 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -600 0 0 {name=Mpdiode l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -570 0 0 {name=l31 lab=PGATE}
C {lab_pin.sym} 1230 -600 0 0 {name=l32 lab=PGATE}
C {lab_pin.sym} 1270 -630 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1270 -600 0 0 {name=l34 lab=VDD}
T {5 uA diode, two 2 um fingers} 1290 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 0 {name=l35 lab=PGATE}
C {lab_pin.sym} 1480 -600 0 0 {name=l36 lab=ENABLE}
C {lab_pin.sym} 1520 -630 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1520 -600 0 0 {name=l38 lab=VDD}
T {p mirror gate high when off} 1540 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=Msource l=1u w=46u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -570 0 0 {name=l39 lab=SOURCETOP}
C {lab_pin.sym} 1730 -600 0 0 {name=l40 lab=PGATE}
C {lab_pin.sym} 1770 -630 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1770 -600 0 0 {name=l42 lab=VDD}
T {x11.5: I_fll 58 uA, matched to the sink; 2.5 uA a finger keeps the saturation voltage near 0.1 V} 1790 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -600 0 0 {name=Mtailn l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l43 lab=TAILN}
C {lab_pin.sym} 1980 -600 0 0 {name=l44 lab=NGATE}
C {lab_pin.sym} 2020 -570 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 2020 -600 0 0 {name=l46 lab=VSS}
T {n pair tail, 2.5 uA a finger} 2040 -650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -600 0 0 {name=Mtailp l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -570 0 0 {name=l47 lab=TAILP}
C {lab_pin.sym} 2230 -600 0 0 {name=l48 lab=PGATE}
C {lab_pin.sym} 2270 -630 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2270 -600 0 0 {name=l50 lab=VDD}
T {p pair tail, 2.5 uA a finger} 2290 -650 0 0 0 0.2 0.2 {}
T {STEERING LOGIC: EACH CURRENT GOES TO VCTRL, TO THE DUMP, OR TO A RAIL} -400 -480 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -400 0 0 {name=xawake VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -400 0 0 {name=l51 lab=SLEEP}
C {lab_pin.sym} 40 -400 0 0 {name=l52 lab=AWAKE}
T {gates of the thick-oxide switches} -60 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -400 0 0 {name=xenn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 -420 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 140 -380 0 0 {name=l224 lab=PRESET}
C {lab_pin.sym} 260 -400 0 0 {name=l54 lab=ENN}
T {PRESET wakes the mirrors on its own: band search presets VCTRL with the pump's EN low} 140 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 -400 0 0 {name=xenable VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 -420 0 0 {name=l55 lab=ENN}
C {lab_pin.sym} 340 -380 0 0 {name=l56 lab=SLEEP}
C {lab_pin.sym} 460 -400 0 0 {name=l57 lab=ENABLE}
T {EN or PRESET, and not SLEEP} 340 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -400 0 0 {name=xenablen VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -400 0 0 {name=l58 lab=ENABLE}
C {lab_pin.sym} 640 -400 0 0 {name=l59 lab=ENABLEN}
T {smallest kit cell: logic timing only} 540 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -400 0 0 {name=xpreset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -420 0 0 {name=l60 lab=PRESET}
C {lab_pin.sym} 740 -380 0 0 {name=l61 lab=ENABLE}
C {lab_pin.sym} 860 -400 0 0 {name=l62 lab=PRESETN}
T {smallest kit cell: logic timing only} 740 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -400 0 0 {name=xpreseton VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 -400 0 0 {name=l63 lab=PRESETN}
C {lab_pin.sym} 1040 -400 0 0 {name=l64 lab=PRESETON}
T {smallest kit cell: logic timing only} 940 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -400 0 0 {name=xrun VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -420 0 0 {name=l65 lab=ENABLEN}
C {lab_pin.sym} 1140 -380 0 0 {name=l66 lab=PRESET}
C {lab_pin.sym} 1260 -400 0 0 {name=l67 lab=RUN}
T {PRESET holds the pump off VCTRL} 1140 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -250 0 0 {name=xupgate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -270 0 0 {name=l68 lab=UP}
C {lab_pin.sym} -60 -230 0 0 {name=l69 lab=RUN}
C {lab_pin.sym} 60 -250 0 0 {name=l70 lab=UPONN}
T {smallest kit cell: logic timing only} -60 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -250 0 0 {name=xupon VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -250 0 0 {name=l71 lab=UPONN}
C {lab_pin.sym} 240 -250 0 0 {name=l72 lab=UPON}
T {sink to VCTRL} 140 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 -250 0 0 {name=xdngate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 -270 0 0 {name=l73 lab=DN}
C {lab_pin.sym} 340 -230 0 0 {name=l74 lab=RUN}
C {lab_pin.sym} 460 -250 0 0 {name=l75 lab=DNONN}
T {source to VCTRL, active low} 340 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -250 0 0 {name=xdnon VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 560 -250 0 0 {name=l76 lab=DNONN}
C {lab_pin.sym} 640 -250 0 0 {name=l77 lab=DNON}
T {smallest kit cell: logic timing only} 540 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 -250 0 0 {name=xneither VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 -270 0 0 {name=l78 lab=UPON}
C {lab_pin.sym} 740 -230 0 0 {name=l79 lab=DNON}
C {lab_pin.sym} 860 -250 0 0 {name=l80 lab=NEITHER}
T {neither pump on} 740 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 -250 0 0 {name=xidle VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -270 0 0 {name=l81 lab=NEITHER}
C {lab_pin.sym} 940 -230 0 0 {name=l82 lab=RUN}
C {lab_pin.sym} 1060 -250 0 0 {name=l83 lab=IDLEN}
T {both currents to the dump, where they cancel; not in preset} 940 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -150 0 0 {name=xidleon VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 960 -150 0 0 {name=l84 lab=IDLEN}
C {lab_pin.sym} 1040 -150 0 0 {name=l85 lab=IDLE}
T {smallest kit cell: logic timing only} 940 -105 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -250 0 0 {name=xsinkwaste VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1140 -270 0 0 {name=l86 lab=DNONN}
C {lab_pin.sym} 1140 -230 0 0 {name=l87 lab=UPON}
C {lab_pin.sym} 1260 -250 0 0 {name=l88 lab=SINKWASTE}
T {DN alone: sink to VDD, so the dump sees no net current} 1140 -205 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 -250 0 0 {name=xsourcewaste VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 -270 0 0 {name=l89 lab=UPON}
C {lab_pin.sym} 1340 -230 0 0 {name=l90 lab=DNONN}
C {lab_pin.sym} 1460 -250 0 0 {name=l91 lab=SOURCEWASTEN}
T {UP alone: source to VSS, active low} 1340 -205 0 0 0 0.2 0.2 {}
T {STEERING SWITCHES (MINIMUM LENGTH: FAST, LITTLE CHARGE)} -400 -130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=Mupon l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l92 lab=SINKON}
C {lab_pin.sym} -20 -50 0 0 {name=l93 lab=UPON}
C {lab_pin.sym} 20 -20 0 0 {name=l94 lab=SINKTOP}
C {lab_pin.sym} 20 -50 0 0 {name=l95 lab=VSS}
T {2u: small drop at 60 uA} 40 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -50 0 0 {name=Mupdump l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -80 0 0 {name=l96 lab=SINKDUMP}
C {lab_pin.sym} 230 -50 0 0 {name=l97 lab=IDLE}
C {lab_pin.sym} 270 -20 0 0 {name=l98 lab=SINKTOP}
C {lab_pin.sym} 270 -50 0 0 {name=l99 lab=VSS}
T {matches Mupon} 290 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=Mupwaste l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l100 lab=SINKSPILL}
C {lab_pin.sym} 480 -50 0 0 {name=l101 lab=SINKWASTE}
C {lab_pin.sym} 520 -20 0 0 {name=l102 lab=SINKTOP}
C {lab_pin.sym} 520 -50 0 0 {name=l103 lab=VSS}
T {third path of the sink; n type like the other two} 540 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -50 0 0 {name=Mdnon l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -20 0 0 {name=l104 lab=SOURCEON}
C {lab_pin.sym} 730 -50 0 0 {name=l105 lab=DNONN}
C {lab_pin.sym} 770 -80 0 0 {name=l106 lab=SOURCETOP}
C {lab_pin.sym} 770 -50 0 0 {name=l107 lab=VDD}
T {twice the n switch for mobility} 790 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=Mdndump l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -20 0 0 {name=l108 lab=SOURCEDUMP}
C {lab_pin.sym} 980 -50 0 0 {name=l109 lab=IDLEN}
C {lab_pin.sym} 1020 -80 0 0 {name=l110 lab=SOURCETOP}
C {lab_pin.sym} 1020 -50 0 0 {name=l111 lab=VDD}
T {matches Mdnon} 1040 -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -50 0 0 {name=Mdnwaste l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -20 0 0 {name=l112 lab=SOURCESPILL}
C {lab_pin.sym} 1230 -50 0 0 {name=l113 lab=SOURCEWASTEN}
C {lab_pin.sym} 1270 -80 0 0 {name=l114 lab=SOURCETOP}
C {lab_pin.sym} 1270 -50 0 0 {name=l115 lab=VDD}
T {third path of the source; p type like the other two} 1290 -100 0 0 0 0.2 0.2 {}
T {THICK-OXIDE CASCODES: FULLY ON AT THE RAIL END, OPEN IN STANDBY; VCTRL TOUCHES ONLY THESE} -400 70 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=Mcasup l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l116 lab=VCTRL}
C {lab_pin.sym} -20 150 0 0 {name=l117 lab=AWAKE}
C {lab_pin.sym} 20 180 0 0 {name=l118 lab=SINKON}
C {lab_pin.sym} 20 150 0 0 {name=l119 lab=VSS}
T {cascode of the sink; source near 0.4 V so its gate drive is large} 40 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 150 0 0 {name=Mcasupdump l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 120 0 0 {name=l120 lab=DUMP}
C {lab_pin.sym} 230 150 0 0 {name=l121 lab=AWAKE}
C {lab_pin.sym} 270 180 0 0 {name=l122 lab=SINKDUMP}
C {lab_pin.sym} 270 150 0 0 {name=l123 lab=VSS}
T {replica of Mcasup: the sink sees one drain voltage in both paths} 290 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=Mcasdn l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 180 0 0 {name=l124 lab=VCTRL}
C {lab_pin.sym} 480 150 0 0 {name=l125 lab=SLEEP}
C {lab_pin.sym} 520 120 0 0 {name=l126 lab=SOURCEON}
C {lab_pin.sym} 520 150 0 0 {name=l127 lab=VDD}
T {cascode of the source; wide: thick-oxide threshold eats headroom} 540 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 150 0 0 {name=Mcasdndump l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 180 0 0 {name=l128 lab=DUMP}
C {lab_pin.sym} 730 150 0 0 {name=l129 lab=SLEEP}
C {lab_pin.sym} 770 120 0 0 {name=l130 lab=SOURCEDUMP}
C {lab_pin.sym} 770 150 0 0 {name=l131 lab=VDD}
T {replica of Mcasdn} 790 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=Mcasupwaste l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 1480 150 0 0 {name=l133 lab=AWAKE}
C {lab_pin.sym} 1520 180 0 0 {name=l134 lab=SINKSPILL}
C {lab_pin.sym} 1520 150 0 0 {name=l135 lab=VSS}
T {replica cascode: the sink drain stays put when it goes to VDD} 1540 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 150 0 0 {name=Mcasdnwaste l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 180 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1730 150 0 0 {name=l137 lab=SLEEP}
C {lab_pin.sym} 1770 120 0 0 {name=l138 lab=SOURCESPILL}
C {lab_pin.sym} 1770 150 0 0 {name=l139 lab=VDD}
T {replica cascode: the source drain stays put when it goes to VSS} 1790 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=Mparksink l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 0 {name=l140 lab=SINKON}
C {lab_pin.sym} 980 150 0 0 {name=l141 lab=AWAKE}
C {lab_pin.sym} 1020 120 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 1020 150 0 0 {name=l143 lab=VDD}
T {standby: source of Mcasup to VDD, so its gate sits VCTRL below its source} 1040 100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 150 0 0 {name=Mparksource l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 120 0 0 {name=l144 lab=SOURCEON}
C {lab_pin.sym} 1230 150 0 0 {name=l145 lab=SLEEP}
C {lab_pin.sym} 1270 180 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1270 150 0 0 {name=l147 lab=VSS}
T {standby: source of Mcasdn to VSS, the same for the p side} 1290 100 0 0 0 0.2 0.2 {}
T {PRESET: TWO PAIRS STEER THE PUMP CURRENTS BY VCTRL - VMID, A TRANSCONDUCTOR INTO THE FILTER} -400 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mpresetsinkplus l=0.26u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l148 lab=PRESETSINKPLUS}
C {lab_pin.sym} -20 340 0 0 {name=l149 lab=SENSE}
C {lab_pin.sym} 20 370 0 0 {name=l150 lab=SINKTOP}
C {lab_pin.sym} 20 340 0 0 {name=l151 lab=VSS}
T {VCTRL above VMID: sink to VCTRL; wide, near weak inversion, so the sink-source mismatch gives the least offset; 0.26 um long for matching} 40 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 340 0 0 {name=Mpresetsinkminus l=0.26u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 310 0 0 {name=l152 lab=PRESETSINKMINUS}
C {lab_pin.sym} 230 340 0 0 {name=l153 lab=VMID}
C {lab_pin.sym} 270 370 0 0 {name=l154 lab=SINKTOP}
C {lab_pin.sym} 270 340 0 0 {name=l155 lab=VSS}
T {matches the plus side} 290 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=Mpresetsinkon l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=l156 lab=SINKON}
C {lab_pin.sym} 480 340 0 0 {name=l157 lab=PRESETON}
C {lab_pin.sym} 520 370 0 0 {name=l158 lab=PRESETSINKPLUS}
C {lab_pin.sym} 520 340 0 0 {name=l159 lab=VSS}
T {switches at the drains: no path from VCTRL to the dump through the pair} 540 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 340 0 0 {name=Mpresetsinkdump l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 310 0 0 {name=l160 lab=SINKDUMP}
C {lab_pin.sym} 730 340 0 0 {name=l161 lab=PRESETON}
C {lab_pin.sym} 770 370 0 0 {name=l162 lab=PRESETSINKMINUS}
C {lab_pin.sym} 770 340 0 0 {name=l163 lab=VSS}
T {matches Mpresetsinkon} 790 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=Mpresetsourceplus l=0.26u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l164 lab=PRESETSOURCEPLUS}
C {lab_pin.sym} 980 340 0 0 {name=l165 lab=SENSE}
C {lab_pin.sym} 1020 310 0 0 {name=l166 lab=SOURCETOP}
C {lab_pin.sym} 1020 340 0 0 {name=l167 lab=SOURCETOP}
T {VCTRL below VMID: source to VCTRL; wide for the same reason} 1040 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 340 0 0 {name=Mpresetsourceminus l=0.26u w=192u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l168 lab=PRESETSOURCEMINUS}
C {lab_pin.sym} 1230 340 0 0 {name=l169 lab=VMID}
C {lab_pin.sym} 1270 310 0 0 {name=l170 lab=SOURCETOP}
C {lab_pin.sym} 1270 340 0 0 {name=l171 lab=SOURCETOP}
T {matches the plus side} 1290 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 340 0 0 {name=Mpresetsourceon l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l172 lab=SOURCEON}
C {lab_pin.sym} 1480 340 0 0 {name=l173 lab=PRESETN}
C {lab_pin.sym} 1520 310 0 0 {name=l174 lab=PRESETSOURCEPLUS}
C {lab_pin.sym} 1520 340 0 0 {name=l175 lab=VDD}
T {twice the n switch for mobility} 1540 290 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 340 0 0 {name=Mpresetsourcedump l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 0 {name=l176 lab=SOURCEDUMP}
C {lab_pin.sym} 1730 340 0 0 {name=l177 lab=PRESETN}
C {lab_pin.sym} 1770 310 0 0 {name=l178 lab=PRESETSOURCEMINUS}
C {lab_pin.sym} 1770 340 0 0 {name=l179 lab=VDD}
T {matches Mpresetsourceon} 1790 290 0 0 0 0.2 0.2 {}
T {DUMP BUFFER: COMPLEMENTARY PAIRS, RAIL TO RAIL; SENSES VCTRL THROUGH A THICK-OXIDE GATE} -400 460 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=Msensen l=0.45u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l180 lab=VCTRL}
C {lab_pin.sym} -20 540 0 0 {name=l181 lab=AWAKE}
C {lab_pin.sym} 20 570 0 0 {name=l182 lab=SENSE}
C {lab_pin.sym} 20 540 0 0 {name=l183 lab=VSS}
T {keeps the thin gates off VCTRL; 30 um so that SENSE settles in tens of ns at mid window, where both gates are weak} 40 490 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 540 0 0 {name=Msensep l=0.45u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 0 {name=l184 lab=VCTRL}
C {lab_pin.sym} 230 540 0 0 {name=l185 lab=SLEEP}
C {lab_pin.sym} 270 510 0 0 {name=l186 lab=SENSE}
C {lab_pin.sym} 270 540 0 0 {name=l187 lab=VDD}
T {conducts at the top of the window} 290 490 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mninplus l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l188 lab=NMIRROR}
C {lab_pin.sym} -20 700 0 0 {name=l189 lab=SENSE}
C {lab_pin.sym} 20 730 0 0 {name=l190 lab=TAILN}
C {lab_pin.sym} 20 700 0 0 {name=l191 lab=VSS}
T {n pair: covers VCTRL above about 0.35 V} 40 650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 700 0 0 {name=Mninminus l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 670 0 0 {name=l192 lab=DUMP}
C {lab_pin.sym} 230 700 0 0 {name=l193 lab=DUMP}
C {lab_pin.sym} 270 730 0 0 {name=l194 lab=TAILN}
C {lab_pin.sym} 270 700 0 0 {name=l195 lab=VSS}
T {unity gain} 290 650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mnloaddiode l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 880 0 0 {name=l196 lab=NMIRROR}
C {lab_pin.sym} -20 850 0 0 {name=l197 lab=NMIRROR}
C {lab_pin.sym} 20 820 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 20 850 0 0 {name=l199 lab=VDD}
T {mirror load of the n pair} 40 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 850 0 0 {name=Mnload l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 880 0 0 {name=l200 lab=DUMP}
C {lab_pin.sym} 230 850 0 0 {name=l201 lab=NMIRROR}
C {lab_pin.sym} 270 820 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 270 850 0 0 {name=l203 lab=VDD}
T {mirror output onto the dump} 290 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=Mpinplus l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l204 lab=PMIRROR}
C {lab_pin.sym} 580 700 0 0 {name=l205 lab=SENSE}
C {lab_pin.sym} 620 670 0 0 {name=l206 lab=TAILP}
C {lab_pin.sym} 620 700 0 0 {name=l207 lab=TAILP}
T {p pair: covers VCTRL below about 0.7 V} 640 650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 700 0 0 {name=Mpinminus l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 730 0 0 {name=l208 lab=DUMP}
C {lab_pin.sym} 830 700 0 0 {name=l209 lab=DUMP}
C {lab_pin.sym} 870 670 0 0 {name=l210 lab=TAILP}
C {lab_pin.sym} 870 700 0 0 {name=l211 lab=TAILP}
T {unity gain} 890 650 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=Mploaddiode l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 0 {name=l212 lab=PMIRROR}
C {lab_pin.sym} 580 850 0 0 {name=l213 lab=PMIRROR}
C {lab_pin.sym} 620 880 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 620 850 0 0 {name=l215 lab=VSS}
T {mirror load of the p pair} 640 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 850 0 0 {name=Mpload l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 820 0 0 {name=l216 lab=DUMP}
C {lab_pin.sym} 830 850 0 0 {name=l217 lab=PMIRROR}
C {lab_pin.sym} 870 880 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 870 850 0 0 {name=l219 lab=VSS}
T {mirror output onto the dump} 890 800 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 700 0 0 {name=Cdump model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l220 lab=DUMP}
C {lab_pin.sym} 1100 730 0 0 {name=l221 lab=VSS}
T {dominant pole of the buffer; takes the switching charge} 1140 650 0 0 0 0.2 0.2 {}
C {capa.sym} 1300 700 0 0 {name=Cwvctrl m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 670 0 0 {name=l222 lab=VCTRL}
C {lab_pin.sym} 1300 730 0 0 {name=l223 lab=VSS}
T {wire estimate} 1330 680 0 0 0 0.2 0.2 {}
