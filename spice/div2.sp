* div2: true single-phase clock (TSPC) divide-by-2 of the DCO's local clock.
*
* Ports: ck  in   loc, the DCO's full-swing local clock (vdd level, 3.0 to 4.5 GHz in use, up to
*                 about 9 GHz at the fast corner's top band)
*        ckb out  ck inverted by one inverter inside the cell. The TSPC core needs one phase only, so
*                 ckb is an output, not an input: the top gets the opposite phase of loc without a
*                 second branch from obuf, and loc sees one fixed, known load whatever uses ckb.
*        q   out  fout/2, rising on a rising edge of ck (divn's clock, the logic's frequency counter)
*        qb  out  complement of q
*        vdd vss
*
* q and qb are timed alike: each comes from its own TSPC flop clocked by the same edge of ck
* (flop a toggles, flop b copies a's output, so b's state is always the complement of a's), through
* equal output inverters, with dummy gates so that both state nodes and both outputs see equal loads.
* Flop b corrects itself one cycle after power-up whatever its start state.
* Devices: nmos_lvt / pmos_lvt, l = 20 nm (the kit's drawn length); 1 fin = the kit's smallest device.

* One positive-edge TSPC flop (Yuan-Svensson, 9 devices less the output inverter); z = not d after
* each rising edge of ck, held while ck is low.
.subckt div2_tspc d ck z vdd vss
* stage 1, p-latch, transparent while ck is low: x = not d
Np1 a d vdd vdd pmos_lvt l=20n nfin=2   $ two stacked pmos: 2 fins each so x rises within a quarter cycle at 10 GHz, ss
Np2 x ck a vdd pmos_lvt l=20n nfin=2    $ clock gate of the stack, as wide as Np1
Nn1 x d vss vss nmos_lvt l=20n nfin=1   $ single nmos pull-down: 1 fin beats the 2-fin pmos stack; keeps d's load small
* stage 2, precharged high while ck is low, y = not x while ck is high
Np3 y ck vdd vdd pmos_lvt l=20n nfin=1  $ precharge: half a cycle to charge y, 1 fin is ample
Nn2 y x b vss nmos_lvt l=20n nfin=2     $ evaluate stack: 2 fins so y falls before z's pull-down fights it (sets fmax)
Nn3 b ck vss vss nmos_lvt l=20n nfin=2  $ clock foot of the stack, as wide as Nn2
* stage 3, n-latch: z = not y while ck is high, held while ck is low
Np4 z y vdd vdd pmos_lvt l=20n nfin=2   $ z pull-up: drives the output inverter and, in flop a, stage 1's feedback
Nn4 z ck c vss nmos_lvt l=20n nfin=1    $ clock gate of z's pull-down; 1 fin keeps the glitch while y falls small
Nn5 c y vss vss nmos_lvt l=20n nfin=2   $ 2 fins: z falls as fast as it rises through the 1-fin clock gate
Ca a vss {cwire*kc}
Cx x vss {cwire*kc}
Cy y vss {cwire*kc}
Cb b vss {cwire*kc}
Cc c vss {cwire*kc}
Cz z vss {cwire*kc}
.ends div2_tspc

.subckt div2 ck ckb q qb vdd vss
* the inverted clock for the top
Npk ckb ck vdd vdd pmos_lvt l=20n nfin=1  $ smallest inverter: ckb feeds at most a gate or two at the top
Nnk ckb ck vss vss nmos_lvt l=20n nfin=1  $ as the pmos: equal rise and fall (ASAP7 p and n fins are near equal)
* flop a toggles: its state za is fed back to its own input
Xa za ck za vdd vss div2_tspc
* flop b copies q (= not za), so zb = not za after every edge and qb = not q, switched by the same edge
Xb q ck zb vdd vss div2_tspc
* dummy inverter on zb, its gates equal to flop a's stage-1 input on za (Np1 2 fins, Nn1 1 fin);
* a working inverter (into its own small node) rather than gates with source and drain tied, which
* leave the models' internal nodes without a DC path
Npdz dz zb vdd vdd pmos_lvt l=20n nfin=2   $ matches Np1 of flop a
Nndz dz zb vss vss nmos_lvt l=20n nfin=1   $ matches Nn1 of flop a
* output inverters, equal
Npq q za vdd vdd pmos_lvt l=20n nfin=3   $ 3 fins: q clocks divn's five flops (about 3 fF with wire) in under 10 ps
Nnq q za vss vss nmos_lvt l=20n nfin=3   $ as the pmos: q rises and falls alike
Npqb qb zb vdd vdd pmos_lvt l=20n nfin=3 $ equal to q's inverter, so qb switches with q
Nnqb qb zb vss vss nmos_lvt l=20n nfin=3 $ equal to q's inverter
* dummy inverter on qb, its gates equal to flop b's stage-1 input on q (Np1 2 fins, Nn1 1 fin)
Npdq dq qb vdd vdd pmos_lvt l=20n nfin=2  $ matches Np1 of flop b
Nndq dq qb vss vss nmos_lvt l=20n nfin=1  $ matches Nn1 of flop b
Cza za vss {cwire*kc}
Czb zb vss {cwire*kc}
Cckb ckb vss {cwire*kc}
Cdz dz vss {cwire*kc}
Cdq dq vss {cwire*kc}
Cq q vss {cwire*kc}
Cqb qb vss {cwire*kc}
.ends div2
