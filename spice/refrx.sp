* refrx: reference receiver. A 250 MHz clock arrives on a 50 ohm line at `refin`; refrx terminates
* it, AC-couples it into a self-biased inverter and squares it up with two inverters into `ref`,
* a full-swing vdd clock for the bang-bang detector and the logic (about 3 fF of input).
*
*   refin --Rt--> t --Ct--> vss                 (50 ohm termination to an AC ground)
*   refin --Cc--> a --[s1, Rfb from n1 to a]--> n1 --s2--> n2 --s3--> ref
*
* Three inversions: `ref` rises on the falling zero crossing of the sine at `refin`.
* Jitter, not speed, sets the sizes. A 0.3 V peak sine at 250 MHz crosses with a slope of only
* 0.47 mV/ps at `a`, so the added jitter is the noise that s1 and s2 put on the decision over the
* slope there. Seen at n1, s1's noise is about kT gamma A / C over a wide band, and a load capacitor
* on n1 cuts it only as fast as it cuts n1's slope; s2 is the band limit that counts: it decides
* when n1 crosses its trip point and follows n1 only within its own bandwidth. So s1 is wide (gm,
* and the slope at n1 rises with it) and n1 carries no capacitor of its own, s2 is modest (a wider
* s2 follows more of n1's wideband noise), and Cc is large, because the feedback resistor's noise
* reaches n1 as kT (1 + A) / Cc. Estimates from the refrx bench at tt (schematic, .noise at the
* operating point): Cn1 = 40 fF, s1 8 + 8, s2 4 + 4, Cc 100 fF gave 0.72 ps; no Cn1, s1 32 + 32,
* Cc 1 pF 0.18 to 0.62 ps (s2-referred to n1-only); s1 64 + 64, s2 8 + 8 below gives 0.18 to 0.44 ps.
* Equal n and p fins: the trip point of a 1:1 inverter sits at 0.48 x vdd at every corner, and
* s2's trip equals s1's, so s2 switches when `a` crosses s1's own self-bias point.

.subckt refrx refin ref vdd vss
* Termination: 50 ohm to an AC ground. Ct = 100 pF is 6.4 ohm at 250 MHz (return loss near -24 dB
* at kc = 1); it holds no DC, so `t` sits at refin's DC level and nothing settles at start-up.
Rt refin t {50*kr}
Ct t vss {100p*kc}
* Coupling capacitor: 1 pF against about 25 fF at `a` (s1's gate with its Miller part) passes 97% of
* the swing; `refin` is a 25 ohm node, where 1 pF (640 ohm at 250 MHz) barely shifts the match. It
* keeps the feedback resistor's noise on n1 low (kT (1 + A) / Cc; 100 fF left 1 mV rms of it at n1).
Cc refin a {1p*kc}
* Feedback resistor: holds `a` at s1's trip point. Open-loop high-pass corner 1 / (2 pi 1M 1p) =
* 0.16 MHz (about 5 MHz with s1's gain of about 27 closing the loop), far below 250 MHz; 1 Mohm
* beside s1's output resistance does not load it, and a larger R changed nothing (4 Mohm tried).
Rfb n1 a {1meg*kr}
* s1: the self-biased inverter, 64 + 64 fins: gm for the slope at n1 (10 mV/ps at tt) and a low noise
* floor. It draws its crowbar current only while the sine is near the trip point: 0.03 mW at tt.
Np1 n1 a vdd vdd pmos_lvt l=20n nfin=64
Nn1 n1 a vss vss nmos_lvt l=20n nfin=64
* s2: 8 + 8 fins: its bandwidth sets how much of n1's wideband noise reaches the decision (24 + 24
* gave 0.25 ps, 4 + 4 0.18 ps but slower edges at n2).
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=8
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=8
* s3: 6 + 6 fins: drives 3 fF (detector clock and a standard-cell input) with edges near 10 ps.
Np3 ref n2 vdd vdd pmos_lvt l=20n nfin=6
Nn3 ref n2 vss vss nmos_lvt l=20n nfin=6
* Wire load on every local net.
Cwt t vss {cwire*kc}
Cwa a vss {cwire*kc}
Cw1 n1 vss {cwire*kc}
Cw2 n2 vss {cwire*kc}
Cwr ref vss {cwire*kc}
.ends refrx
