* loop filter cell as xschem netlists it, for the lock bench's charge bookkeeping
.subckt lpf VCTRL NZ VSS
XR1 VCTRL NZ VSS rppd w=2e-6 l=69.5e-6 m=1 b=0
XC1 NZ VSS cap_cmim w=50e-6 l=50e-6 m=15
XC2 VCTRL VSS cap_cmim w=32.6e-6 l=32.6e-6 m=1
.ends
