* divn: loadable synchronous counter, divides div2.q by N/2 = 6 + {n1 n0} (6, 7, 8, 9).
*
* Ports: ck   in   div2.q (fout/2)
*        rstb in   active-low asynchronous reset to q0 = q1 = 1, q2 = q3 = q4 = 0: in every count that is
*                  the state just after out (q1) rises, so after release out falls and then rises one
*                  whole output period (N/2 clocks) later: the loop's first fb edge comes within the
*                  divider's latency of a reference edge, not at a random phase
*        n0   in   count select, LSB  } N/2 = 6 + 2 n1 + n0; n0, n1, rstb come from kit buffers at
*        n1   in   count select, MSB  } vdd level and may change at any time (see self-correction)
*        out  out  fout/N = 250 MHz: q1, high for 3 of 6, 3 of 7, 4 of 8 or 4 of 9 input cycles
*        vdd vss
*
* Topology: a five-flop Johnson (twisted-ring) counter q0 -> q1 -> q2 -> q3 -> q4 with a loaded
* feedback tap. Every flop shares one clock, so the counter is synchronous and its output comes
* straight from a flop (no decoding glitch); the count is loaded by choosing the feedback:
*   d0 = not( e2 q2 + e3 q3 + e4 q4 + q0b q1 + q1b q2 )
*   e2 = not n1   -> taps q2           (N/2 = 6: even ring of 3; N/2 = 7: with q3, odd ring of 4)
*   e3 = n0 or n1 -> taps q3           (N/2 = 8: even ring of 4; 7, 9: the odd ring's second tap)
*   e4 = n0 and n1 -> taps q4          (N/2 = 9: odd ring of 5 with q3)
* An even ring of k flops fed back inverted divides by 2k; feeding back the NOR of the last two
* divides by 2k - 1. The terms q0b q1 and q1b q2 are zero in every legal state that feeds a 1 back;
* they break the illegal cycles (e.g. 010 101), so the counter reaches its count from any state
* within two output cycles (checked by enumerating all 32 start states for each of the four counts).
* Devices: nmos_lvt / pmos_lvt, l = 20 nm (the kit's drawn length); 1 fin = the kit's smallest.

* Static master-slave flop, positive edge, asynchronous clear (rstb low: q = 0, qb = 1).
* Master transparent while ck is low, slave while ck is high; both hold through clocked feedback, so
* the state survives a stopped clock (the DCO is off during reset).
.subckt divn_dff d ck rstb rst q qb vdd vss
* local inverted clock
Npc ckn ck vdd vdd pmos_lvt l=20n nfin=1   $ drives 4 fins of clock gates: 1 fin switches them in a few ps
Nnc ckn ck vss vss nmos_lvt l=20n nfin=1   $ as the pmos
* master input gate, on while ck is low
Ntm1 d ckn m vss nmos_lvt l=20n nfin=1     $ smallest transmission gate: m carries two gates only
Ntm2 d ck m vdd pmos_lvt l=20n nfin=1      $ pmos half of the gate, equal strength in ASAP7
* master: mb = nand(m, rstb), so clear forces mb = 1
Npm1 mb m vdd vdd pmos_lvt l=20n nfin=1    $ nand pull-ups, 1 fin each: mb drives one gate and one keeper
Npm2 mb rstb vdd vdd pmos_lvt l=20n nfin=1 $ clear pull-up
Nnm1 mb m e vss nmos_lvt l=20n nfin=2      $ 2 fins in the 2-high stack: mb falls as fast as it rises
Nnm2 e rstb vss vss nmos_lvt l=20n nfin=2  $ stack foot, as Nnm1
* master keeper (clocked inverter mb -> m), on while ck is high
Npk1 f mb vdd vdd pmos_lvt l=20n nfin=1    $ 1-fin keeper: weak, holds m only
Npk2 m ckn f vdd pmos_lvt l=20n nfin=1     $ clock gate of the keeper
Nnk2 m ck g vss nmos_lvt l=20n nfin=1      $ clock gate of the keeper
Nnk1 g mb vss vss nmos_lvt l=20n nfin=1    $ 1-fin keeper
* slave input gate, on while ck is high
Nts1 mb ck s vss nmos_lvt l=20n nfin=1     $ smallest transmission gate
Nts2 mb ckn s vdd pmos_lvt l=20n nfin=1    $ pmos half
* slave: sb = nor(s, rst), so clear forces sb = 0 and, through the keeper, s = 1
Nps1 h s vdd vdd pmos_lvt l=20n nfin=2     $ 2 fins in the 2-high pmos stack: sb rises as fast as it falls
Nps2 sb rst h vdd pmos_lvt l=20n nfin=2    $ stack, as Nps1
Nns1 sb s vss vss nmos_lvt l=20n nfin=1    $ nor pull-downs, 1 fin each
Nns2 sb rst vss vss nmos_lvt l=20n nfin=1  $ clear pull-down
* slave keeper (clocked inverter sb -> s), on while ck is low
Npk3 j sb vdd vdd pmos_lvt l=20n nfin=1    $ weak keeper
Npk4 s ck j vdd pmos_lvt l=20n nfin=1      $ clock gate
Nnk4 s ckn k vss nmos_lvt l=20n nfin=1     $ clock gate
Nnk3 k sb vss vss nmos_lvt l=20n nfin=1    $ weak keeper
* outputs: q = not s, qb = not sb
Npq q s vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: q drives the next flop, the feedback gates and (q1) out
Nnq q s vss vss nmos_lvt l=20n nfin=2      $ as the pmos
Npqb qb sb vdd vdd pmos_lvt l=20n nfin=1   $ qb drives one feedback gate at most
Nnqb qb sb vss vss nmos_lvt l=20n nfin=1   $ as the pmos
Cckn ckn vss {cwire*kc}
Cm m vss {cwire*kc}
Cmb mb vss {cwire*kc}
Ce e vss {cwire*kc}
Cf f vss {cwire*kc}
Cg g vss {cwire*kc}
Cs s vss {cwire*kc}
Csb sb vss {cwire*kc}
Ch h vss {cwire*kc}
Cj j vss {cwire*kc}
Ck k vss {cwire*kc}
Cq q vss {cwire*kc}
Cqb qb vss {cwire*kc}
.ends divn_dff

* y = not(a1 a2 + b1 b2)
.subckt divn_aoi22 a1 a2 b1 b2 y vdd vss
Npa1 u a1 vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: y drives one nand3 input; a 2-high stack is fast enough at 5 GHz
Npa2 u a2 vdd vdd pmos_lvt l=20n nfin=1   $ as Npa1
Npb1 y b1 u vdd pmos_lvt l=20n nfin=1     $ as Npa1
Npb2 y b2 u vdd pmos_lvt l=20n nfin=1     $ as Npa1
Nna1 y a1 v vss nmos_lvt l=20n nfin=1     $ 1 fin, 2-high stack
Nna2 v a2 vss vss nmos_lvt l=20n nfin=1   $ as Nna1
Nnb1 y b1 w vss nmos_lvt l=20n nfin=1     $ as Nna1
Nnb2 w b2 vss vss nmos_lvt l=20n nfin=1   $ as Nna1
Cu u vss {cwire*kc}
Cv v vss {cwire*kc}
Cw w vss {cwire*kc}
Cy y vss {cwire*kc}
.ends divn_aoi22

.subckt divn ck rstb n0 n1 out vdd vss
* clear, active high, for the slaves' nor gates
Npr rst rstb vdd vdd pmos_lvt l=20n nfin=1   $ static signal: smallest inverter drives five nor inputs
Nnr rst rstb vss vss nmos_lvt l=20n nfin=1   $ as the pmos
* tap enables from n0, n1 (static; smallest devices)
Npe2 e2 n1 vdd vdd pmos_lvt l=20n nfin=1     $ e2 = not n1
Nne2 e2 n1 vss vss nmos_lvt l=20n nfin=1     $ smallest
Npo1 o1 n0 vdd vdd pmos_lvt l=20n nfin=1     $ o1 = nor(n0, n1), stacked pull-up
Npo2 e3b n1 o1 vdd pmos_lvt l=20n nfin=1     $ smallest
Nno1 e3b n0 vss vss nmos_lvt l=20n nfin=1    $ smallest
Nno2 e3b n1 vss vss nmos_lvt l=20n nfin=1    $ smallest
Npe3 e3 e3b vdd vdd pmos_lvt l=20n nfin=1    $ e3 = not e3b = n0 or n1
Nne3 e3 e3b vss vss nmos_lvt l=20n nfin=1    $ smallest
Npa1 e4b n0 vdd vdd pmos_lvt l=20n nfin=1    $ e4b = nand(n0, n1)
Npa2 e4b n1 vdd vdd pmos_lvt l=20n nfin=1    $ smallest
Nna1 e4b n0 a1 vss nmos_lvt l=20n nfin=1     $ smallest
Nna2 a1 n1 vss vss nmos_lvt l=20n nfin=1     $ smallest
Npe4 e4 e4b vdd vdd pmos_lvt l=20n nfin=1    $ e4 = n0 and n1
Nne4 e4 e4b vss vss nmos_lvt l=20n nfin=1    $ smallest
* feedback: d0 = not d0b, d0b = nand3(t1, t2, t3); X0 takes d0b and stores the complement
Xt1 e2 q2 e3 q3 t1 vdd vss divn_aoi22            $ not(e2 q2 + e3 q3)
Xt2 e4 q4 q0b q1 t2 vdd vss divn_aoi22           $ not(e4 q4 + q0b q1)
Npt3a t3 q1b vdd vdd pmos_lvt l=20n nfin=1   $ t3 = nand(q1b, q2), smallest
Npt3b t3 q2 vdd vdd pmos_lvt l=20n nfin=1    $ smallest
Nnt3a t3 q1b a3 vss nmos_lvt l=20n nfin=1    $ smallest
Nnt3b a3 q2 vss vss nmos_lvt l=20n nfin=1    $ smallest
Npd1 d0b t1 vdd vdd pmos_lvt l=20n nfin=1    $ d0b = nand3(t1, t2, t3): 1-fin pull-ups
Npd2 d0b t2 vdd vdd pmos_lvt l=20n nfin=1    $ smallest
Npd3 d0b t3 vdd vdd pmos_lvt l=20n nfin=1    $ smallest
Nnd1 d0b t1 a4 vss nmos_lvt l=20n nfin=2     $ 2 fins in the 3-high stack: d0b falls in time at ss
Nnd2 a4 t2 a5 vss nmos_lvt l=20n nfin=2      $ as Nnd1
Nnd3 a5 t3 vss vss nmos_lvt l=20n nfin=2     $ as Nnd1
* the ring
* X0 and X1 store their complements (input and outputs swapped), so the clear sets q0 = q1 = 1
X0 d0b ck rstb rst q0b q0 vdd vss divn_dff
X1 q0b ck rstb rst q1b q1 vdd vss divn_dff
X2 q1 ck rstb rst q2 q2b vdd vss divn_dff
X3 q2 ck rstb rst q3 q3b vdd vss divn_dff
X4 q3 ck rstb rst q4 q4b vdd vss divn_dff
* out: q1 through an inverter pair, so the retime's input and the wire to it load no feedback node
Npo3 o2 q1 vdd vdd pmos_lvt l=20n nfin=1     $ first inverter, smallest
Nno3 o2 q1 vss vss nmos_lvt l=20n nfin=1     $ smallest
Npo4 out o2 vdd vdd pmos_lvt l=20n nfin=2    $ 2 fins: clean edges into the retime flop
Nno4 out o2 vss vss nmos_lvt l=20n nfin=2    $ as the pmos
Crst rst vss {cwire*kc}
Ce2 e2 vss {cwire*kc}
Co1 o1 vss {cwire*kc}
Ce3b e3b vss {cwire*kc}
Ce3 e3 vss {cwire*kc}
Ca1 a1 vss {cwire*kc}
Ce4b e4b vss {cwire*kc}
Ce4 e4 vss {cwire*kc}
Ct1 t1 vss {cwire*kc}
Ct2 t2 vss {cwire*kc}
Ct3 t3 vss {cwire*kc}
Ca3 a3 vss {cwire*kc}
Ca4 a4 vss {cwire*kc}
Ca5 a5 vss {cwire*kc}
Cd0b d0b vss {cwire*kc}
Cq0 q0 vss {cwire*kc}
Cq0b q0b vss {cwire*kc}
Cq1 q1 vss {cwire*kc}
Cq1b q1b vss {cwire*kc}
Cq2 q2 vss {cwire*kc}
Cq2b q2b vss {cwire*kc}
Cq3 q3 vss {cwire*kc}
Cq3b q3b vss {cwire*kc}
Cq4 q4 vss {cwire*kc}
Cq4b q4b vss {cwire*kc}
Co2 o2 vss {cwire*kc}
Cout out vss {cwire*kc}
.ends divn
