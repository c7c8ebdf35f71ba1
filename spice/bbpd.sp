* bbpd: bang-bang phase detector, a StrongARM latch clocked by the reference and a NAND SR latch.
*
* Ports: ck  in   ref (250 MHz, from refrx)
*        d   in   fbb (retime.qb)
*        db  in   fb  (retime.q)
*        q   out  1 when fb is still low at ck's rising edge: fb late, the logic raises the code
*        qb  out  complement of q
*        vdd vss
*
* Sense: while ck is low every node of the StrongARM is precharged to vdd and both SR inputs sit
* high (the latch holds the last decision). At ck's rising edge the tail turns on; the input device
* with the higher gate (d, buffered to di, when fb is low) discharges its own side first, so that
* side's output (sp) falls and sets q = nand(spb, qb) = 1. With d = fbb, db = fb: fb low at the edge
* gives q = 1.
* Devices: nmos_lvt / pmos_lvt, l = 20 nm (the kit's drawn length). Mismatch is drawn per device, so
* each input device is four parallel 2-fin devices: their threshold errors average (sigma / 2), as a
* device of four times the area would by Pelgrom's law.
.subckt bbpd ck d db q qb vdd vss
* input buffers: di = d and dbi = db through two inverters each. The latch decides some ps after
* ck's edge (its tail must first pull the pair's drains down), so it samples late; the buffers'
* delay in front of the pair moves the pins' zero-phase point back onto ck's edge, and tracks the
* latch over corners (both are gate delays). They also keep the pair's kickback off fb and fbb.
* Each inverter is two parallel devices a side, so its threshold errors average.
Npx1 dx d vdd vdd pmos_lvt l=20n nfin=2      $ first stage, 2 x 2 fins: drives stage 2 fast, so the
Npx2 dx d vdd vdd pmos_lvt l=20n nfin=2      $ two stages' delay sits just under the latch's lag
*                                              (2 x 1 fin here: zero point 1.8 ps early at tt)
Nnx1 dx d vss vss nmos_lvt l=20n nfin=2      $ as the pmos; 4 fins of gate on fb/fbb in all
Nnx2 dx d vss vss nmos_lvt l=20n nfin=2
Npi1 di dx vdd vdd pmos_lvt l=20n nfin=1     $ second stage, 2 x 1 fin into the pair's 8 fins: slow
Npi2 di dx vdd vdd pmos_lvt l=20n nfin=1     $ enough that the two stages' delay matches the
Nni1 di dx vss vss nmos_lvt l=20n nfin=1     $ latch's lag (set on the bench's zero-phase point)
Nni2 di dx vss vss nmos_lvt l=20n nfin=1
Npy1 dbx db vdd vdd pmos_lvt l=20n nfin=2    $ the same on db
Npy2 dbx db vdd vdd pmos_lvt l=20n nfin=2
Nny1 dbx db vss vss nmos_lvt l=20n nfin=2
Nny2 dbx db vss vss nmos_lvt l=20n nfin=2
Npj1 dbi dbx vdd vdd pmos_lvt l=20n nfin=1
Npj2 dbi dbx vdd vdd pmos_lvt l=20n nfin=1
Nnj1 dbi dbx vss vss nmos_lvt l=20n nfin=1
Nnj2 dbi dbx vss vss nmos_lvt l=20n nfin=1
* tail
Nt t ck vss vss nmos_lvt l=20n nfin=4        $ 4 fins: a lag of about 9 ps for the buffers to match;
*                                              8 fins cut it to 6.6 ps but cost twice the current
* input pair: di on the set side (ps node), dbi on the reset side (pr node)
Nd1 ps di t vss nmos_lvt l=20n nfin=2        $ 4 x 2 fins a side: mismatch averages over four devices
Nd2 ps di t vss nmos_lvt l=20n nfin=2        $ (see above)
Nd3 ps di t vss nmos_lvt l=20n nfin=2
Nd4 ps di t vss nmos_lvt l=20n nfin=2
Ndb1 pr dbi t vss nmos_lvt l=20n nfin=2      $ the same on dbi
Ndb2 pr dbi t vss nmos_lvt l=20n nfin=2
Ndb3 pr dbi t vss nmos_lvt l=20n nfin=2
Ndb4 pr dbi t vss nmos_lvt l=20n nfin=2
* regeneration tails: the pair's drains to ground once the pair has steered, on ckd (ck through two
* inverters). fb's own edge reaches di/dbi a few ps after ck, so near the balance the side that began
* to fall loses its input device; without these the latch's nmos then had no source current and its
* output floated part-way down for the whole half period.
Nkn1 ckn ck vss vss nmos_lvt l=20n nfin=1     $ 1 fin each: about 15 ps to ckd at ss, after the pair
Nkp1 ckn ck vdd vdd pmos_lvt l=20n nfin=1     $ has steered
Nkn2 ckd ckn vss vss nmos_lvt l=20n nfin=1
Nkp2 ckd ckn vdd vdd pmos_lvt l=20n nfin=1
Nes ps ckd vss vss nmos_lvt l=20n nfin=2      $ as the latch nmos: the latch regenerates on its own tail
Ner pr ckd vss vss nmos_lvt l=20n nfin=2      $ as Nes
* cross-coupled latch: sp on the d side, rp on the db side
Nls sp rp ps vss nmos_lvt l=20n nfin=2       $ 2 fins: regeneration time constant of a few ps at ss
Nlr rp sp pr vss nmos_lvt l=20n nfin=2       $ as Nls
Nps sp rp vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins, as the nmos: restores the winning side to vdd
Npr rp sp vdd vdd pmos_lvt l=20n nfin=2      $ as Nps
* precharge while ck is low (outputs and the pair's drains, so no charge is left from the last decision)
Npc1 sp ck vdd vdd pmos_lvt l=20n nfin=1     $ 1 fin: a half period of ref (2 ns) to precharge
Npc2 rp ck vdd vdd pmos_lvt l=20n nfin=1     $ as Npc1
Npc3 ps ck vdd vdd pmos_lvt l=20n nfin=1     $ as Npc1
Npc4 pr ck vdd vdd pmos_lvt l=20n nfin=1     $ as Npc1
* buffers between the latch and the SR latch: spb = sp, rpb = rp. A NAND input loads its driver by an
* amount that depends on the other input, so sp and rp straight into the SR latch saw loads set by the
* last decision, and the balance moved by 0.4 ps with it at ss. An inverter's input does not.
Nsn1 spn sp vss vss nmos_lvt l=20n nfin=1     $ 1 fin: the least load on sp and rp
Nsp1 spn sp vdd vdd pmos_lvt l=20n nfin=1
Nsn2 spb spn vss vss nmos_lvt l=20n nfin=1
Nsp2 spb spn vdd vdd pmos_lvt l=20n nfin=1
Nrn1 rpn rp vss vss nmos_lvt l=20n nfin=1     $ the same on rp
Nrp1 rpn rp vdd vdd pmos_lvt l=20n nfin=1
Nrn2 rpb rpn vss vss nmos_lvt l=20n nfin=1
Nrp2 rpb rpn vdd vdd pmos_lvt l=20n nfin=1
* NAND SR latch: q = nand(spb, qb), qb = nand(rpb, q)
Npq1 q spb vdd vdd pmos_lvt l=20n nfin=1     $ 1-fin pull-ups: q drives the cross gate and the logic's input
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=1      $ as Npq1
Nnq1 q spb a vss nmos_lvt l=20n nfin=2       $ 2 fins in the 2-high stack: q falls as fast as it rises
Nnq2 a qb vss vss nmos_lvt l=20n nfin=2      $ as Nnq1
Npqb1 qb rpb vdd vdd pmos_lvt l=20n nfin=1   $ mirror of q's gate
Npqb2 qb q vdd vdd pmos_lvt l=20n nfin=1     $ as Npq2
Nnqb1 qb rpb b vss nmos_lvt l=20n nfin=2     $ as Nnq1
Nnqb2 b q vss vss nmos_lvt l=20n nfin=2      $ as Nnq2
Cdx dx vss {cwire*kc}
Cdbx dbx vss {cwire*kc}
Cdi di vss {cwire*kc}
Cdbi dbi vss {cwire*kc}
Ct t vss {cwire*kc}
Cps ps vss {cwire*kc}
Cpr pr vss {cwire*kc}
Csp sp vss {cwire*kc}
Crp rp vss {cwire*kc}
Ca a vss {cwire*kc}
Cb b vss {cwire*kc}
Cckn ckn vss {cwire*kc}
Cckd ckd vss {cwire*kc}
Cspn spn vss {cwire*kc}
Cspb spb vss {cwire*kc}
Crpn rpn vss {cwire*kc}
Crpb rpb vss {cwire*kc}
Cq q vss {cwire*kc}
Cqb qb vss {cwire*kc}
.ends bbpd
