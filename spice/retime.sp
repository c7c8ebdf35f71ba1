* retime: re-clocks divn's output on a rising edge of loc, so the detector sees an edge timed by the
* DCO alone, whatever the counter's delay.
*
* Ports: ck  in   loc, the DCO's full-swing local clock
*        d   in   divn.out (250 MHz)
*        q   out  fb  (to the detector's db)
*        qb  out  fbb (to the detector's d)
*        vdd vss
*
* The detector compares q against qb, so the two must cross at one instant: they come from two
* equal static master-slave flops on one local clock pair, one sampling d and one sampling d
* inverted, each through an equal output inverter. d is settled long before the sampling edge (it
* changes one div2 + divn delay after the previous loc edge), so the inverter on d costs no margin.
* Static flops (clocked keepers) rather than TSPC: d holds for many loc cycles, and a TSPC stage
* whose input holds low glitches its output on every clock edge, which the detector would see.
* Devices: nmos_lvt / pmos_lvt, l = 20 nm (the kit's drawn length); 1 fin = the kit's smallest.

* Static master-slave flop, positive edge, clocks ck and ckn from the cell. q = d after the edge.
.subckt retime_dff d ck ckn q vdd vss
* master input gate, on while ck is low
Ntm1 d ckn m vss nmos_lvt l=20n nfin=1     $ smallest transmission gate: m carries two gates only
Ntm2 d ck m vdd pmos_lvt l=20n nfin=1      $ pmos half, equal strength in ASAP7
Npm mb m vdd vdd pmos_lvt l=20n nfin=1     $ master inverter: drives the slave gate and the keeper only
Nnm mb m vss vss nmos_lvt l=20n nfin=1     $ as the pmos
* master keeper, on while ck is high
Npk1 f mb vdd vdd pmos_lvt l=20n nfin=1    $ 1-fin keeper: holds m only
Npk2 m ckn f vdd pmos_lvt l=20n nfin=1     $ clock gate of the keeper
Nnk2 m ck g vss nmos_lvt l=20n nfin=1      $ clock gate of the keeper
Nnk1 g mb vss vss nmos_lvt l=20n nfin=1    $ 1-fin keeper
* slave input gate, on while ck is high: its delay is the clock-to-q, so 2 fins
Nts1 mb ck s vss nmos_lvt l=20n nfin=2     $ 2 fins: s follows mb within a few ps of the edge
Nts2 mb ckn s vdd pmos_lvt l=20n nfin=2    $ pmos half, as the nmos
* slave inverter and keeper (on while ck is low)
Nps sb s vdd vdd pmos_lvt l=20n nfin=1     $ slave inverter feeds the keeper only
Nns sb s vss vss nmos_lvt l=20n nfin=1     $ as the pmos
Npk3 j sb vdd vdd pmos_lvt l=20n nfin=1    $ weak keeper
Npk4 s ck j vdd pmos_lvt l=20n nfin=1      $ clock gate
Nnk4 s ckn k vss nmos_lvt l=20n nfin=1     $ clock gate
Nnk3 k sb vss vss nmos_lvt l=20n nfin=1    $ weak keeper
* output inverter: q = not s = d
Npq q s vdd vdd pmos_lvt l=20n nfin=4      $ 4 fins: sharp edges at the detector (about 5 ps), so its
Nnq q s vss vss nmos_lvt l=20n nfin=4      $ voltage offset maps to a small timing offset; as the pmos
Cm m vss {cwire*kc}
Cmb mb vss {cwire*kc}
Cf f vss {cwire*kc}
Cg g vss {cwire*kc}
Cs s vss {cwire*kc}
Csb sb vss {cwire*kc}
Cj j vss {cwire*kc}
Ck k vss {cwire*kc}
.ends retime_dff

.subckt retime ck d q qb vdd vss
* local inverted clock, shared by both flops so they switch on the same clock pair
Npc ckn ck vdd vdd pmos_lvt l=20n nfin=2   $ drives 12 fins of clock gates in both flops: 2 fins
Nnc ckn ck vss vss nmos_lvt l=20n nfin=2   $ as the pmos
* d inverted for the complementary flop
Npd dn d vdd vdd pmos_lvt l=20n nfin=1     $ smallest: d settles long before the edge
Nnd dn d vss vss nmos_lvt l=20n nfin=1     $ smallest
Xa d ck ckn q vdd vss retime_dff
Xb dn ck ckn qb vdd vss retime_dff
Cckn ckn vss {cwire*kc}
Cdn dn vss {cwire*kc}
Cq q vss {cwire*kc}
Cqb qb vss {cwire*kc}
.ends retime
