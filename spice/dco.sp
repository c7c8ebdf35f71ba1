* dco: three-stage inverter ring on vreg with a 6-bit band bank and a 7-bit fine DAC on every node.
*
* Ports: vreg vdd vss b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 p0 p1 p2
*   vreg        ring supply from sfreg (range bench runs: 0.412 V ss, 0.450 V tt, 0.495 V ff)
*   vdd         not used inside: every control is re-buffered on vreg (R11); the port is kept so
*               that the top ties the cell to the rail its control buffers sit on
*   b5..b0      band code, binary, MSB b5; f6..f0 fine code, binary, MSB f6. Each arrives at vdd
*               level from a kit BUFx2 on vdd. Higher code = higher frequency.
*   p0 p1 p2    the ring nodes, 0 to vreg; p0 feeds obuf, p1 and p2 get matched dummy loads
*
* How it works. Each control pin drives one inverter on vreg; its output g = not(bit), at vreg or
* vss, is the gate of one NMOS switch a node that grounds the bottom plate of that bit's capacitor.
* bit = 0: switch on, capacitor on the node, lower frequency; bit = 1: switch off, the capacitor
* floats on its bottom plate's small parasitics and nearly leaves the node. No vdd level reaches a
* switch, and the source of every switch sits at vss, so its gate drive is the whole vreg.
*
* Sizing (the DCO design notes hold the runs). Near threshold the ring is current-
* limited: its supply current is set by its fins, not by its load (4.23 uA a fin of ring device at
* 0.45 V, tt), and f = K / C_node with K = I / (3 vreg). Ideal capacitors move with kc (1.2 at ss,
* 0.8 at ff) the same way as the current, and sfreg's vreg moves the same way again, so one code's
* frequency moves by 3.0 (top code) to 4.5 (bottom code) from ss to ff (range bench, schematic).
* The rows then fix the ends: f(band 63, fine 127) >= 4.5 GHz at ss and f(band 0, fine 0) <= 3.0 GHz
* at ff; K fitted per node from the first sizing's runs: 1149 (ss), 2151 (tt), 3734 (ff) GHz fF.
*   ring fins   672 n + 672 p a stage: 672 x 4.23 uA = 2.84 mA, 2.0 mW from vdd at tt
*   top code    C_top(ss) = K_ss / 4.65 GHz = 247 fF = ring and switch parasitics 107 fF + 1.2 x 116
*               fF: Cfix 113 fF (the rest is wire and the off capacitors' series parasitics)
*   bottom code C_bot(ff) = K_ff / 2.92 GHz = 1279 fF = C_top(ff) 268 fF + 0.8 x (bank + fine),
*               so bank + fine = 1263 fF effective
*   band LSB    63 Cb + 127 Cf = 1263 fF with 127 Cf = 1.3 Cb (fine range 1.3 band steps: about
*               23% overlap against the 10% row): Cb = 19.67 fF, Cf = 0.200 fF (effective steps)
*   switches    band: Ron Cu = 5 ps at tt (8 kohm a fin at vgs = 0.45 V, 20 nm): 32 fins for
*               19.67 fF, binary up to 1024; off, a fin adds 0.011 fF at the bottom plate. Fine:
*               one fin for the LSB, binary up to 64 (Ron Cu under 2.5 ps)
*   caps        each nominal Cu gives the effective step dC = Cu^2 / (Cu + Cbp), Cbp = wire 0.15 fF +
*               0.011 fF a switch fin: the capacitor is sized so that dC is binary, which keeps
*               the fine DAC's small bits binary despite the wire load on their bottom plates
*               (fine 63 -> 64 measured 0.96 to 1.16 LSB over the corners)
* Lengths: ring 40 nm (2 x minimum, flicker; self-loaded, the ring still runs at 14.8 GHz at ss);
* switches and control inverters 20 nm (on resistance; they are static while the ring runs).
* Every local net carries {cwire*kc}; ideal capacitors scale by kc.

.subckt dco vreg vdd vss b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 p0 p1 p2

* ---- control re-buffers on vreg: g = not(bit) at vreg level (R11) ----
* Each drives the gates of its bit's three switches (one a node); 1 fin an inverter for every
* 128 switch fins it drives (gate about 0.03 fF a fin, estimate) settles a gate within about 0.1 ns.
Nib0p gb0 b0 vreg vreg pmos_lvt l=20n nfin=2
Nib0n gb0 b0 vss vss nmos_lvt l=20n nfin=2
Nib1p gb1 b1 vreg vreg pmos_lvt l=20n nfin=2
Nib1n gb1 b1 vss vss nmos_lvt l=20n nfin=2
Nib2p gb2 b2 vreg vreg pmos_lvt l=20n nfin=3
Nib2n gb2 b2 vss vss nmos_lvt l=20n nfin=3
Nib3p gb3 b3 vreg vreg pmos_lvt l=20n nfin=6
Nib3n gb3 b3 vss vss nmos_lvt l=20n nfin=6
Nib4p gb4 b4 vreg vreg pmos_lvt l=20n nfin=12
Nib4n gb4 b4 vss vss nmos_lvt l=20n nfin=12
Nib5p gb5 b5 vreg vreg pmos_lvt l=20n nfin=24
Nib5n gb5 b5 vss vss nmos_lvt l=20n nfin=24
* fine: at most 3 x 64 switch fins: 2 fins each
Nif0p gf0 f0 vreg vreg pmos_lvt l=20n nfin=2
Nif0n gf0 f0 vss vss nmos_lvt l=20n nfin=2
Nif1p gf1 f1 vreg vreg pmos_lvt l=20n nfin=2
Nif1n gf1 f1 vss vss nmos_lvt l=20n nfin=2
Nif2p gf2 f2 vreg vreg pmos_lvt l=20n nfin=2
Nif2n gf2 f2 vss vss nmos_lvt l=20n nfin=2
Nif3p gf3 f3 vreg vreg pmos_lvt l=20n nfin=2
Nif3n gf3 f3 vss vss nmos_lvt l=20n nfin=2
Nif4p gf4 f4 vreg vreg pmos_lvt l=20n nfin=2
Nif4n gf4 f4 vss vss nmos_lvt l=20n nfin=2
Nif5p gf5 f5 vreg vreg pmos_lvt l=20n nfin=2
Nif5n gf5 f5 vss vss nmos_lvt l=20n nfin=2
Nif6p gf6 f6 vreg vreg pmos_lvt l=20n nfin=2
Nif6n gf6 f6 vss vss nmos_lvt l=20n nfin=2

* ---- the ring: p0 -> p1 -> p2 -> p0 ----
* 672 + 672 fins at 40 nm: 2.84 mA at tt (2.0 mW from vdd through sfreg); n and p alike, since
* ASAP7 LVT n and p fins carry about equal current near threshold.
Nr0p p1 p0 vreg vreg pmos_lvt l=40n nfin=672
Nr0n p1 p0 vss vss nmos_lvt l=40n nfin=672
Nr1p p2 p1 vreg vreg pmos_lvt l=40n nfin=672
Nr1n p2 p1 vss vss nmos_lvt l=40n nfin=672
Nr2p p0 p2 vreg vreg pmos_lvt l=40n nfin=672
Nr2n p0 p2 vss vss nmos_lvt l=40n nfin=672

* ---- one node's load: fixed capacitor, band bank, fine DAC (instantiated on p0, p1, p2) ----
Xl0 p0 vss gb0 gb1 gb2 gb3 gb4 gb5 gf0 gf1 gf2 gf3 gf4 gf5 gf6 dco_load
Xl1 p1 vss gb0 gb1 gb2 gb3 gb4 gb5 gf0 gf1 gf2 gf3 gf4 gf5 gf6 dco_load
Xl2 p2 vss gb0 gb1 gb2 gb3 gb4 gb5 gf0 gf1 gf2 gf3 gf4 gf5 gf6 dco_load

* wire load on every local net
Cwp0 p0 vss {cwire*kc}
Cwp1 p1 vss {cwire*kc}
Cwp2 p2 vss {cwire*kc}
Cwgb0 gb0 vss {cwire*kc}
Cwgb1 gb1 vss {cwire*kc}
Cwgb2 gb2 vss {cwire*kc}
Cwgb3 gb3 vss {cwire*kc}
Cwgb4 gb4 vss {cwire*kc}
Cwgb5 gb5 vss {cwire*kc}
Cwgf0 gf0 vss {cwire*kc}
Cwgf1 gf1 vss {cwire*kc}
Cwgf2 gf2 vss {cwire*kc}
Cwgf3 gf3 vss {cwire*kc}
Cwgf4 gf4 vss {cwire*kc}
Cwgf5 gf5 vss {cwire*kc}
Cwgf6 gf6 vss {cwire*kc}
.ends dco

* The load of one ring node. gbK / gfK high (vreg) puts that bit's capacitor on the node.
.subckt dco_load n vss gb0 gb1 gb2 gb3 gb4 gb5 gf0 gf1 gf2 gf3 gf4 gf5 gf6
* fixed capacitor: sets the top code to about 4.65 GHz at ss, just over the row (see the header);
* any less and the bank must grow to reach 3.0 GHz at ff, and with it the band step and the LSB
Cfix n vss {113f*kc}
* band bank: effective steps 19.67 fF x 2^k (Cu = dC/2 + sqrt(dC^2/4 + dC Cbp)); switch fins
* 32 x 2^k hold Ron Cu at 5 ps, so every bit's capacitor is whole within a ring edge
Cb0 n nb0 {20.16f*kc}
Nsb0 nb0 gb0 vss vss nmos_lvt l=20n nfin=32
Cb1 n nb1 {40.18f*kc}
Nsb1 nb1 gb1 vss vss nmos_lvt l=20n nfin=64
Cb2 n nb2 {80.21f*kc}
Nsb2 nb2 gb2 vss vss nmos_lvt l=20n nfin=128
Cb3 n nb3 {160.27f*kc}
Nsb3 nb3 gb3 vss vss nmos_lvt l=20n nfin=256
Cb4 n nb4 {320.4f*kc}
Nsb4 nb4 gb4 vss vss nmos_lvt l=20n nfin=512
Cb5 n nb5 {640.65f*kc}
Nsb5 nb5 gb5 vss vss nmos_lvt l=20n nfin=1024
* fine DAC: effective steps 0.200 fF x 2^k (the wire on a small bit's bottom plate is as large
* as its capacitor, hence the uneven nominal values)
Cf0 n nf0 {0.305f*kc}
Nsf0 nf0 gf0 vss vss nmos_lvt l=20n nfin=1
Cf1 n nf1 {0.530f*kc}
Nsf1 nf1 gf1 vss vss nmos_lvt l=20n nfin=2
Cf2 n nf2 {0.961f*kc}
Nsf2 nf2 gf2 vss vss nmos_lvt l=20n nfin=4
Cf3 n nf3 {1.810f*kc}
Nsf3 nf3 gf3 vss vss nmos_lvt l=20n nfin=8
Cf4 n nf4 {3.498f*kc}
Nsf4 nf4 gf4 vss vss nmos_lvt l=20n nfin=16
Cf5 n nf5 {6.868f*kc}
Nsf5 nf5 gf5 vss vss nmos_lvt l=20n nfin=32
Cf6 n nf6 {13.604f*kc}
Nsf6 nf6 gf6 vss vss nmos_lvt l=20n nfin=64
* wire load on the bottom plates
Cwb0 nb0 vss {cwire*kc}
Cwb1 nb1 vss {cwire*kc}
Cwb2 nb2 vss {cwire*kc}
Cwb3 nb3 vss {cwire*kc}
Cwb4 nb4 vss {cwire*kc}
Cwb5 nb5 vss {cwire*kc}
Cwf0 nf0 vss {cwire*kc}
Cwf1 nf1 vss {cwire*kc}
Cwf2 nf2 vss {cwire*kc}
Cwf3 nf3 vss {cwire*kc}
Cwf4 nf4 vss {cwire*kc}
Cwf5 nf5 vss {cwire*kc}
Cwf6 nf6 vss {cwire*kc}
.ends dco_load
