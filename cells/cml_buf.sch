v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -970 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -940 0 0 {name=p2 lab=INN}
C {opin.sym} -600 -910 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 -880 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 -850 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 -820 0 0 {name=p6 lab=IB}
C {iopin.sym} -600 -790 0 0 {name=p7 lab=VCC}
C {iopin.sym} -600 -760 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim spiceprefix=X w=8e-6 l=8e-6 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BP}
T {96 fF coupling, large against the follower input} 40 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CCN model=cap_cmim spiceprefix=X w=8e-6 l=8e-6 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 0 250 0 0 {name=l4 lab=BN}
T {96 fF coupling} 40 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RBP w=0.5e-6 l=20e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 0 410 0 0 {name=l5 lab=VBB}
C {lab_pin.sym} 0 470 0 0 {name=l6 lab=BP}
T {base feed, 10 kohm: high-pass corner near 160 MHz} 40 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RBN w=0.5e-6 l=20e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 0 630 0 0 {name=l7 lab=VBB}
C {lab_pin.sym} 0 690 0 0 {name=l8 lab=BN}
T {base feed} 40 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RVT w=0.5e-6 l=11.5e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 0 850 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} 0 910 0 0 {name=l10 lab=VBB}
T {VBB 0.3 V under VCC} 40 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RVB w=0.5e-6 l=85e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 0 1070 0 0 {name=l11 lab=VBB}
C {lab_pin.sym} 0 1130 0 0 {name=l12 lab=NVB}
T {divider bottom, 50 uA} 40 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MVB w=10e-6 l=0.45e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l13 lab=NVB}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 440 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l16 lab=VSS}
T {divider off with EN, thick oxide for VCC} 460 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 220 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 190 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 400 220 0 0 {name=l18 lab=BP}
C {lab_pin.sym} 440 250 0 0 {name=l19 lab=FP}
C {lab_pin.sym} 440 220 0 0 {name=l20 lab=VSS}
T {follower, small input capacitance} 460 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 440 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 410 0 0 {name=l21 lab=VCC}
C {lab_pin.sym} 400 440 0 0 {name=l22 lab=BN}
C {lab_pin.sym} 440 470 0 0 {name=l23 lab=FN}
C {lab_pin.sym} 440 440 0 0 {name=l24 lab=VSS}
T {follower} 460 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 660 0 0 {name=MFP w=10e-6 l=0.5e-6 ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l25 lab=FP}
C {lab_pin.sym} 400 660 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 440 690 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 440 660 0 0 {name=l28 lab=VSS}
T {0.5 mA follower sink, thick oxide for the emitter swing} 460 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 880 0 0 {name=MFN w=10e-6 l=0.5e-6 ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 850 0 0 {name=l29 lab=FN}
C {lab_pin.sym} 400 880 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 440 910 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l32 lab=VSS}
T {0.5 mA follower sink} 460 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 1100 0 0 {name=QPP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 1070 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 400 1100 0 0 {name=l34 lab=FP}
C {lab_pin.sym} 440 1130 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 440 1100 0 0 {name=l36 lab=VSS}
T {Nx=2 for 1.4 mA a side} 460 1040 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QPN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 -30 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 820 0 0 0 {name=l38 lab=FN}
C {lab_pin.sym} 860 30 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 860 0 0 0 {name=l40 lab=VSS}
T {switching pair} 880 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=RLP w=4e-6 l=3e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 840 190 0 0 {name=l41 lab=VCC}
C {lab_pin.sym} 840 250 0 0 {name=l42 lab=OUTP}
T {about 200 ohm: swing against 150 fF bandwidth} 880 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=RLN w=4e-6 l=3e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 840 410 0 0 {name=l43 lab=VCC}
C {lab_pin.sym} 840 470 0 0 {name=l44 lab=OUTN}
T {load} 880 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MT w=10e-6 l=0.5e-6 ng=1 m=54 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 820 660 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 860 690 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 860 660 0 0 {name=l48 lab=VSS}
T {2.7 mA tail, 54 units} 880 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 880 0 0 {name=MD w=10e-6 l=0.5e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l49 lab=IB}
C {lab_pin.sym} 820 880 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 860 910 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 860 880 0 0 {name=l52 lab=VSS}
T {IB diode, unit of every sink} 880 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MOFF w=20e-6 l=0.13e-6 ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 860 1070 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 860 1100 0 0 {name=l56 lab=IB}
T {EN low: takes IB, sinks go off} 880 1040 0 0 0 0.2 0.2 {}
C {capa.sym} 1260 0 0 0 {name=CwOP m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 -30 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1260 30 0 0 {name=l58 lab=VSS}
T {wire estimate} 1300 -60 0 0 0 0.2 0.2 {}
C {capa.sym} 1260 220 0 0 {name=CwON m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1260 190 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 1260 250 0 0 {name=l60 lab=VSS}
T {wire estimate} 1300 160 0 0 0 0.2 0.2 {}
