* Centre-tapped tank coil
.subckt coil tp tn ct vss

* series branches
L1 tp xp 1.07n $ smallest half coil whose border pair (75 um) fits 6 mW by the sizing's equations; the fit bench holds the equations to ngspice from 0.8 to 1.4 nH
R1 xp ct 2.69 $ Q = 10 at 4 GHz
L2 tn xn 1.07n $ matches L1
R2 xn ct 2.69 $ matches R1

* winding capacitance
C1 tp vss 20f $ winding estimate, outer turns
C2 tn vss 20f $ winding estimate, outer turns
C3 ct vss 10f $ winding estimate, centre tap
.ends coil
