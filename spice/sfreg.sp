* sfreg: source-follower regulator feeding the DCO ring's supply vreg from the digital rail.
* Ports: vdd vss en fast vreg. en (active high) turns it on; fast (active high, the logic's first
* 100 ns after en) charges the gate filter from a strong copy of the divider and replica. en and
* fast arrive at vdd level from kit BUFx2 cells.
*
* How it works. R3/R2 set a tap t = 0.643 vdd (0.45 V at tt). The replica Nrep, a diode of the
* follower's length at the follower's current density, sits between the unfiltered gate node d and
* t, so d = t + Vgs; the follower drops the same Vgs, and vreg is the tap t, held (R5), not
* k vdd - Vgs. The replica's current (R1) adds to the tap, so a threshold shift still moves t by
* about G1/(G1+G2+G3) = 0.3 of itself (estimate). At ss, -40 C the gate needs more than vdd - t:
* the replica starves, d runs up to just under vdd, and vreg = vdd - Vgs(follower): the follower's
* width sets how high vreg is there.
* Gate filter (R15): Rf = 7.5 Mohm and Cf = 50 pF put the gate's corner at 424 Hz x 1/(kr kc):
* 294 Hz at ss, 663 Hz at ff, under the tracking rule's bound at ff (10 mV x line regulation x
* pushing x 2 pi fc under a quarter of the final gear's Ki slew: 0.80 kHz at ff, 1.1 kHz at tt).
* Every device on the gate node g is held with Vgs = -0.65 V when off (an NMOS with its gate at 0
* and both ends near 0.65 V or above), so g's leakage is picoamperes at ff, 125 C, not the
* nanoamperes of an off PMOS across Rf (gate at vdd, 23 nS a fin at ff): no switch conductance
* sits across Rf, and g's DC error is the leakage times Rf.
* Start (fast): a copy of the divider and replica scaled 8 x (R / 8, fins x 8) makes the same d
* voltage from a low impedance (R1 / 8 = 100 ohm); a bootstrapped NMOS switch (gate at its
* input + about 0.63 V, the classic charged-capacitor switch) joins that copy to g for 100 ns,
* so the 50 pF charges with tau of about 10 ns at ss. The copy draws about 3.4 mA during fast
* only. Stress: the bootstrap lifts bg and cbt to about 1.36 V for those 100 ns; Nbc's gate-source
* and Nsw's gate-source (while g is still low) then see up to 1.35 V, once a start; nothing sits
* above vdd when fast = 0.
* Ripple (R6): vdd reaches vreg by three paths at 100 MHz: the divider (filtered by Ct at the tap,
* Cdt across the replica and Rf-Cf at the gate), the follower's Cgd into the gate (against Cf) and
* its drain conductance (DIBL); the decap divides the last two by about gm / (omega Cdec).
* Ideal R and C scale by kr and kc; cwire*kc on every local net.
.subckt sfreg vdd vss en fast vreg
* control inverters on vdd (small: they drive only switch gates); fastd re-buffers fast for the
* copy's 2048-fin foot, so the kit buffer on the fast pin drives only small gates, as before
Nienp enb en vdd vdd pmos_lvt l=20n nfin=2
Nienn enb en vss vss nmos_lvt l=20n nfin=2
Nifap fastb fast vdd vdd pmos_lvt l=20n nfin=2
Nifan fastb fast vss vss nmos_lvt l=20n nfin=2
Nifdp fastd fastb vdd vdd pmos_lvt l=20n nfin=16
Nifdn fastd fastb vss vss nmos_lvt l=20n nfin=16
* divider: about 0.37 mA at tt (0.26 mW); its Thevenin 0.5 kohm keeps the replica's varying
* current from moving t by more than a few mV a corner, and with Ct it settles in about 10 ns
R3 vdd t {0.831k*kr}
R2 t foot {1.23k*kr}
* foot switch, on with en (Vgs = vdd): 256 fins keep its drop near 5 mV; off, no static current
Nft foot en vss vss nmos_lvt l=20n nfin=256
* replica branch: header (off with en = 0) and R1 give about 60 uA at tt, the follower's
* density at the ring's 2.8 mA
Nhp top enb vdd vdd pmos_lvt l=20n nfin=64
R1 top d {0.8k*kr}
* replica: l = 30 nm like the follower; 600 fins = 60 uA at 0.1 uA a fin (follower: 2.8 mA on 30000)
Nrep d d t vss nmos_lvt l=30n nfin=600
* Cdt bypasses the replica's 1/gm (0.6 kohm) at 100 MHz, Ct filters the tap (tau 10 ns)
Cdt d t {5p*kc}
Ct t vss {20p*kc}
* gate filter: Rf x Cf = 375 us (424 Hz at tt; ss 294 Hz, ff 663 Hz with kr kc 1.2 and 0.8).
* Cf = 50 pF is 147 x the follower's Cgd (0.34 pF), so the drain's ripple coupled into the gate
* stays near -43 dB, and the start copy charges it in about 10 ns; Rf then follows from the corner
* (7.5 Mohm: the gate's leakage, a few pA at ff, 125 C, times Rf is tens of uV)
Rf d g {7.5Meg*kr}
Cf g vss {50p*kc}
* start copy (on only while fast = 1): the divider, header, R1 and replica scaled 8 x, so dp
* sits at d's voltage (the same currents per fin and the same resistor ratios) from an eighth of
* its impedance; no filter capacitors (the start does not read the ripple). With fast = 0 its
* foot is off, no current flows, and dp floats up to vdd through R1c.
R3c vdd tc {0.831k/8*kr}
R2c tc footc {1.23k/8*kr}
Nftc footc fastd vss vss nmos_lvt l=20n nfin=2048
Nhpc topc enb vdd vdd pmos_lvt l=20n nfin=512
R1c topc dp {0.8k/8*kr}
Nrepc dp dp tc vss nmos_lvt l=30n nfin=4800
* bootstrapped switch dp -> g. 64 fins at Vgs about 0.63 V: about 100 ohm, as R1c. Off (fast = 0):
* its gate bg at 0 with dp near vdd and g near 0.65 V, Vgs = -0.65 V (leakage in the fA to pA range).
Nsw dp bg g vss nmos_lvt l=20n nfin=64
* fast = 0: Cb's bottom (cbb) at 0 (Nb1), its top (cbt) at vdd through Nbt (gate bg = 0), bg held
* at 0 by Nb3 under the cascode Nb3c (gate vdd: no device sees more than vdd across it).
* fast = 1: xg falls (Nb9 under the cascode Nb10), Nbc joins cbt to bg, bg turns Nb4 on, which lifts
* cbb to dp: bg = dp + vdd x Cb / (Cb + bg's load) and Nbt is off (its gate at cbt's level).
* Cb = 0.3 pF is about 20 x bg's load (Nsw's 64 gates and the small devices): a boost of 0.95 vdd.
Nb1 cbb fastb vss vss nmos_lvt l=20n nfin=8
Nbt cbt bg vdd vdd pmos_lvt l=20n nfin=8
Cb cbt cbb {0.3p*kc}
Nb3c bg vdd b3 vss nmos_lvt l=20n nfin=4
Nb3 b3 fastb vss vss nmos_lvt l=20n nfin=4
Nb4 cbb bg dp vss nmos_lvt l=20n nfin=8
Nbc bg xg cbt vdd pmos_lvt l=20n nfin=8
Nb7 xg fast vdd vdd pmos_lvt l=20n nfin=2
Nb9 xg fast b9 vss nmos_lvt l=20n nfin=2
Nb10 b9 vdd vss vss nmos_lvt l=20n nfin=2
* en = 0: the gate is pulled to vss through Npd, whose source spd is pulled to 0 with en = 0 and
* held at vdd with en = 1, so the off Npd sees Vgs = -0.65 V (an NMOS off at Vgs = 0 would leak
* about 5 nA a fin at ff, 125 C: 40 mV across Rf)
Npd g enb spd vss nmos_lvt l=20n nfin=4
Nspd spd enb vss vss nmos_lvt l=20n nfin=2
Npsp spd enb vdd vdd pmos_lvt l=20n nfin=2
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
Cw3 fastd vss {cwire*kc}
Cw4 t vss {cwire*kc}
Cw5 foot vss {cwire*kc}
Cw6 top vss {cwire*kc}
Cw7 d vss {cwire*kc}
Cw8 g vss {cwire*kc}
Cw9 tc vss {cwire*kc}
Cw10 footc vss {cwire*kc}
Cw11 topc vss {cwire*kc}
Cw12 dp vss {cwire*kc}
Cw13 bg vss {cwire*kc}
Cw14 cbb vss {cwire*kc}
Cw15 cbt vss {cwire*kc}
Cw16 b3 vss {cwire*kc}
Cw17 xg vss {cwire*kc}
Cw18 b9 vss {cwire*kc}
Cw19 spd vss {cwire*kc}
Cw20 vreg vss {cwire*kc}
.ends sfreg
