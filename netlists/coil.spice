* Centre-tapped differential coil, pi model. The kit has no inductor model; this is the project's only
* ideal element and it stays outside every drawn block. CT goes to vcc.
.subckt coil TP TN CT VSS
* 0.6 nH differential: the largest the band plan allows, for the most tank resistance at 4 mA
L1 TP 1 0.3n
L2 CT 2 0.3n
* Q = 10 at 7.75 GHz: 2*pi*7.75G*0.6n/10 = 2.92 ohm in all, half a side
R1 1 CT 1.46
R2 2 TN 1.46
* substrate under each end: oxide capacitance in series with the substrate's resistance
* (adds about 2.6 kohm a side in parallel at 7.75 GHz, 5 % of the tank's loss)
COX1 TP 3 20f
RSUB1 3 VSS 500
COX2 TN 4 20f
RSUB2 4 VSS 500
.ends coil
