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
C {opin.sym} -400 -450 0 0 {name=p6 lab=HACT}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=CLR}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=DZSEL}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=EN}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=VSS}
T {REPLICA OF THE DIVIDER LATENCY} -400 -760 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -700 0 0 {name=xrefin VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -700 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 40 -700 0 0 {name=l12 lab=REFIN}
T {input buffer, matches xfbin} -60 -655 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 -700 0 0 {name=xreplicadelay VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -700 0 0 {name=l13 lab=REFIN}
C {lab_pin.sym} 240 -700 0 0 {name=l14 lab=REPLICA[2]}
T {about 350 ps at typical; gates track the divider over corners} 140 -655 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 450 -700 0 0 {name=xreplica[1:0] VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 410 -700 0 0 {name=l15 lab=REPLICA[2:1]}
C {lab_pin.sym} 490 -700 0 0 {name=l16 lab=REPLICA[1:0]}
T {2 x buf_1, about 55 ps each: trims the replica to the divider latency (bus ranges here and on xreplicadelay)} 390 -655 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -700 0 0 {name=Creplica model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 0 {name=l17 lab=REPLICA[1]}
C {lab_pin.sym} 700 -670 0 0 {name=l18 lab=VSS}
T {fine trim of the replica to the divider latency} 740 -750 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -600 0 0 {name=xfbin VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -600 0 0 {name=l19 lab=FB}
C {lab_pin.sym} 40 -600 0 0 {name=l20 lab=FBB}
T {input buffer, matches xrefin} -60 -555 0 0 0 0.2 0.2 {}
T {TRI-STATE PHASE DETECTOR} -400 -460 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -400 0 0 {name=xflopup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -420 0 0 {name=l21 lab=REPLICA[0]}
C {lab_pin.sym} -90 -400 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -90 -380 0 0 {name=l23 lab=RESETB}
C {lab_pin.sym} 90 -420 0 0 {name=l24 lab=UPRAW}
C {lab_pin.sym} 90 -400 0 0 {name=l25 lab=UPRAWN}
T {kit flop, D tied high} -60 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -400 0 0 {name=xflopdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 210 -420 0 0 {name=l26 lab=FBB}
C {lab_pin.sym} 210 -400 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 210 -380 0 0 {name=l28 lab=RESETB}
C {lab_pin.sym} 390 -420 0 0 {name=l29 lab=DNRAW}
C {lab_pin.sym} 390 -400 0 0 {name=l30 lab=DNRAWN}
T {kit flop, D tied high} 240 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -400 0 0 {name=xboth VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 -420 0 0 {name=l31 lab=UPRAW}
C {lab_pin.sym} 540 -380 0 0 {name=l32 lab=DNRAW}
C {lab_pin.sym} 660 -400 0 0 {name=l33 lab=BOTHN}
T {both set} 540 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 800 -400 0 0 {name=xresetdelay VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 760 -400 0 0 {name=l34 lab=BOTHN}
C {lab_pin.sym} 840 -400 0 0 {name=l35 lab=BOTHND}
T {reset delay: both flops set fully} 740 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 -400 0 0 {name=xenable VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -420 0 0 {name=l36 lab=BOTHND}
C {lab_pin.sym} 940 -380 0 0 {name=l37 lab=ARMED}
C {lab_pin.sym} 1060 -400 0 0 {name=l38 lab=RESETB}
T {held clear until ARMED} 940 -355 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1300 -400 0 0 {name=xarm VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1210 -420 0 0 {name=l200 lab=FBB}
C {lab_pin.sym} 1210 -400 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1210 -380 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 1390 -420 0 0 {name=l203 lab=ARMED}
C {lab_pin.sym} 1390 -400 0 0 {name=l204 lab=ARMEDN}
T {EN low clears it; the first FB edge after EN sets it, so a restart starts from FB} 1240 -355 0 0 0 0.2 0.2 {}
T {QUALIFIERS (UP): DOES UPRAW LEAD DNRAW BY MORE THAN DZ?} 0 -260 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -200 0 0 {name=xhclockup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 -200 0 0 {name=l39 lab=UPRAWN}
C {lab_pin.sym} 40 -200 0 0 {name=l40 lab=UPCKH}
T {DZ_h clock from Q_N: one inverter, about 20 ps ahead of the loaded Q before its MIM} -60 -155 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -200 0 0 {name=Cclockup model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -230 0 0 {name=l41 lab=UPCKH}
C {lab_pin.sym} 150 -170 0 0 {name=l42 lab=VSS}
T {sets DZ_h: delays the clock about 20 ps past Q} 190 -250 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 250 -200 0 0 {name=xqualhup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 -220 0 0 {name=l43 lab=UPCKH}
C {lab_pin.sym} 160 -200 0 0 {name=l44 lab=DNRAWN}
C {lab_pin.sym} 160 -180 0 0 {name=l45 lab=RESETB}
C {lab_pin.sym} 340 -220 0 0 {name=l46 lab=UPH}
C {lab_pin.sym} 340 -200 0 0 {name=l47 lab=UPHN}
T {samples not-DNRAW: set when the error exceeds DZ_h} 190 -155 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 0 0 0 {name=xerrorup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 -20 0 0 {name=l48 lab=UPRAWN}
C {lab_pin.sym} -60 20 0 0 {name=l49 lab=DNRAW}
C {lab_pin.sym} 60 0 0 0 {name=l50 lab=UPERR}
T {UP and not DN: Q_N leads Q, so it cannot glitch at reset} -60 45 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 120 0 0 {name=xfdriveup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 120 0 0 {name=l51 lab=UPRAW}
C {lab_pin.sym} 40 120 0 0 {name=l52 lab=UPRC}
T {drives the RC} -60 165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 120 0 0 {name=Rdelayup w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 90 0 0 {name=l53 lab=UPRC}
C {lab_pin.sym} 200 150 0 0 {name=l54 lab=UPRCD}
T {R well above the driver: DZ_f rests on rppd and MIM, which spread less than gates} 240 70 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 120 0 0 {name=Cdelayup model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l55 lab=UPRCD}
C {lab_pin.sym} 300 150 0 0 {name=l56 lab=VSS}
T {sets DZ_f with the rppd} 340 70 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 240 0 0 {name=xfthresholdup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 240 0 0 {name=l57 lab=UPRCD}
C {lab_pin.sym} 40 240 0 0 {name=l58 lab=UPCKF}
T {threshold on the RC ramp; one gate only, so that the RC and not gates sets DZ_f} -60 285 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 450 240 0 0 {name=xqualfup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 220 0 0 {name=l59 lab=UPCKF}
C {lab_pin.sym} 360 240 0 0 {name=l60 lab=UPERR}
C {lab_pin.sym} 360 260 0 0 {name=l61 lab=RESETB}
C {lab_pin.sym} 540 220 0 0 {name=l62 lab=UPF}
C {lab_pin.sym} 540 240 0 0 {name=l63 lab=UPFN}
T {samples the error: set when it exceeds DZ_f; ERR, not DNRAWN, since the reset may be over} 390 285 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 400 0 0 {name=xselectup VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 380 0 0 {name=l64 lab=UPH}
C {lab_pin.sym} 260 420 0 0 {name=l65 lab=UPF}
C {lab_pin.sym} 260 460 0 0 {name=l66 lab=DZSEL}
C {lab_pin.sym} 340 400 0 0 {name=l67 lab=UP}
T {DZSEL picks DZ_f for the pump; the qualifier pulses are wide, so the mux loses nothing} 240 445 0 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=Cwup m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 370 0 0 {name=l68 lab=UP}
C {lab_pin.sym} 500 430 0 0 {name=l69 lab=VSS}
T {wire estimate} 530 380 0 0 0 0.2 0.2 {}
T {QUALIFIERS (DN): DOES DNRAW LEAD UPRAW BY MORE THAN DZ?} 1400 -260 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -200 0 0 {name=xhclockdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 -200 0 0 {name=l70 lab=DNRAWN}
C {lab_pin.sym} 1440 -200 0 0 {name=l71 lab=DNCKH}
T {DZ_h clock from Q_N: one inverter, about 20 ps ahead of the loaded Q before its MIM} 1340 -155 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 -200 0 0 {name=Cclockdn model=cap_cmim w=2.1e-6 l=2.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -230 0 0 {name=l72 lab=DNCKH}
C {lab_pin.sym} 1550 -170 0 0 {name=l73 lab=VSS}
T {sets DZ_h: delays the clock about 20 ps past Q} 1590 -250 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1650 -200 0 0 {name=xqualhdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1560 -220 0 0 {name=l74 lab=DNCKH}
C {lab_pin.sym} 1560 -200 0 0 {name=l75 lab=UPRAWN}
C {lab_pin.sym} 1560 -180 0 0 {name=l76 lab=RESETB}
C {lab_pin.sym} 1740 -220 0 0 {name=l77 lab=DNH}
C {lab_pin.sym} 1740 -200 0 0 {name=l78 lab=DNHN}
T {samples not-UPRAW: set when the error exceeds DZ_h} 1590 -155 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 0 0 0 {name=xerrordn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1340 -20 0 0 {name=l79 lab=DNRAWN}
C {lab_pin.sym} 1340 20 0 0 {name=l80 lab=UPRAW}
C {lab_pin.sym} 1460 0 0 0 {name=l81 lab=DNERR}
T {DN and not UP: Q_N leads Q, so it cannot glitch at reset} 1340 45 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 120 0 0 {name=xfdrivedn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 120 0 0 {name=l82 lab=DNRAW}
C {lab_pin.sym} 1440 120 0 0 {name=l83 lab=DNRC}
T {drives the RC} 1340 165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 120 0 0 {name=Rdelaydn w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 90 0 0 {name=l84 lab=DNRC}
C {lab_pin.sym} 1600 150 0 0 {name=l85 lab=DNRCD}
T {R well above the driver: DZ_f rests on rppd and MIM, which spread less than gates} 1640 70 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 120 0 0 {name=Cdelaydn model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 90 0 0 {name=l86 lab=DNRCD}
C {lab_pin.sym} 1700 150 0 0 {name=l87 lab=VSS}
T {sets DZ_f with the rppd} 1740 70 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 240 0 0 {name=xfthresholddn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1360 240 0 0 {name=l88 lab=DNRCD}
C {lab_pin.sym} 1440 240 0 0 {name=l89 lab=DNCKF}
T {threshold on the RC ramp; one gate only, so that the RC and not gates sets DZ_f} 1340 285 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1850 240 0 0 {name=xqualfdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1760 220 0 0 {name=l90 lab=DNCKF}
C {lab_pin.sym} 1760 240 0 0 {name=l91 lab=DNERR}
C {lab_pin.sym} 1760 260 0 0 {name=l92 lab=RESETB}
C {lab_pin.sym} 1940 220 0 0 {name=l93 lab=DNF}
C {lab_pin.sym} 1940 240 0 0 {name=l94 lab=DNFN}
T {samples the error: set when it exceeds DZ_f; ERR, not UPRAWN, since the reset may be over} 1790 285 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1700 400 0 0 {name=xselectdn VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1660 380 0 0 {name=l95 lab=DNH}
C {lab_pin.sym} 1660 420 0 0 {name=l96 lab=DNF}
C {lab_pin.sym} 1660 460 0 0 {name=l97 lab=DZSEL}
C {lab_pin.sym} 1740 400 0 0 {name=l98 lab=DN}
T {DZSEL picks DZ_f for the pump; the qualifier pulses are wide, so the mux loses nothing} 1640 445 0 0 0 0.2 0.2 {}
C {capa.sym} 1900 400 0 0 {name=Cwdn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 370 0 0 {name=l99 lab=DN}
C {lab_pin.sym} 1900 430 0 0 {name=l100 lab=VSS}
T {wire estimate} 1930 380 0 0 0 0.2 0.2 {}
T {FLAG: ANY ERROR BEYOND DZ_F, HELD UNTIL CLR} -400 540 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 600 0 0 {name=xflagclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l101 lab=UPF}
C {lab_pin.sym} -60 620 0 0 {name=l102 lab=DNF}
C {lab_pin.sym} 60 600 0 0 {name=l103 lab=FLAGCK}
T {smallest kit cell: logic timing only} -60 645 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 600 0 0 {name=xclear VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 160 600 0 0 {name=l104 lab=CLR}
C {lab_pin.sym} 240 600 0 0 {name=l105 lab=CLRN}
T {smallest kit cell: logic timing only} 140 645 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 450 600 0 0 {name=xflag VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 580 0 0 {name=l106 lab=FLAGCK}
C {lab_pin.sym} 360 600 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 360 620 0 0 {name=l108 lab=CLRN}
C {lab_pin.sym} 540 580 0 0 {name=l109 lab=FLAG}
C {lab_pin.sym} 540 600 0 0 {name=l110 lab=FLAGN}
T {sticky until CLR} 390 645 0 0 0 0.2 0.2 {}
C {capa.sym} 700 600 0 0 {name=Cwflag m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 570 0 0 {name=l111 lab=FLAG}
C {lab_pin.sym} 700 630 0 0 {name=l112 lab=VSS}
T {wire estimate} 730 580 0 0 0 0.2 0.2 {}
T {HACT: ANY ERROR BEYOND DZ_H, HELD UNTIL CLR} -400 740 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 0 800 0 0 {name=xhactclock VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 780 0 0 {name=l205 lab=UPH}
C {lab_pin.sym} -60 820 0 0 {name=l206 lab=DNH}
C {lab_pin.sym} 60 800 0 0 {name=l207 lab=HACTCK}
T {smallest kit cell: logic timing only} -60 845 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 450 800 0 0 {name=xhact VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 780 0 0 {name=l208 lab=HACTCK}
C {lab_pin.sym} 360 800 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 360 820 0 0 {name=l210 lab=CLRN}
C {lab_pin.sym} 540 780 0 0 {name=l211 lab=HACT}
C {lab_pin.sym} 540 800 0 0 {name=l212 lab=HACTN}
T {sticky until CLR} 390 845 0 0 0 0.2 0.2 {}
C {capa.sym} 700 800 0 0 {name=Cwhact m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 770 0 0 {name=l213 lab=HACT}
C {lab_pin.sym} 700 830 0 0 {name=l214 lab=VSS}
T {wire estimate} 730 780 0 0 0 0.2 0.2 {}
