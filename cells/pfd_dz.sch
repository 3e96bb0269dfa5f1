v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=FB}
C {opin.sym} -400 -540 0 0 {name=p3 lab=UP}
C {opin.sym} -400 -510 0 0 {name=p4 lab=DN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=FLAG}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=CLR}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=DZSEL}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=EN}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VSS}
T {REPLICA OF THE DIVIDER LATENCY} -400 -700 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -600 0 0 {name=xrefin VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -600 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 40 -600 0 0 {name=l12 lab=REPLICA[4]}
T {input buffer, matches xfbin} -60 -555 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 250 -600 0 0 {name=xreplica[3:0] VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -600 0 0 {name=l13 lab=REPLICA[4:1]}
C {lab_pin.sym} 290 -600 0 0 {name=l14 lab=REPLICA[3:0]}
T {4 x buf_1, about 56 ps each at typical; set the length in the bus ranges here and on xrefin} 190 -555 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -450 0 0 {name=xfbin VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -450 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 40 -450 0 0 {name=l16 lab=FBB}
T {input buffer, matches xrefin} -60 -405 0 0 0 0.2 0.2 {}
T {PHASE DETECTOR} -400 -350 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -300 0 0 {name=xflopup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -320 0 0 {name=l17 lab=REPLICA[0]}
C {lab_pin.sym} -90 -300 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -90 -280 0 0 {name=l19 lab=RESETB}
C {lab_pin.sym} 90 -320 0 0 {name=l20 lab=UPRAW}
C {lab_pin.sym} 90 -300 0 0 {name=l21 lab=UPRAWN}
T {kit flop, D tied high} -60 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -300 0 0 {name=xflopdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -320 0 0 {name=l22 lab=FBB}
C {lab_pin.sym} 210 -300 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 210 -280 0 0 {name=l24 lab=RESETB}
C {lab_pin.sym} 390 -320 0 0 {name=l25 lab=DNRAW}
C {lab_pin.sym} 390 -300 0 0 {name=l26 lab=DNRAWN}
T {kit flop, D tied high} 240 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -300 0 0 {name=xboth VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -320 0 0 {name=l27 lab=UPRAW}
C {lab_pin.sym} 540 -280 0 0 {name=l28 lab=DNRAW}
C {lab_pin.sym} 660 -300 0 0 {name=l29 lab=BOTHN}
T {both set} 540 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 -300 0 0 {name=xresetdelay VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 -300 0 0 {name=l30 lab=BOTHN}
C {lab_pin.sym} 840 -300 0 0 {name=l31 lab=BOTHND}
T {reset delay: both flops clear fully} 740 -255 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 -300 0 0 {name=xenable VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -320 0 0 {name=l32 lab=BOTHND}
C {lab_pin.sym} 940 -280 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 1060 -300 0 0 {name=l34 lab=RESETB}
T {EN low holds both flops clear} 940 -255 0 0 0 0.2 0.2 {}
T {ERROR PULSES, WIDENED} -400 -180 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -120 0 0 {name=xwidendn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -120 0 0 {name=l35 lab=DNRAW}
C {lab_pin.sym} 40 -120 0 0 {name=l36 lab=DNWIDE1}
T {widening: DN edge seen about 130 ps late} -60 -75 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 -120 0 0 {name=xwidendn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -120 0 0 {name=l37 lab=DNWIDE1}
C {lab_pin.sym} 240 -120 0 0 {name=l38 lab=DNWIDE}
T {widening, second stage} 140 -75 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -20 0 0 {name=xtrimdn0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -20 0 0 {name=l39 lab=DNWIDE1}
C {lab_pin.sym} 240 -20 0 0 {name=l40 lab=DNTRIM0}
T {trim load: sets DZ_h} 140 25 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 450 -120 0 0 {name=xerrorup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 390 -140 0 0 {name=l41 lab=UPRAWN}
C {lab_pin.sym} 390 -100 0 0 {name=l42 lab=DNWIDE}
C {lab_pin.sym} 510 -120 0 0 {name=l43 lab=UPERR}
T {UP and not DN; Q_N leads Q, so no glitch at reset} 390 -75 0 0 0 0.2 0.2 {}
T {DEAD ZONE H (UP)} 0 60 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 120 0 0 {name=xhdelayup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 120 0 0 {name=l44 lab=UPERR}
C {lab_pin.sym} 40 120 0 0 {name=l45 lab=UPERRD}
T {DZ_h delay: widening plus DZ_h} -60 165 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 120 0 0 {name=xhup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 100 0 0 {name=l46 lab=UPERR}
C {lab_pin.sym} 140 140 0 0 {name=l47 lab=UPERRD}
C {lab_pin.sym} 260 120 0 0 {name=l48 lab=UPHN}
T {delay-and: error beyond DZ_h} 140 165 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 120 0 0 {name=xhbufup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 120 0 0 {name=l49 lab=UPHN}
C {lab_pin.sym} 440 120 0 0 {name=l50 lab=UPH}
T {} 340 165 0 0 0 0.2 0.2 {}
T {DEAD ZONE F (UP)} 0 200 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=xfdriveup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 260 0 0 {name=l51 lab=UPHN}
C {lab_pin.sym} 40 260 0 0 {name=l52 lab=UPRC}
T {drives the RC} -60 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=xrfup w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l53 lab=UPRC}
C {lab_pin.sym} 200 290 0 0 {name=l54 lab=UPRCD}
T {RC sets DZ_f; rppd and MIM spread less than gates} 240 210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=xcfup model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l55 lab=UPRCD}
C {lab_pin.sym} 300 290 0 0 {name=l56 lab=VSS}
T {} 340 210 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 380 0 0 {name=xfsharpup1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 380 0 0 {name=l57 lab=UPRCD}
C {lab_pin.sym} 40 380 0 0 {name=l58 lab=UPFDN1}
T {threshold on the RC ramp} -60 425 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 380 0 0 {name=xfsharpup2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 380 0 0 {name=l59 lab=UPFDN1}
C {lab_pin.sym} 240 380 0 0 {name=l60 lab=UPFD1}
T {sharpens} 140 425 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 380 0 0 {name=xfsharpup3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 380 0 0 {name=l61 lab=UPFD1}
C {lab_pin.sym} 440 380 0 0 {name=l62 lab=UPFDN}
T {sharpens} 340 425 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 380 0 0 {name=xfup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 360 0 0 {name=l63 lab=UPHN}
C {lab_pin.sym} 540 400 0 0 {name=l64 lab=UPFDN}
C {lab_pin.sym} 660 380 0 0 {name=l65 lab=UPF}
T {delay-and: error beyond DZ_f} 540 425 0 0 0 0.2 0.2 {}
T {SELECT (UP)} 0 460 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 520 0 0 {name=xselhup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 500 0 0 {name=l66 lab=UPH}
C {lab_pin.sym} -60 540 0 0 {name=l67 lab=DZSELN}
C {lab_pin.sym} 60 520 0 0 {name=l68 lab=UPSELH}
T {} -60 565 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 520 0 0 {name=xselfup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 140 500 0 0 {name=l69 lab=UPF}
C {lab_pin.sym} 140 540 0 0 {name=l70 lab=DZSELB}
C {lab_pin.sym} 260 520 0 0 {name=l71 lab=UPSELF}
T {} 140 565 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 520 0 0 {name=xoutup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 500 0 0 {name=l72 lab=UPSELH}
C {lab_pin.sym} 340 540 0 0 {name=l73 lab=UPSELF}
C {lab_pin.sym} 460 520 0 0 {name=l74 lab=UP}
T {drives the pump switch gates} 340 565 0 0 0 0.2 0.2 {}
C {capa.sym} 600 520 0 0 {name=Cwup m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 490 0 0 {name=l75 lab=UP}
C {lab_pin.sym} 600 550 0 0 {name=l76 lab=VSS}
T {wire estimate} 630 500 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 -120 0 0 {name=xwidenup1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 -120 0 0 {name=l77 lab=UPRAW}
C {lab_pin.sym} 1340 -120 0 0 {name=l78 lab=UPWIDE1}
T {widening: UP edge seen about 130 ps late} 1240 -75 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 -120 0 0 {name=xwidenup2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -120 0 0 {name=l79 lab=UPWIDE1}
C {lab_pin.sym} 1540 -120 0 0 {name=l80 lab=UPWIDE}
T {widening, second stage} 1440 -75 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -20 0 0 {name=xtrimup0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 -20 0 0 {name=l81 lab=UPWIDE1}
C {lab_pin.sym} 1540 -20 0 0 {name=l82 lab=UPTRIM0}
T {trim load: sets DZ_h} 1440 25 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1750 -120 0 0 {name=xerrordn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1690 -140 0 0 {name=l83 lab=DNRAWN}
C {lab_pin.sym} 1690 -100 0 0 {name=l84 lab=UPWIDE}
C {lab_pin.sym} 1810 -120 0 0 {name=l85 lab=DNERR}
T {DN and not UP; Q_N leads Q, so no glitch at reset} 1690 -75 0 0 0 0.2 0.2 {}
T {DEAD ZONE H (DN)} 1300 60 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 120 0 0 {name=xhdelaydn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 120 0 0 {name=l86 lab=DNERR}
C {lab_pin.sym} 1340 120 0 0 {name=l87 lab=DNERRD}
T {DZ_h delay: widening plus DZ_h} 1240 165 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 120 0 0 {name=xhdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 100 0 0 {name=l88 lab=DNERR}
C {lab_pin.sym} 1440 140 0 0 {name=l89 lab=DNERRD}
C {lab_pin.sym} 1560 120 0 0 {name=l90 lab=DNHN}
T {delay-and: error beyond DZ_h} 1440 165 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 120 0 0 {name=xhbufdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 120 0 0 {name=l91 lab=DNHN}
C {lab_pin.sym} 1740 120 0 0 {name=l92 lab=DNH}
T {} 1640 165 0 0 0 0.2 0.2 {}
T {DEAD ZONE F (DN)} 1300 200 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 260 0 0 {name=xfdrivedn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 260 0 0 {name=l93 lab=DNHN}
C {lab_pin.sym} 1340 260 0 0 {name=l94 lab=DNRC}
T {drives the RC} 1240 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=xrfdn w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l95 lab=DNRC}
C {lab_pin.sym} 1500 290 0 0 {name=l96 lab=DNRCD}
T {RC sets DZ_f; rppd and MIM spread less than gates} 1540 210 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=xcfdn model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l97 lab=DNRCD}
C {lab_pin.sym} 1600 290 0 0 {name=l98 lab=VSS}
T {} 1640 210 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 380 0 0 {name=xfsharpdn1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 380 0 0 {name=l99 lab=DNRCD}
C {lab_pin.sym} 1340 380 0 0 {name=l100 lab=DNFDN1}
T {threshold on the RC ramp} 1240 425 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 380 0 0 {name=xfsharpdn2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1460 380 0 0 {name=l101 lab=DNFDN1}
C {lab_pin.sym} 1540 380 0 0 {name=l102 lab=DNFD1}
T {sharpens} 1440 425 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 380 0 0 {name=xfsharpdn3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 380 0 0 {name=l103 lab=DNFD1}
C {lab_pin.sym} 1740 380 0 0 {name=l104 lab=DNFDN}
T {sharpens} 1640 425 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1900 380 0 0 {name=xfdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1840 360 0 0 {name=l105 lab=DNHN}
C {lab_pin.sym} 1840 400 0 0 {name=l106 lab=DNFDN}
C {lab_pin.sym} 1960 380 0 0 {name=l107 lab=DNF}
T {delay-and: error beyond DZ_f} 1840 425 0 0 0 0.2 0.2 {}
T {SELECT (DN)} 1300 460 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1300 520 0 0 {name=xselhdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 500 0 0 {name=l108 lab=DNH}
C {lab_pin.sym} 1240 540 0 0 {name=l109 lab=DZSELN}
C {lab_pin.sym} 1360 520 0 0 {name=l110 lab=DNSELH}
T {} 1240 565 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 520 0 0 {name=xselfdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1440 500 0 0 {name=l111 lab=DNF}
C {lab_pin.sym} 1440 540 0 0 {name=l112 lab=DZSELB}
C {lab_pin.sym} 1560 520 0 0 {name=l113 lab=DNSELF}
T {} 1440 565 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1700 520 0 0 {name=xoutdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1640 500 0 0 {name=l114 lab=DNSELH}
C {lab_pin.sym} 1640 540 0 0 {name=l115 lab=DNSELF}
C {lab_pin.sym} 1760 520 0 0 {name=l116 lab=DN}
T {drives the pump switch gates} 1640 565 0 0 0 0.2 0.2 {}
C {capa.sym} 1900 520 0 0 {name=Cwdn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 490 0 0 {name=l117 lab=DN}
C {lab_pin.sym} 1900 550 0 0 {name=l118 lab=VSS}
T {wire estimate} 1930 500 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 520 0 0 {name=xdzseln VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2560 520 0 0 {name=l119 lab=DZSEL}
C {lab_pin.sym} 2640 520 0 0 {name=l120 lab=DZSELN}
T {} 2540 565 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2800 520 0 0 {name=xdzselb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2760 520 0 0 {name=l121 lab=DZSELN}
C {lab_pin.sym} 2840 520 0 0 {name=l122 lab=DZSELB}
T {DZSEL seen through one cell, as the other leg} 2740 565 0 0 0 0.2 0.2 {}
T {FLAG} -400 640 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 700 0 0 {name=xflagclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 680 0 0 {name=l123 lab=UPF}
C {lab_pin.sym} -60 720 0 0 {name=l124 lab=DNF}
C {lab_pin.sym} 60 700 0 0 {name=l125 lab=FLAGCK}
T {rises at the end of an error beyond DZ_f} -60 745 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 700 0 0 {name=xclear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 700 0 0 {name=l126 lab=CLR}
C {lab_pin.sym} 240 700 0 0 {name=l127 lab=CLRN}
T {} 140 745 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 450 700 0 0 {name=xflag VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 680 0 0 {name=l128 lab=FLAGCK}
C {lab_pin.sym} 360 700 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 360 720 0 0 {name=l130 lab=CLRN}
C {lab_pin.sym} 540 680 0 0 {name=l131 lab=FLAG}
C {lab_pin.sym} 540 700 0 0 {name=l132 lab=FLAGN}
T {sticky until CLR} 390 745 0 0 0 0.2 0.2 {}
C {capa.sym} 700 700 0 0 {name=Cwflag m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 670 0 0 {name=l133 lab=FLAG}
C {lab_pin.sym} 700 730 0 0 {name=l134 lab=VSS}
T {wire estimate} 730 680 0 0 0 0.2 0.2 {}
