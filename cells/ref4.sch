v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=RSTN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=CLK62}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
T {REF / 4: two-flop Johnson ring of static flops, 50 % duty; state survives a stopped REF} 0 160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 420 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 330 180 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 330 200 0 0 {name=l2 lab=state_b_n}
C {lab_pin.sym} 330 220 0 0 {name=l3 lab=RSTN}
C {lab_pin.sym} 510 180 0 0 {name=l4 lab=state_a}
C {lab_pin.sym} 510 200 0 0 {name=l5 lab=state_a_n}
T {static flop: resumes after a loss of REF} 460 125 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 840 200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 750 180 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 750 200 0 0 {name=l7 lab=state_a}
C {lab_pin.sym} 750 220 0 0 {name=l8 lab=RSTN}
C {lab_pin.sym} 930 180 0 0 {name=l9 lab=state_b}
C {lab_pin.sym} 930 200 0 0 {name=l10 lab=state_b_n}
T {static flop} 880 125 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1260 200 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 200 0 0 {name=l11 lab=state_b}
C {lab_pin.sym} 1300 200 0 0 {name=l12 lab=CLK62}
T {x4: CLK62 is the root of the logic clock} 1300 125 0 0 0.2 0.2 {}
