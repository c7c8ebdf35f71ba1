* pll_top: the level above the eight leaf blocks (not a cell of its own). Benches .include it after
* the leaves and the kit's BUFx2_ASAP7_75t_L.
*
* Ports:
*   refin            reference input (driven from 50 ohm by the bench)
*   out              sampling clock to the ADC (the bench loads it with the 100 fF clock load)
*   vdd vss          the digital rail and ground
*   c_b0..c_b5       band code from the logic (vdd level, at the co-simulation bridge's output)
*   c_f0..c_f6       fine code from the logic
*   c_en c_fast      regulator enable and fast start
*   c_n0 c_n1        divider select, N/2 = 6 + {n1 n0}
*   c_rstb           divider reset, active low
*   ref              refrx's output: the logic's clock and the detector's clock (observed)
*   up               bbpd.q: 1 = fb late, raise the code (to the logic)
*   fb               retime.q, the feedback edge the detector compares with ref (observed)
*   loc              obuf's local clock (observed)
*   vreg             the ring's supply (observed)
*   ckdiv            div2's q, fout/2: the clock of the logic's fast frequency counter (it was the
*                    internal net h; its wire load is the net's {cwire*kc} below)
*
* Every control from the logic reaches its block through a kit BUFx2_ASAP7_75t_L on vdd (architecture,
* section 2); the dco re-buffers each on vreg inside (R11). The detector gets d = fbb and db = fb (R1).
* p1 and p2 carry obuf instances loaded like the one on p0 (100 fF at out, 3 fF at loc), so the three
* ring nodes see one load: the same dummies as the range bench's. Every top-level net carries
* {cwire*kc}; the dummies' loads are ideal capacitors scaled by kc.

.subckt pll_top refin out vdd vss c_b0 c_b1 c_b2 c_b3 c_b4 c_b5 c_f0 c_f1 c_f2 c_f3 c_f4 c_f5 c_f6
+ c_en c_fast c_n0 c_n1 c_rstb ref up fb loc vreg ckdiv

* control buffers: kit cells on vdd (ports VSS VDD A Y)
xbb0 vss vdd c_b0 b0 BUFx2_ASAP7_75t_L
xbb1 vss vdd c_b1 b1 BUFx2_ASAP7_75t_L
xbb2 vss vdd c_b2 b2 BUFx2_ASAP7_75t_L
xbb3 vss vdd c_b3 b3 BUFx2_ASAP7_75t_L
xbb4 vss vdd c_b4 b4 BUFx2_ASAP7_75t_L
xbb5 vss vdd c_b5 b5 BUFx2_ASAP7_75t_L
xbf0 vss vdd c_f0 f0 BUFx2_ASAP7_75t_L
xbf1 vss vdd c_f1 f1 BUFx2_ASAP7_75t_L
xbf2 vss vdd c_f2 f2 BUFx2_ASAP7_75t_L
xbf3 vss vdd c_f3 f3 BUFx2_ASAP7_75t_L
xbf4 vss vdd c_f4 f4 BUFx2_ASAP7_75t_L
xbf5 vss vdd c_f5 f5 BUFx2_ASAP7_75t_L
xbf6 vss vdd c_f6 f6 BUFx2_ASAP7_75t_L
xben vss vdd c_en en BUFx2_ASAP7_75t_L
xbfa vss vdd c_fast fast BUFx2_ASAP7_75t_L
xbn0 vss vdd c_n0 n0 BUFx2_ASAP7_75t_L
xbn1 vss vdd c_n1 n1 BUFx2_ASAP7_75t_L
xbrs vss vdd c_rstb rstb BUFx2_ASAP7_75t_L

* the loop
xrefrx refin ref vdd vss refrx
xbbpd ref fbb fb up upb vdd vss bbpd
xsfreg vdd vss en fast vreg sfreg
xdco vreg vdd vss b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 p0 p1 p2 dco
xobuf p0 out loc vdd vss obuf
xdiv2 loc locb ckdiv hb vdd vss div2
xdivn ckdiv rstb n0 n1 dout vdd vss divn
xretime loc dout fb fbb vdd vss retime

* matched dummy loads on p1 and p2
xdum1 p1 dout1 dloc1 vdd vss obuf
xdum2 p2 dout2 dloc2 vdd vss obuf
cdo1 dout1 vss {100f*kc}
cdl1 dloc1 vss {3f*kc}
cdo2 dout2 vss {100f*kc}
cdl2 dloc2 vss {3f*kc}

* wire load on every top-level net
cw_b0 b0 vss {cwire*kc}
cw_b1 b1 vss {cwire*kc}
cw_b2 b2 vss {cwire*kc}
cw_b3 b3 vss {cwire*kc}
cw_b4 b4 vss {cwire*kc}
cw_b5 b5 vss {cwire*kc}
cw_f0 f0 vss {cwire*kc}
cw_f1 f1 vss {cwire*kc}
cw_f2 f2 vss {cwire*kc}
cw_f3 f3 vss {cwire*kc}
cw_f4 f4 vss {cwire*kc}
cw_f5 f5 vss {cwire*kc}
cw_f6 f6 vss {cwire*kc}
cw_en en vss {cwire*kc}
cw_fa fast vss {cwire*kc}
cw_n0 n0 vss {cwire*kc}
cw_n1 n1 vss {cwire*kc}
cw_rs rstb vss {cwire*kc}
cw_rin refin vss {cwire*kc}
cw_ref ref vss {cwire*kc}
cw_fb fb vss {cwire*kc}
cw_fbb fbb vss {cwire*kc}
cw_up up vss {cwire*kc}
cw_upb upb vss {cwire*kc}
cw_vr vreg vss {cwire*kc}
cw_p0 p0 vss {cwire*kc}
cw_p1 p1 vss {cwire*kc}
cw_p2 p2 vss {cwire*kc}
cw_loc loc vss {cwire*kc}
cw_lb locb vss {cwire*kc}
cw_h ckdiv vss {cwire*kc}
cw_hb hb vss {cwire*kc}
cw_do dout vss {cwire*kc}
cw_out out vss {cwire*kc}
.ends pll_top
