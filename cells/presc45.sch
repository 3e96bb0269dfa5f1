v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=MC}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=RSTN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VCC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=VSS}
T {BIAS, REFERENCE, ENABLE} -60 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Qdiode model=npn13G2 spiceprefix=X Nx=1}
T {unit 50 uA; IB pin 0.67-0.83 V} 30 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=emitter_diode}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -300 0 0 {name=Rdiode w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 mV degeneration for matching} 450 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=emitter_diode}
C {lab_pin.sym} 420 -270 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=Mbias_off l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN low: bias line to VSS, every tail off} 870 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 -330 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 820 -300 0 0 {name=l8 lab=enable_bar}
C {lab_pin.sym} 860 -270 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 860 -300 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -70 0 0 {name=Menable_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN inverter} 30 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -40 0 1 {name=l11 lab=enable_bar}
C {lab_pin.sym} -20 -70 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 20 -100 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -70 0 0 {name=Menable_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN inverter} 450 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -100 0 1 {name=l15 lab=enable_bar}
C {lab_pin.sym} 400 -70 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 440 -40 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 440 -70 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 840 -70 0 0 {name=Rreference w=0.5e-6 l=3.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.5 x load at 50 uA: half swing} 870 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 -100 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 840 -40 0 1 {name=l20 lab=reference}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=Rprotect_reference w=0.5e-6 l=54.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {keeps sink V_CE under 1.5 V} 30 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 130 0 1 {name=l21 lab=reference}
C {lab_pin.sym} 0 190 0 1 {name=l22 lab=sink_reference}
C {sg13g2_pr/npn13G2.sym} 420 160 0 0 {name=Qsink_reference model=npn13G2 spiceprefix=X Nx=1}
T {50 uA} 450 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 130 0 1 {name=l23 lab=sink_reference}
C {lab_pin.sym} 400 160 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 440 190 0 1 {name=l25 lab=emitter_reference}
C {lab_pin.sym} 440 160 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=Remitter_reference w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 870 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 130 0 1 {name=l27 lab=emitter_reference}
C {lab_pin.sym} 840 190 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 390 0 0 {name=Creference model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
T {holds reference against kick-back} 30 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 360 0 1 {name=l29 lab=reference}
C {lab_pin.sym} 0 420 0 1 {name=l30 lab=VCC}
C {sg13g2_pr/rppd.sym} 420 390 0 0 {name=Rinput_bias w=0.5e-6 l=13.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {7 k x 50 uA: follower bases 0.35 V below VCC} 450 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 360 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 420 420 0 1 {name=l32 lab=input_bias}
C {sg13g2_pr/rppd.sym} 840 390 0 0 {name=Rprotect_input_bias w=0.5e-6 l=46.44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {keeps sink V_CE under 1.5 V} 870 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 360 0 1 {name=l33 lab=input_bias}
C {lab_pin.sym} 840 420 0 1 {name=l34 lab=sink_input_bias}
C {sg13g2_pr/npn13G2.sym} 0 620 0 0 {name=Qsink_input_bias model=npn13G2 spiceprefix=X Nx=1}
T {50 uA} 30 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=sink_input_bias}
C {lab_pin.sym} -20 620 0 0 {name=l36 lab=IB}
C {lab_pin.sym} 20 650 0 1 {name=l37 lab=emitter_input_bias}
C {lab_pin.sym} 20 620 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 620 0 0 {name=Remitter_input_bias w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 450 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 590 0 1 {name=l39 lab=emitter_input_bias}
C {lab_pin.sym} 420 650 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 620 0 0 {name=Cinput_bias model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {AC ground for the base resistors} 870 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 590 0 1 {name=l41 lab=input_bias}
C {lab_pin.sym} 840 650 0 1 {name=l42 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 0 850 0 0 {name=Qsink_cmos_bias model=npn13G2 spiceprefix=X Nx=1}
T {50 uA into the pMOS diode} 30 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=l43 lab=cmos_mirror}
C {lab_pin.sym} -20 850 0 0 {name=l44 lab=IB}
C {lab_pin.sym} 20 880 0 1 {name=l45 lab=emitter_cmos_bias}
C {lab_pin.sym} 20 850 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 850 0 0 {name=Remitter_cmos_bias w=0.5e-6 l=1.67e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 450 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 820 0 1 {name=l47 lab=emitter_cmos_bias}
C {lab_pin.sym} 420 880 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 850 0 0 {name=Mcmos_diode l=0.5u w=10.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pMOS diode, long for matching} 870 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 880 0 1 {name=l49 lab=cmos_mirror}
C {lab_pin.sym} 820 850 0 0 {name=l50 lab=cmos_mirror}
C {lab_pin.sym} 860 820 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 860 850 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=Mcmos_source l=0.5u w=10.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 into the nMOS diode} 30 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1110 0 1 {name=l53 lab=cmos_bias}
C {lab_pin.sym} -20 1080 0 0 {name=l54 lab=cmos_mirror}
C {lab_pin.sym} 20 1050 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 1080 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1080 0 0 {name=Mcmos_bias l=1.0u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nMOS diode, 50 uA} 450 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1050 0 1 {name=l57 lab=cmos_bias}
C {lab_pin.sym} 400 1080 0 0 {name=l58 lab=cmos_bias}
C {lab_pin.sym} 440 1110 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 440 1080 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=Mcmos_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN low: CMOS bias off} 870 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 1050 0 1 {name=l61 lab=cmos_bias}
C {lab_pin.sym} 820 1080 0 0 {name=l62 lab=enable_bar}
C {lab_pin.sym} 860 1110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 860 1080 0 1 {name=l64 lab=VSS}
T {INPUT FOLLOWERS} 1240 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=Ccouple_p model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {AC coupling: tank DC at VCC would forward-bias BC} 1330 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -330 0 1 {name=l65 lab=INP}
C {lab_pin.sym} 1300 -270 0 1 {name=l66 lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 1720 -300 0 0 {name=Cshunt_p model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
T {divider with Ccouple: 0.28 of the tank swing} 1750 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -330 0 1 {name=l67 lab=base_p}
C {lab_pin.sym} 1720 -270 0 1 {name=l68 lab=VCC}
C {sg13g2_pr/rppd.sym} 2140 -300 0 0 {name=Rbase_p w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 k: corner 50 MHz} 2170 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -330 0 1 {name=l69 lab=input_bias}
C {lab_pin.sym} 2140 -270 0 1 {name=l70 lab=base_p}
C {sg13g2_pr/npn13G2.sym} 1300 -70 0 0 {name=Qfollower_p model=npn13G2 spiceprefix=X Nx=2}
T {drives six clock pairs} 1330 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -100 0 1 {name=l71 lab=VCC}
C {lab_pin.sym} 1280 -70 0 0 {name=l72 lab=base_p}
C {lab_pin.sym} 1320 -40 0 1 {name=l73 lab=clock_p}
C {lab_pin.sym} 1320 -70 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/rppd.sym} 1720 -70 0 0 {name=Rprotect_p w=0.5e-6 l=2.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {keeps sink V_CE under 1.5 V} 1750 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -100 0 1 {name=l75 lab=clock_p}
C {lab_pin.sym} 1720 -40 0 1 {name=l76 lab=sink_p}
C {sg13g2_pr/npn13G2.sym} 2140 -70 0 0 {name=Qsink_follower_p model=npn13G2 spiceprefix=X Nx=7}
T {350 uA: slews six clock bases} 2170 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 -100 0 1 {name=l77 lab=sink_p}
C {lab_pin.sym} 2120 -70 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 2160 -40 0 1 {name=l79 lab=emitter_follower_p}
C {lab_pin.sym} 2160 -70 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 160 0 0 {name=Remitter_follower_p w=1.0e-6 l=0.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 1330 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 130 0 1 {name=l81 lab=emitter_follower_p}
C {lab_pin.sym} 1300 190 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1720 160 0 0 {name=Ccouple_n model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {AC coupling: tank DC at VCC would forward-bias BC} 1750 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 130 0 1 {name=l83 lab=INN}
C {lab_pin.sym} 1720 190 0 1 {name=l84 lab=base_n}
C {sg13g2_pr/cap_cmim.sym} 2140 160 0 0 {name=Cshunt_n model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
T {divider with Ccouple: 0.28 of the tank swing} 2170 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 130 0 1 {name=l85 lab=base_n}
C {lab_pin.sym} 2140 190 0 1 {name=l86 lab=VCC}
C {sg13g2_pr/rppd.sym} 1300 390 0 0 {name=Rbase_n w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 k: corner 50 MHz} 1330 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 360 0 1 {name=l87 lab=input_bias}
C {lab_pin.sym} 1300 420 0 1 {name=l88 lab=base_n}
C {sg13g2_pr/npn13G2.sym} 1720 390 0 0 {name=Qfollower_n model=npn13G2 spiceprefix=X Nx=2}
T {drives six clock pairs} 1750 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 1740 360 0 1 {name=l89 lab=VCC}
C {lab_pin.sym} 1700 390 0 0 {name=l90 lab=base_n}
C {lab_pin.sym} 1740 420 0 1 {name=l91 lab=clock_n}
C {lab_pin.sym} 1740 390 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/rppd.sym} 2140 390 0 0 {name=Rprotect_n w=0.5e-6 l=2.06e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {keeps sink V_CE under 1.5 V} 2170 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 360 0 1 {name=l93 lab=clock_n}
C {lab_pin.sym} 2140 420 0 1 {name=l94 lab=sink_n}
C {sg13g2_pr/npn13G2.sym} 1300 620 0 0 {name=Qsink_follower_n model=npn13G2 spiceprefix=X Nx=7}
T {350 uA: slews six clock bases} 1330 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 590 0 1 {name=l95 lab=sink_n}
C {lab_pin.sym} 1280 620 0 0 {name=l96 lab=IB}
C {lab_pin.sym} 1320 650 0 1 {name=l97 lab=emitter_follower_n}
C {lab_pin.sym} 1320 620 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/rppd.sym} 1720 620 0 0 {name=Remitter_follower_n w=1.0e-6 l=0.28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 1750 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 590 0 1 {name=l99 lab=emitter_follower_n}
C {lab_pin.sym} 1720 650 0 1 {name=l100 lab=VSS}
T {FLIP-FLOP 1: NOR(Q2, Q3, RESET)} 2540 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2600 -300 0 0 {name=Rload_p_master1 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 2630 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 -330 0 1 {name=l101 lab=VCC}
C {lab_pin.sym} 2600 -270 0 1 {name=l102 lab=d1}
C {sg13g2_pr/rppd.sym} 3020 -300 0 0 {name=Rload_n_master1 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 3050 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -330 0 1 {name=l103 lab=VCC}
C {lab_pin.sym} 3020 -270 0 1 {name=l104 lab=d1_bar}
C {sg13g2_pr/npn13G2.sym} 3440 -300 0 0 {name=Qinput0_master1 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 3470 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 -330 0 1 {name=l105 lab=d1}
C {lab_pin.sym} 3420 -300 0 0 {name=l106 lab=q2}
C {lab_pin.sym} 3460 -270 0 1 {name=l107 lab=common_master1}
C {lab_pin.sym} 3460 -300 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 -70 0 0 {name=Qinput1_master1 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 2630 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -100 0 1 {name=l109 lab=d1}
C {lab_pin.sym} 2580 -70 0 0 {name=l110 lab=q3}
C {lab_pin.sym} 2620 -40 0 1 {name=l111 lab=common_master1}
C {lab_pin.sym} 2620 -70 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3020 -70 0 0 {name=Qinput2_master1 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 3050 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 -100 0 1 {name=l113 lab=d1}
C {lab_pin.sym} 3000 -70 0 0 {name=l114 lab=reset}
C {lab_pin.sym} 3040 -40 0 1 {name=l115 lab=common_master1}
C {lab_pin.sym} 3040 -70 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3440 -70 0 0 {name=Qref_master1 model=npn13G2 spiceprefix=X Nx=1}
T {OR reference} 3470 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 -100 0 1 {name=l117 lab=d1_bar}
C {lab_pin.sym} 3420 -70 0 0 {name=l118 lab=reference}
C {lab_pin.sym} 3460 -40 0 1 {name=l119 lab=common_master1}
C {lab_pin.sym} 3460 -70 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 160 0 0 {name=Qhold_p_master1 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 2630 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 130 0 1 {name=l121 lab=d1_bar}
C {lab_pin.sym} 2580 160 0 0 {name=l122 lab=d1}
C {lab_pin.sym} 2620 190 0 1 {name=l123 lab=hold_master1}
C {lab_pin.sym} 2620 160 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3020 160 0 0 {name=Qhold_n_master1 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 3050 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 130 0 1 {name=l125 lab=d1}
C {lab_pin.sym} 3000 160 0 0 {name=l126 lab=d1_bar}
C {lab_pin.sym} 3040 190 0 1 {name=l127 lab=hold_master1}
C {lab_pin.sym} 3040 160 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3440 160 0 0 {name=Qtrack_master1 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 3470 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 130 0 1 {name=l129 lab=common_master1}
C {lab_pin.sym} 3420 160 0 0 {name=l130 lab=clock_n}
C {lab_pin.sym} 3460 190 0 1 {name=l131 lab=tail_master1}
C {lab_pin.sym} 3460 160 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 390 0 0 {name=Qholdclock_master1 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 2630 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 360 0 1 {name=l133 lab=hold_master1}
C {lab_pin.sym} 2580 390 0 0 {name=l134 lab=clock_p}
C {lab_pin.sym} 2620 420 0 1 {name=l135 lab=tail_master1}
C {lab_pin.sym} 2620 390 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3020 390 0 0 {name=Qsink_master1 model=npn13G2 spiceprefix=X Nx=6}
T {300 uA latch tail} 3050 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 360 0 1 {name=l137 lab=tail_master1}
C {lab_pin.sym} 3000 390 0 0 {name=l138 lab=IB}
C {lab_pin.sym} 3040 420 0 1 {name=l139 lab=emitter_master1}
C {lab_pin.sym} 3040 390 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/rppd.sym} 3440 390 0 0 {name=Remitter_master1 w=1.0e-6 l=0.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 3470 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 3440 360 0 1 {name=l141 lab=emitter_master1}
C {lab_pin.sym} 3440 420 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 620 0 0 {name=Rload_p_slave1 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 2630 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 590 0 1 {name=l143 lab=VCC}
C {lab_pin.sym} 2600 650 0 1 {name=l144 lab=q1}
C {sg13g2_pr/rppd.sym} 3020 620 0 0 {name=Rload_n_slave1 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 3050 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 590 0 1 {name=l145 lab=VCC}
C {lab_pin.sym} 3020 650 0 1 {name=l146 lab=q1_bar}
C {sg13g2_pr/npn13G2.sym} 3440 620 0 0 {name=Qdata_p_slave1 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, smallest device} 3470 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 590 0 1 {name=l147 lab=q1_bar}
C {lab_pin.sym} 3420 620 0 0 {name=l148 lab=d1}
C {lab_pin.sym} 3460 650 0 1 {name=l149 lab=common_slave1}
C {lab_pin.sym} 3460 620 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 850 0 0 {name=Qdata_n_slave1 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, smallest device} 2630 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 820 0 1 {name=l151 lab=q1}
C {lab_pin.sym} 2580 850 0 0 {name=l152 lab=d1_bar}
C {lab_pin.sym} 2620 880 0 1 {name=l153 lab=common_slave1}
C {lab_pin.sym} 2620 850 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3020 850 0 0 {name=Qhold_p_slave1 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 3050 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 820 0 1 {name=l155 lab=q1_bar}
C {lab_pin.sym} 3000 850 0 0 {name=l156 lab=q1}
C {lab_pin.sym} 3040 880 0 1 {name=l157 lab=hold_slave1}
C {lab_pin.sym} 3040 850 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3440 850 0 0 {name=Qhold_n_slave1 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 3470 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 820 0 1 {name=l159 lab=q1}
C {lab_pin.sym} 3420 850 0 0 {name=l160 lab=q1_bar}
C {lab_pin.sym} 3460 880 0 1 {name=l161 lab=hold_slave1}
C {lab_pin.sym} 3460 850 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 1080 0 0 {name=Qtrack_slave1 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 2630 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1050 0 1 {name=l163 lab=common_slave1}
C {lab_pin.sym} 2580 1080 0 0 {name=l164 lab=clock_p}
C {lab_pin.sym} 2620 1110 0 1 {name=l165 lab=tail_slave1}
C {lab_pin.sym} 2620 1080 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3020 1080 0 0 {name=Qholdclock_slave1 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 3050 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 3040 1050 0 1 {name=l167 lab=hold_slave1}
C {lab_pin.sym} 3000 1080 0 0 {name=l168 lab=clock_n}
C {lab_pin.sym} 3040 1110 0 1 {name=l169 lab=tail_slave1}
C {lab_pin.sym} 3040 1080 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3440 1080 0 0 {name=Qsink_slave1 model=npn13G2 spiceprefix=X Nx=6}
T {300 uA latch tail} 3470 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 1050 0 1 {name=l171 lab=tail_slave1}
C {lab_pin.sym} 3420 1080 0 0 {name=l172 lab=IB}
C {lab_pin.sym} 3460 1110 0 1 {name=l173 lab=emitter_slave1}
C {lab_pin.sym} 3460 1080 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 1310 0 0 {name=Remitter_slave1 w=1.0e-6 l=0.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 2630 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 2600 1280 0 1 {name=l175 lab=emitter_slave1}
C {lab_pin.sym} 2600 1340 0 1 {name=l176 lab=VSS}
T {FLIP-FLOP 2: Q1 AND NOT RESET} 3840 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3900 -300 0 0 {name=Rload_p_master2 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 3930 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 -330 0 1 {name=l177 lab=VCC}
C {lab_pin.sym} 3900 -270 0 1 {name=l178 lab=d2}
C {sg13g2_pr/rppd.sym} 4320 -300 0 0 {name=Rload_n_master2 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 4350 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 -330 0 1 {name=l179 lab=VCC}
C {lab_pin.sym} 4320 -270 0 1 {name=l180 lab=d2_bar}
C {sg13g2_pr/npn13G2.sym} 4740 -300 0 0 {name=Qinput0_master2 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 4770 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 -330 0 1 {name=l181 lab=d2}
C {lab_pin.sym} 4720 -300 0 0 {name=l182 lab=q1_bar}
C {lab_pin.sym} 4760 -270 0 1 {name=l183 lab=common_master2}
C {lab_pin.sym} 4760 -300 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3900 -70 0 0 {name=Qinput1_master2 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 3930 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 -100 0 1 {name=l185 lab=d2}
C {lab_pin.sym} 3880 -70 0 0 {name=l186 lab=reset}
C {lab_pin.sym} 3920 -40 0 1 {name=l187 lab=common_master2}
C {lab_pin.sym} 3920 -70 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4320 -70 0 0 {name=Qref_master2 model=npn13G2 spiceprefix=X Nx=1}
T {OR reference} 4350 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 -100 0 1 {name=l189 lab=d2_bar}
C {lab_pin.sym} 4300 -70 0 0 {name=l190 lab=reference}
C {lab_pin.sym} 4340 -40 0 1 {name=l191 lab=common_master2}
C {lab_pin.sym} 4340 -70 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4740 -70 0 0 {name=Qhold_p_master2 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 4770 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 -100 0 1 {name=l193 lab=d2_bar}
C {lab_pin.sym} 4720 -70 0 0 {name=l194 lab=d2}
C {lab_pin.sym} 4760 -40 0 1 {name=l195 lab=hold_master2}
C {lab_pin.sym} 4760 -70 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3900 160 0 0 {name=Qhold_n_master2 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 3930 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 130 0 1 {name=l197 lab=d2}
C {lab_pin.sym} 3880 160 0 0 {name=l198 lab=d2_bar}
C {lab_pin.sym} 3920 190 0 1 {name=l199 lab=hold_master2}
C {lab_pin.sym} 3920 160 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4320 160 0 0 {name=Qtrack_master2 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 4350 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 130 0 1 {name=l201 lab=common_master2}
C {lab_pin.sym} 4300 160 0 0 {name=l202 lab=clock_n}
C {lab_pin.sym} 4340 190 0 1 {name=l203 lab=tail_master2}
C {lab_pin.sym} 4340 160 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4740 160 0 0 {name=Qholdclock_master2 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 4770 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 130 0 1 {name=l205 lab=hold_master2}
C {lab_pin.sym} 4720 160 0 0 {name=l206 lab=clock_p}
C {lab_pin.sym} 4760 190 0 1 {name=l207 lab=tail_master2}
C {lab_pin.sym} 4760 160 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3900 390 0 0 {name=Qsink_master2 model=npn13G2 spiceprefix=X Nx=6}
T {300 uA latch tail} 3930 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 360 0 1 {name=l209 lab=tail_master2}
C {lab_pin.sym} 3880 390 0 0 {name=l210 lab=IB}
C {lab_pin.sym} 3920 420 0 1 {name=l211 lab=emitter_master2}
C {lab_pin.sym} 3920 390 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/rppd.sym} 4320 390 0 0 {name=Remitter_master2 w=1.0e-6 l=0.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 4350 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4320 360 0 1 {name=l213 lab=emitter_master2}
C {lab_pin.sym} 4320 420 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/rppd.sym} 4740 390 0 0 {name=Rload_p_slave2 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 4770 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 4740 360 0 1 {name=l215 lab=VCC}
C {lab_pin.sym} 4740 420 0 1 {name=l216 lab=q2}
C {sg13g2_pr/rppd.sym} 3900 620 0 0 {name=Rload_n_slave2 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 3930 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 590 0 1 {name=l217 lab=VCC}
C {lab_pin.sym} 3900 650 0 1 {name=l218 lab=q2_bar}
C {sg13g2_pr/npn13G2.sym} 4320 620 0 0 {name=Qdata_p_slave2 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, smallest device} 4350 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 590 0 1 {name=l219 lab=q2_bar}
C {lab_pin.sym} 4300 620 0 0 {name=l220 lab=d2}
C {lab_pin.sym} 4340 650 0 1 {name=l221 lab=common_slave2}
C {lab_pin.sym} 4340 620 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4740 620 0 0 {name=Qdata_n_slave2 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, smallest device} 4770 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 590 0 1 {name=l223 lab=q2}
C {lab_pin.sym} 4720 620 0 0 {name=l224 lab=d2_bar}
C {lab_pin.sym} 4760 650 0 1 {name=l225 lab=common_slave2}
C {lab_pin.sym} 4760 620 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3900 850 0 0 {name=Qhold_p_slave2 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 3930 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 820 0 1 {name=l227 lab=q2_bar}
C {lab_pin.sym} 3880 850 0 0 {name=l228 lab=q2}
C {lab_pin.sym} 3920 880 0 1 {name=l229 lab=hold_slave2}
C {lab_pin.sym} 3920 850 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4320 850 0 0 {name=Qhold_n_slave2 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 4350 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 820 0 1 {name=l231 lab=q2}
C {lab_pin.sym} 4300 850 0 0 {name=l232 lab=q2_bar}
C {lab_pin.sym} 4340 880 0 1 {name=l233 lab=hold_slave2}
C {lab_pin.sym} 4340 850 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4740 850 0 0 {name=Qtrack_slave2 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 4770 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 4760 820 0 1 {name=l235 lab=common_slave2}
C {lab_pin.sym} 4720 850 0 0 {name=l236 lab=clock_p}
C {lab_pin.sym} 4760 880 0 1 {name=l237 lab=tail_slave2}
C {lab_pin.sym} 4760 850 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3900 1080 0 0 {name=Qholdclock_slave2 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 3930 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 3920 1050 0 1 {name=l239 lab=hold_slave2}
C {lab_pin.sym} 3880 1080 0 0 {name=l240 lab=clock_n}
C {lab_pin.sym} 3920 1110 0 1 {name=l241 lab=tail_slave2}
C {lab_pin.sym} 3920 1080 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4320 1080 0 0 {name=Qsink_slave2 model=npn13G2 spiceprefix=X Nx=6}
T {300 uA latch tail} 4350 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 1050 0 1 {name=l243 lab=tail_slave2}
C {lab_pin.sym} 4300 1080 0 0 {name=l244 lab=IB}
C {lab_pin.sym} 4340 1110 0 1 {name=l245 lab=emitter_slave2}
C {lab_pin.sym} 4340 1080 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/rppd.sym} 4740 1080 0 0 {name=Remitter_slave2 w=1.0e-6 l=0.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 4770 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 4740 1050 0 1 {name=l247 lab=emitter_slave2}
C {lab_pin.sym} 4740 1110 0 1 {name=l248 lab=VSS}
T {FLIP-FLOP 3: Q2 AND MC AND NOT RESET} 5140 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 5200 -300 0 0 {name=Rload_p_master3 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 5230 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 5200 -330 0 1 {name=l249 lab=VCC}
C {lab_pin.sym} 5200 -270 0 1 {name=l250 lab=d3}
C {sg13g2_pr/rppd.sym} 5620 -300 0 0 {name=Rload_n_master3 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 5650 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 5620 -330 0 1 {name=l251 lab=VCC}
C {lab_pin.sym} 5620 -270 0 1 {name=l252 lab=d3_bar}
C {sg13g2_pr/npn13G2.sym} 6040 -300 0 0 {name=Qinput0_master3 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 6070 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 6060 -330 0 1 {name=l253 lab=d3}
C {lab_pin.sym} 6020 -300 0 0 {name=l254 lab=q2_bar}
C {lab_pin.sym} 6060 -270 0 1 {name=l255 lab=common_master3}
C {lab_pin.sym} 6060 -300 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5200 -70 0 0 {name=Qinput1_master3 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 5230 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 -100 0 1 {name=l257 lab=d3}
C {lab_pin.sym} 5180 -70 0 0 {name=l258 lab=modulus_bar}
C {lab_pin.sym} 5220 -40 0 1 {name=l259 lab=common_master3}
C {lab_pin.sym} 5220 -70 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 -70 0 0 {name=Qinput2_master3 model=npn13G2 spiceprefix=X Nx=1}
T {OR input, smallest device} 5650 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 5640 -100 0 1 {name=l261 lab=d3}
C {lab_pin.sym} 5600 -70 0 0 {name=l262 lab=reset}
C {lab_pin.sym} 5640 -40 0 1 {name=l263 lab=common_master3}
C {lab_pin.sym} 5640 -70 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6040 -70 0 0 {name=Qref_master3 model=npn13G2 spiceprefix=X Nx=1}
T {OR reference} 6070 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 6060 -100 0 1 {name=l265 lab=d3_bar}
C {lab_pin.sym} 6020 -70 0 0 {name=l266 lab=reference}
C {lab_pin.sym} 6060 -40 0 1 {name=l267 lab=common_master3}
C {lab_pin.sym} 6060 -70 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5200 160 0 0 {name=Qhold_p_master3 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 5230 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 130 0 1 {name=l269 lab=d3_bar}
C {lab_pin.sym} 5180 160 0 0 {name=l270 lab=d3}
C {lab_pin.sym} 5220 190 0 1 {name=l271 lab=hold_master3}
C {lab_pin.sym} 5220 160 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 160 0 0 {name=Qhold_n_master3 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 5650 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 5640 130 0 1 {name=l273 lab=d3}
C {lab_pin.sym} 5600 160 0 0 {name=l274 lab=d3_bar}
C {lab_pin.sym} 5640 190 0 1 {name=l275 lab=hold_master3}
C {lab_pin.sym} 5640 160 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6040 160 0 0 {name=Qtrack_master3 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 6070 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 6060 130 0 1 {name=l277 lab=common_master3}
C {lab_pin.sym} 6020 160 0 0 {name=l278 lab=clock_n}
C {lab_pin.sym} 6060 190 0 1 {name=l279 lab=tail_master3}
C {lab_pin.sym} 6060 160 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5200 390 0 0 {name=Qholdclock_master3 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 5230 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 360 0 1 {name=l281 lab=hold_master3}
C {lab_pin.sym} 5180 390 0 0 {name=l282 lab=clock_p}
C {lab_pin.sym} 5220 420 0 1 {name=l283 lab=tail_master3}
C {lab_pin.sym} 5220 390 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 390 0 0 {name=Qsink_master3 model=npn13G2 spiceprefix=X Nx=6}
T {300 uA latch tail} 5650 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 5640 360 0 1 {name=l285 lab=tail_master3}
C {lab_pin.sym} 5600 390 0 0 {name=l286 lab=IB}
C {lab_pin.sym} 5640 420 0 1 {name=l287 lab=emitter_master3}
C {lab_pin.sym} 5640 390 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/rppd.sym} 6040 390 0 0 {name=Remitter_master3 w=1.0e-6 l=0.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 6070 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 6040 360 0 1 {name=l289 lab=emitter_master3}
C {lab_pin.sym} 6040 420 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/rppd.sym} 5200 620 0 0 {name=Rload_p_slave3 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 5230 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 5200 590 0 1 {name=l291 lab=VCC}
C {lab_pin.sym} 5200 650 0 1 {name=l292 lab=q3}
C {sg13g2_pr/rppd.sym} 5620 620 0 0 {name=Rload_n_slave3 w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {850 ohm x 300 uA: 255 mV swing, V_BC <= 0.4 V with clock ripple} 5650 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 5620 590 0 1 {name=l293 lab=VCC}
C {lab_pin.sym} 5620 650 0 1 {name=l294 lab=q3_bar}
C {sg13g2_pr/npn13G2.sym} 6040 620 0 0 {name=Qdata_p_slave3 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, smallest device} 6070 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 6060 590 0 1 {name=l295 lab=q3_bar}
C {lab_pin.sym} 6020 620 0 0 {name=l296 lab=d3}
C {lab_pin.sym} 6060 650 0 1 {name=l297 lab=common_slave3}
C {lab_pin.sym} 6060 620 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5200 850 0 0 {name=Qdata_n_slave3 model=npn13G2 spiceprefix=X Nx=1}
T {data pair, smallest device} 5230 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 820 0 1 {name=l299 lab=q3}
C {lab_pin.sym} 5180 850 0 0 {name=l300 lab=d3_bar}
C {lab_pin.sym} 5220 880 0 1 {name=l301 lab=common_slave3}
C {lab_pin.sym} 5220 850 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 850 0 0 {name=Qhold_p_slave3 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 5650 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 5640 820 0 1 {name=l303 lab=q3_bar}
C {lab_pin.sym} 5600 850 0 0 {name=l304 lab=q3}
C {lab_pin.sym} 5640 880 0 1 {name=l305 lab=hold_slave3}
C {lab_pin.sym} 5640 850 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6040 850 0 0 {name=Qhold_n_slave3 model=npn13G2 spiceprefix=X Nx=1}
T {hold pair} 6070 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 6060 820 0 1 {name=l307 lab=q3}
C {lab_pin.sym} 6020 850 0 0 {name=l308 lab=q3_bar}
C {lab_pin.sym} 6060 880 0 1 {name=l309 lab=hold_slave3}
C {lab_pin.sym} 6060 850 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5200 1080 0 0 {name=Qtrack_slave3 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 5230 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 5220 1050 0 1 {name=l311 lab=common_slave3}
C {lab_pin.sym} 5180 1080 0 0 {name=l312 lab=clock_p}
C {lab_pin.sym} 5220 1110 0 1 {name=l313 lab=tail_slave3}
C {lab_pin.sym} 5220 1080 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 5620 1080 0 0 {name=Qholdclock_slave3 model=npn13G2 spiceprefix=X Nx=1}
T {clock pair} 5650 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 5640 1050 0 1 {name=l315 lab=hold_slave3}
C {lab_pin.sym} 5600 1080 0 0 {name=l316 lab=clock_n}
C {lab_pin.sym} 5640 1110 0 1 {name=l317 lab=tail_slave3}
C {lab_pin.sym} 5640 1080 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6040 1080 0 0 {name=Qsink_slave3 model=npn13G2 spiceprefix=X Nx=6}
T {300 uA latch tail} 6070 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 6060 1050 0 1 {name=l319 lab=tail_slave3}
C {lab_pin.sym} 6020 1080 0 0 {name=l320 lab=IB}
C {lab_pin.sym} 6060 1110 0 1 {name=l321 lab=emitter_slave3}
C {lab_pin.sym} 6060 1080 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/rppd.sym} 5200 1310 0 0 {name=Remitter_slave3 w=1.0e-6 l=0.37e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 5230 1355 0 0 0.2 0.2 {}
C {lab_pin.sym} 5200 1280 0 1 {name=l323 lab=emitter_slave3}
C {lab_pin.sym} 5200 1340 0 1 {name=l324 lab=VSS}
T {MC AND RSTN TO CML} 6440 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 6500 -300 0 0 {name=Rload_modulus_bar w=0.5e-6 l=1.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {swing equal to the latches} 6530 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 6500 -330 0 1 {name=l325 lab=VCC}
C {lab_pin.sym} 6500 -270 0 1 {name=l326 lab=modulus_bar}
C {sg13g2_pr/cap_cmim.sym} 6920 -300 0 0 {name=Chold_modulus_bar model=cap_cmim w=2.58e-6 l=2.58e-6 m=1 spiceprefix=X}
T {absorbs kick-back from the OR bases} 6950 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 6920 -330 0 1 {name=l327 lab=modulus_bar}
C {lab_pin.sym} 6920 -270 0 1 {name=l328 lab=VCC}
C {sg13g2_pr/sg13_lv_nmos.sym} 6920 -70 0 0 {name=Msink_modulus_bar l=1.0u w=24.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 uA, 6 x the diode; always on, steered by MC} 6950 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 6940 -100 0 1 {name=l337 lab=source_modulus_bar}
C {lab_pin.sym} 6900 -70 0 0 {name=l338 lab=cmos_bias}
C {lab_pin.sym} 6940 -40 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 6940 -70 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/rppd.sym} 7340 -70 0 0 {name=Rload_reset w=0.5e-6 l=3.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {swing equal to the latches} 7370 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 7340 -100 0 1 {name=l341 lab=VCC}
C {lab_pin.sym} 7340 -40 0 1 {name=l342 lab=reset}
C {sg13g2_pr/cap_cmim.sym} 6500 160 0 0 {name=Chold_reset model=cap_cmim w=5.16e-6 l=5.16e-6 m=1 spiceprefix=X}
T {absorbs kick-back from the OR bases} 6530 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 6500 130 0 1 {name=l343 lab=reset}
C {lab_pin.sym} 6500 190 0 1 {name=l344 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 6920 160 0 0 {name=Mcascode_reset l=0.45u w=20.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {thick oxide takes the VCC-side drain} 6950 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 6940 130 0 1 {name=l345 lab=reset}
C {lab_pin.sym} 6900 160 0 0 {name=l346 lab=VDD}
C {lab_pin.sym} 6940 190 0 1 {name=l347 lab=stack_reset}
C {lab_pin.sym} 6940 160 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 160 0 0 {name=Mswitch_reset l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, low on-resistance} 7370 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 7360 130 0 1 {name=l349 lab=stack_reset}
C {lab_pin.sym} 7320 160 0 0 {name=l350 lab=RSTN}
C {lab_pin.sym} 7360 190 0 1 {name=l351 lab=source_reset}
C {lab_pin.sym} 7360 160 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 390 0 0 {name=Msink_reset l=1.0u w=10.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {150 uA, 3 x the diode} 6530 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 6520 360 0 1 {name=l353 lab=source_reset}
C {lab_pin.sym} 6480 390 0 0 {name=l354 lab=cmos_bias}
C {lab_pin.sym} 6520 420 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 6520 390 0 1 {name=l356 lab=VSS}
T {MC: pin and local inverse drive an npn pair; the sink current is steered, never switched off} 6440 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 620 0 0 {name=Mmc_invert_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u: mc_bar rise; MC fall has a cycle more} 6530 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 6520 650 0 1 {name=lmc1 lab=mc_bar}
C {lab_pin.sym} 6480 620 0 0 {name=lmc2 lab=MC}
C {lab_pin.sym} 6520 590 0 1 {name=lmc3 lab=VDD}
C {lab_pin.sym} 6520 620 0 1 {name=lmc4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6920 620 0 0 {name=Mmc_invert_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: low threshold, mc_bar falls early as MC rises} 6950 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 6940 590 0 1 {name=lmc5 lab=mc_bar}
C {lab_pin.sym} 6900 620 0 0 {name=lmc6 lab=MC}
C {lab_pin.sym} 6940 650 0 1 {name=lmc7 lab=VSS}
C {lab_pin.sym} 6940 620 0 1 {name=lmc8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7340 620 0 0 {name=Qsteer_modulus_bar model=npn13G2 spiceprefix=X Nx=1}
T {steers as MC crosses mc_bar; V_CE 2.3 V, base driven} 7370 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 7360 590 0 1 {name=lmc9 lab=modulus_bar}
C {lab_pin.sym} 7320 620 0 0 {name=lmc10 lab=MC}
C {lab_pin.sym} 7360 650 0 1 {name=lmc11 lab=source_modulus_bar}
C {lab_pin.sym} 7360 620 0 1 {name=lmc12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 6500 850 0 0 {name=Qsteer_dump model=npn13G2 spiceprefix=X Nx=1}
T {takes the current while MC is low} 6530 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 6520 820 0 1 {name=lmc13 lab=VCC}
C {lab_pin.sym} 6480 850 0 0 {name=lmc14 lab=mc_bar}
C {lab_pin.sym} 6520 880 0 1 {name=lmc15 lab=source_modulus_bar}
C {lab_pin.sym} 6520 850 0 1 {name=lmc16 lab=VSS}
T {Q1 BAR TO CMOS OUT} 7740 -520 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 7800 -300 0 0 {name=Qshift_true model=npn13G2 spiceprefix=X Nx=1}
T {follower, 100 uA} 7830 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 -330 0 1 {name=l357 lab=VCC}
C {lab_pin.sym} 7780 -300 0 0 {name=l358 lab=q1_bar}
C {lab_pin.sym} 7820 -270 0 1 {name=l359 lab=shift_true}
C {lab_pin.sym} 7820 -300 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8220 -300 0 0 {name=Qdiode_true model=npn13G2 spiceprefix=X Nx=1}
T {second V_BE: gates near 0.7 V} 8250 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 -330 0 1 {name=l361 lab=shift_true}
C {lab_pin.sym} 8200 -300 0 0 {name=l362 lab=shift_true}
C {lab_pin.sym} 8240 -270 0 1 {name=l363 lab=level_true}
C {lab_pin.sym} 8240 -300 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8640 -300 0 0 {name=Qsink_level_true model=npn13G2 spiceprefix=X Nx=2}
T {100 uA} 8670 -255 0 0 0.2 0.2 {}
C {lab_pin.sym} 8660 -330 0 1 {name=l365 lab=level_true}
C {lab_pin.sym} 8620 -300 0 0 {name=l366 lab=IB}
C {lab_pin.sym} 8660 -270 0 1 {name=l367 lab=emitter_level_true}
C {lab_pin.sym} 8660 -300 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/rppd.sym} 7800 -70 0 0 {name=Remitter_level_true w=0.5e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 7830 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 7800 -100 0 1 {name=l369 lab=emitter_level_true}
C {lab_pin.sym} 7800 -40 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 -70 0 0 {name=Mclamp_true l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak: holds the gate under 1.3 V when off} 8250 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 -100 0 1 {name=l371 lab=level_true}
C {lab_pin.sym} 8200 -70 0 0 {name=l372 lab=enable_bar}
C {lab_pin.sym} 8240 -40 0 1 {name=l373 lab=VSS}
C {lab_pin.sym} 8240 -70 0 1 {name=l374 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8640 -70 0 0 {name=Qshift_false model=npn13G2 spiceprefix=X Nx=1}
T {follower, 100 uA} 8670 -25 0 0 0.2 0.2 {}
C {lab_pin.sym} 8660 -100 0 1 {name=l375 lab=VCC}
C {lab_pin.sym} 8620 -70 0 0 {name=l376 lab=q1}
C {lab_pin.sym} 8660 -40 0 1 {name=l377 lab=shift_false}
C {lab_pin.sym} 8660 -70 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 7800 160 0 0 {name=Qdiode_false model=npn13G2 spiceprefix=X Nx=1}
T {second V_BE: gates near 0.7 V} 7830 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 130 0 1 {name=l379 lab=shift_false}
C {lab_pin.sym} 7780 160 0 0 {name=l380 lab=shift_false}
C {lab_pin.sym} 7820 190 0 1 {name=l381 lab=level_false}
C {lab_pin.sym} 7820 160 0 1 {name=l382 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 8220 160 0 0 {name=Qsink_level_false model=npn13G2 spiceprefix=X Nx=2}
T {100 uA} 8250 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 130 0 1 {name=l383 lab=level_false}
C {lab_pin.sym} 8200 160 0 0 {name=l384 lab=IB}
C {lab_pin.sym} 8240 190 0 1 {name=l385 lab=emitter_level_false}
C {lab_pin.sym} 8240 160 0 1 {name=l386 lab=VSS}
C {sg13g2_pr/rppd.sym} 8640 160 0 0 {name=Remitter_level_false w=0.5e-6 l=0.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration 50 mV} 8670 205 0 0 0.2 0.2 {}
C {lab_pin.sym} 8640 130 0 1 {name=l387 lab=emitter_level_false}
C {lab_pin.sym} 8640 190 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 390 0 0 {name=Mclamp_false l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak: holds the gate under 1.3 V when off} 7830 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 360 0 1 {name=l389 lab=level_false}
C {lab_pin.sym} 7780 390 0 0 {name=l390 lab=enable_bar}
C {lab_pin.sym} 7820 420 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 7820 390 0 1 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 390 0 0 {name=Mpair_true l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 8250 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 360 0 1 {name=l393 lab=amplifier_mirror}
C {lab_pin.sym} 8200 390 0 0 {name=l394 lab=level_true}
C {lab_pin.sym} 8240 420 0 1 {name=l395 lab=amplifier_tail}
C {lab_pin.sym} 8240 390 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 390 0 0 {name=Mpair_false l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 8670 435 0 0 0.2 0.2 {}
C {lab_pin.sym} 8660 360 0 1 {name=l397 lab=amplifier_out}
C {lab_pin.sym} 8620 390 0 0 {name=l398 lab=level_false}
C {lab_pin.sym} 8660 420 0 1 {name=l399 lab=amplifier_tail}
C {lab_pin.sym} 8660 390 0 1 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 620 0 0 {name=Mload_mirror l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 7830 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 650 0 1 {name=l401 lab=amplifier_mirror}
C {lab_pin.sym} 7780 620 0 0 {name=l402 lab=amplifier_mirror}
C {lab_pin.sym} 7820 590 0 1 {name=l403 lab=VDD}
C {lab_pin.sym} 7820 620 0 1 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8220 620 0 0 {name=Mload_out l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 8250 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 650 0 1 {name=l405 lab=amplifier_out}
C {lab_pin.sym} 8200 620 0 0 {name=l406 lab=amplifier_mirror}
C {lab_pin.sym} 8240 590 0 1 {name=l407 lab=VDD}
C {lab_pin.sym} 8240 620 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 620 0 0 {name=Mamplifier_tail l=1.0u w=24.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 uA, 6 x the diode: OUT delay} 8670 665 0 0 0.2 0.2 {}
C {lab_pin.sym} 8660 590 0 1 {name=l409 lab=amplifier_tail}
C {lab_pin.sym} 8620 620 0 0 {name=l410 lab=cmos_bias}
C {lab_pin.sym} 8660 650 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 8660 620 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 850 0 0 {name=Mamplifier_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN low: OUT held high} 7830 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 880 0 1 {name=l413 lab=amplifier_out}
C {lab_pin.sym} 7780 850 0 0 {name=l414 lab=EN}
C {lab_pin.sym} 7820 820 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 7820 850 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8220 850 0 0 {name=Minverter1_p l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores full swing} 8250 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 880 0 1 {name=l417 lab=out_bar}
C {lab_pin.sym} 8200 850 0 0 {name=l418 lab=amplifier_out}
C {lab_pin.sym} 8240 820 0 1 {name=l419 lab=VDD}
C {lab_pin.sym} 8240 850 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 850 0 0 {name=Minverter1_n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restores full swing} 8670 895 0 0 0.2 0.2 {}
C {lab_pin.sym} 8660 820 0 1 {name=l421 lab=out_bar}
C {lab_pin.sym} 8620 850 0 0 {name=l422 lab=amplifier_out}
C {lab_pin.sym} 8660 880 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 8660 850 0 1 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 1080 0 0 {name=Minverter2_p l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives counter input and wire} 7830 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 7820 1110 0 1 {name=l425 lab=OUT}
C {lab_pin.sym} 7780 1080 0 0 {name=l426 lab=out_bar}
C {lab_pin.sym} 7820 1050 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 7820 1080 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 1080 0 0 {name=Minverter2_n l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives counter input and wire} 8250 1125 0 0 0.2 0.2 {}
C {lab_pin.sym} 8240 1050 0 1 {name=l429 lab=OUT}
C {lab_pin.sym} 8200 1080 0 0 {name=l430 lab=out_bar}
C {lab_pin.sym} 8240 1110 0 1 {name=l431 lab=VSS}
C {lab_pin.sym} 8240 1080 0 1 {name=l432 lab=VSS}
