v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -970 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -600 -940 0 0 {name=p2 lab=NZ}
C {iopin.sym} -600 -910 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=69.5e-6 m=1 model=rppd body=VSS spiceprefix=X b=0}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NZ}
T {R1 9 kohm zero resistor, 2 um wide for low flicker and matching} 40 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim spiceprefix=X w=50e-6 l=50e-6 m=15}
C {lab_pin.sym} 0 190 0 0 {name=l3 lab=NZ}
C {lab_pin.sym} 0 250 0 0 {name=l4 lab=VSS}
T {C1 56 pF, 15 units of 50x50 um} 40 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C2 model=cap_cmim spiceprefix=X w=32.6e-6 l=32.6e-6 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} 0 470 0 0 {name=l6 lab=VSS}
T {C2 1.6 pF ripple pole} 40 380 0 0 0 0.2 0.2 {}
