* sfreg: source-follower regulator feeding the DCO ring's supply vreg from the digital rail.
* Ports: vdd vss en fast vreg. en (active high) turns it on; fast (active high) shorts the gate
* filter's resistor during start-up. en and fast arrive at vdd level from kit BUFx2 cells.
*
* How it works. R3/R2 set a tap t = 0.643 vdd (0.45 V at tt). The replica Nrep, a diode of the
* follower's length at the follower's current density, sits between the unfiltered gate node d and
* t, so d = t + Vgs; the follower drops the same Vgs, and vreg is the tap t, held (R5), not
* k vdd - Vgs. The replica's current (R1) adds to the tap, so a threshold shift still moves t by
* about G1/(G1+G2+G3) = 0.3 of itself (estimate). At ss, -40 C the gate needs more than vdd - t:
* the replica starves, d runs up to just under vdd, and vreg = vdd - Vgs(follower): the follower's
* width sets how high vreg is there.
* Ripple (R6): vdd reaches vreg by three paths at 100 MHz: the divider (filtered by Ct at the tap,
* Cdt across the replica and Rf-Cf at the gate), the follower's Cgd into the gate (against Cf) and
* its drain conductance (DIBL); the decap divides the last two by about gm / (omega Cdec).
* Ideal R and C scale by kr and kc; cwire*kc on every local net.
.subckt sfreg vdd vss en fast vreg
* control inverters on vdd (small: they drive only switch gates)
Nienp enb en vdd vdd pmos_lvt l=20n nfin=2
Nienn enb en vss vss nmos_lvt l=20n nfin=2
Nifap fastb fast vdd vdd pmos_lvt l=20n nfin=2
Nifan fastb fast vss vss nmos_lvt l=20n nfin=2
* divider: about 0.37 mA at tt (0.26 mW); its Thevenin 0.5 kohm keeps the replica's varying
* current from moving t by more than a few mV a corner, and with Ct it settles in about 10 ns
R3 vdd t {0.831k*kr}
R2 t foot {1.23k*kr}
* foot switch, on with en (Vgs = vdd): 256 fins keep its drop near 5 mV; off, no static current
Nft foot en vss vss nmos_lvt l=20n nfin=256
* replica branch: header (off with en = 0) and R1 give about 60 uA at tt, the follower's
* density at the ring's 2.8 mA; R1 is small so that at ss, where the replica starves, the gate
* still charges fast (d charges through R1 alone there)
Nhp top enb vdd vdd pmos_lvt l=20n nfin=64
R1 top d {0.8k*kr}
* replica: l = 30 nm like the follower; 600 fins = 60 uA at 0.1 uA a fin (follower: 2.8 mA on 30000)
Nrep d d t vss nmos_lvt l=30n nfin=600
* Cdt bypasses the replica's 1/gm (0.6 kohm) at 100 MHz, Ct filters the tap (tau 10 ns)
Cdt d t {5p*kc}
Ct t vss {20p*kc}
* gate filter: Cf = 36 pF is 100 x the follower's Cgd (0.34 pF) so the drain's ripple coupled into
* the gate stays near -40 dB; Rf with the divider's 0.45 kohm gives tau about 50 ns at tt
Rf d g {1.0k*kr}
Cf g vss {36p*kc}
* fast: PMOS across Rf (d near 0.65 V, so a PMOS with its gate at 0 conducts well; 64 fins, a
* few tens of ohm against Rf's 1 kohm)
Nfs g fastb d vdd pmos_lvt l=20n nfin=64
* en = 0: the gate is pulled to vss
Npd g enb vss vss nmos_lvt l=20n nfin=4
* follower: l = 30 nm (1.5 x minimum): DIBL 0.012 to 0.018 against 0.020 to 0.027 at 20 nm, for
* about 10 mV more Vgs. 30000 fins put it at 0.1 uA a fin at tt, deep subthreshold, so Vgs at
* ss, -40 C, 1.6 mA is about 0.23 V and vreg sits near 0.42 V with the gate just under vdd =
* 0.665 V; more fins would gain about 10 mV a doubling but add Cgd (0.011 fF a fin) to the gate
Nfol vdd g vreg vss nmos_lvt l=30n nfin=30000
* decoupling capacitor on vreg (ideal; 1 nF, 0.8 nF at kc = 0.8, the most the budget allows: the
* ripple is then about -40 dB at ff). As MOS capacitance (nmos_lvt, l = 100 nm, gate at vreg):
* 0.20 fF a fin, about 55 fF/um2, so about 0.018 mm2 (estimate)
Cdec vreg vss {1n*kc}
* wire load on every local net
Cw1 enb vss {cwire*kc}
Cw2 fastb vss {cwire*kc}
Cw3 t vss {cwire*kc}
Cw4 foot vss {cwire*kc}
Cw5 top vss {cwire*kc}
Cw6 d vss {cwire*kc}
Cw7 g vss {cwire*kc}
Cw8 vreg vss {cwire*kc}
.ends sfreg
