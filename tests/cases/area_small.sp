* A small netlist with known area figures (tests/test_area_estimate.py): two devices, a capacitor,
* a wire load, a resistor, and a load subcircuit instantiated twice.
.subckt leaf n vss g
Nsw n g vss vss nmos_lvt l=20n nfin=4
Cl n vss {2f*kc}
.ends
.subckt top a b vss
Np1 a b vdd vdd pmos_lvt l=20n nfin=2
Nn1 a b vss vss nmos_lvt l=100n
+ nfin=3 m=2
C1 a vss 1p
Cw1 a vss {cwire*kc}
R1 a b {1.5k*kr}
X1 a vss b leaf
X2 b vss a leaf
.ends
