* obuf: AC-coupled, self-biased CMOS clock buffer from the DCO's ring node p0 (0 to vreg swing)
* to the ADC's 100 fF clock load at `out`, with a second, light branch to `loc` (the local full-swing
* clock for the TSPC divide-by-2 and the retime flop, about 3 fF).
*
*   in --Cc--> a --[s1, R from n1 back to a]--> n1 --s2--> n2 --s3--> n3 --s4--> out (100 fF)
*                                                           \--l3--> nl --l4--> loc (3 fF)
*
* Four inversions from `in` to `out` and to `loc`: both are in phase with the ring node.
* Equal n and p fin counts everywhere: ASAP7 LVT puts the trip point of a 1:1 inverter at
* 0.337 V of 0.70 V (tt), 0.322 of 0.665 (ss), 0.355 of 0.735 (ff), within 2.5% of vdd/2 at every
* corner, so each stage's rise and fall delays match and the taper adds little duty error.
* The self-bias loop itself corrects s1's trip offset: no DC flows through Cc, so mean(a) =
* mean(n1) = duty x vdd, which pulls the duty of n1 back towards 50% (weakly: the ring's edges are
* fast, so a shift of `a` moves the crossing little).
* Lengths are the minimum (20 nm): delay is what couples vdd ripple into jitter here, so speed first.

.subckt obuf in out loc vdd vss
* Coupling capacitor: 10 fF against about 0.8 fF at `a` keeps about 93% of the 0.45 V ring swing,
* and with R it puts the high-pass corner near 60 MHz (1 / (2 pi 250k 10.8f)), far below 3 GHz.
Cc in a {10f*kc}
* Feedback resistor: holds `a` at s1's own trip point. 250 kohm carries at most 0.35 V / 250k =
* 1.4 uA, which moves `a` by under 20 mV in a half period at 4 GHz and is nothing beside the
* kilohm output resistance of s1: it loads neither s1 nor the ring. Its time constant (about 2.7 ns,
* 3.9 ns at ss) also sets how far `a` follows a 100 MHz vdd ripple: at 250k the rising and falling
* edges' supply sensitivities come out nearly equal at tt (at 100k the rise is worse, at 500k the
* fall); a larger R also settles more slowly after start-up.
Rfb n1 a {250k*kr}
* s1: the self-biased first inverter. 6 + 6 fins: about 0.8 fF at `a`, small against Cc, so the ring
* node sees about 0.8 fF; its crowbar current at the trip point is about 30 uA (tt). 4 + 4 fins gave
* 0.56 fF but 10% more delay in -> out, and delay is what turns vdd ripple into jitter here.
Np1 n1 a vdd vdd pmos_lvt l=20n nfin=6
Nn1 n1 a vss vss nmos_lvt l=20n nfin=6
* s2: 20 + 20 fins, fan-out 3.3 from s1.
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=20
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=20
* s3: 60 + 60 fins, fan-out 3 from s2 (which also drives the loc branch's 3 + 3 fins).
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=60
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=60
* s4: 180 + 180 fins (about 21 fF of gate), fan-out 5 into 100 fF. Four stages for a gain of about
* 120 in capacitance (fan-out near 3.3 to 5 a stage) is the least delay found; a larger s4 (300 fins)
* saved 1.5 ps at ss for 15% more power and 25% more input capacitance.
Np4 out n3 vdd vdd pmos_lvt l=20n nfin=180
Nn4 out n3 vss vss nmos_lvt l=20n nfin=180
* loc branch, taken from n2 so that the divider's kickback never reaches `out`'s last stages.
* l3: 3 + 3 fins; l4: 6 + 6 fins drives 3 fF (divider and retime clock inputs) with edges near 10 ps.
Npl3 nl n2 vdd vdd pmos_lvt l=20n nfin=3
Nnl3 nl n2 vss vss nmos_lvt l=20n nfin=3
Npl4 loc nl vdd vdd pmos_lvt l=20n nfin=6
Nnl4 loc nl vss vss nmos_lvt l=20n nfin=6
* Wire load on every local net.
Cwa a vss {cwire*kc}
Cw1 n1 vss {cwire*kc}
Cw2 n2 vss {cwire*kc}
Cw3 n3 vss {cwire*kc}
Cwo out vss {cwire*kc}
Cwl nl vss {cwire*kc}
Cwc loc vss {cwire*kc}
.ends obuf
