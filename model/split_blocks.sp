* Behavioural regulator, DCO, output buffer, dividers and control buffers for the loop bench's split
* settling run (architecture, "The loop's runs", R10 (a)). Each has the ports of its transistor cell
* and the cell's name with _beh; benches/loop.py makes the split's top level from spice/pll_top.sp by
* renaming those instances, so refrx, bbpd and the logic stay as they are. The control buffers (kit
* BUFx2 cells) drive only behavioural blocks here, and as transistors they took 90% of the run's time
* (18 static buffers: 41 s for 60 ns, the rest of the deck 5 s): here each is a delay.
*
* Between these blocks the nets carry numbers, not clocks:
*   p0, loc, ckdiv the DCO's instantaneous frequency in GHz, as a voltage (ckdiv: after the divide by 2)
*   dout         the feedback divider's phase, in fb cycles, as a voltage
* and retime_beh turns that phase into fb's edges. p1, p2, out and the complements carry 0.
*
* Fitted at the corner by benches/loop.py from its transistor runs, as global parameters:
*   beh_vreg   vreg where the preset code's frequency was read (the last hold run), V
*   beh_vinf   vreg's settled value, one pole fitted to the start and hold runs' vreg (R14), V
*   beh_vres   the creep that fit leaves at the split's start: vreg starts at beh_vinf - beh_vres, V
*   beh_tau    that pole's time constant, s
*   beh_kv     the ring's pushing at the preset code, d ln f / d vreg (static run of the ring), 1/V
*   beh_f64    DCO frequency at the preset band and fine code 64, Hz   } the fine law at the preset
*   beh_k1     its slope, Hz per fine code                             } band: a parabola through
*   beh_k2     its curvature, Hz per code squared                      } fine 32, 64 and 96
*   beh_phr    the divider's phase while held in reset, fb cycles: the first rising edge of fb comes
*              when the phase reaches 1, at the time the transistors' first edge came (probe run)
* The band is not in the law: the logic does not move it while tracking, and the law holds at the
* preset band only.

* control buffer (the kit's BUFx2_ASAP7_75t_L, ports VSS VDD A Y): Y follows A through 15 ps (RC),
* about the kit cell's delay into the DCO's re-buffers
.subckt buf_beh VSS VDD A Y
Ba y0 VSS v = v(A, VSS)
Ra y0 Y 1k
Ca Y VSS 15f
.ends buf_beh

* regulator (R14): while enabled, vreg creeps from the state the transistor runs left it in to its
* settled value with the fitted pole: v = beh_vinf - beh_vres exp(-t / beh_tau). vdd is constant in
* the settling run, so the vdd -> vreg transfer (the model's reg_* fit) does not enter; the ring's
* load changes with the fine code only within the one code the hold runs measured, already in the law
.subckt sfreg_beh vdd vss en fast vreg
Bv vreg vss v = ({beh_vinf} - {beh_vres} * exp(-time / {beh_tau})) * 0.5 * (1 + tanh((v(en, vss) - {vdd / 2}) / 0.02))
.ends sfreg_beh

* DCO: the fine code read from its buffered controls (each 0 to vdd; a control in transition counts
* in proportion), through the fitted parabola, pushed by vreg's distance from where the law was read
* (R14), in GHz on p0
.subckt dco_beh vreg vdd vss b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 p0 p1 p2
Bfine code vss v = (v(f0, vss) + 2 * v(f1, vss) + 4 * v(f2, vss) + 8 * v(f3, vss) + 16 * v(f4, vss)
+ + 32 * v(f5, vss) + 64 * v(f6, vss)) / {vdd}
Rcode code vss 1e6
Bf p0 vss v = ({beh_f64} + {beh_k1} * (v(code, vss) - 64) + {beh_k2} * (v(code, vss) - 64) ^ 2)
+ * (1 + {beh_kv} * (v(vreg, vss) - {beh_vreg})) / 1e9
Bp1 p1 vss v = 0
Bp2 p2 vss v = 0
.ends dco_beh

* output buffer: loc passes the frequency on; out is not used by the settling run
.subckt obuf_beh in out loc vdd vss
Bl loc vss v = v(in, vss)
Bo out vss v = 0
.ends obuf_beh

* divide by 2 (ckb, an output of the transistor cell, carries 0)
.subckt div2_beh ck ckb q qb vdd vss
Bq q vss v = v(ck, vss) / 2
Bckb ckb vss v = 0
Bqb qb vss v = 0
.ends div2_beh

* divide by N/2 = 6 + 2 n1 + n0: the phase integrates h's frequency over N/2 while released; in reset
* (rstb low) a conductance of 1 S holds it at beh_phr (the operating point starts it there)
.subckt divn_beh ck rstb n0 n1 out vdd vss
Brun run vss v = 0.5 * (1 + tanh((v(rstb, vss) - {vdd / 2}) / 0.02))
Rrun run vss 1e6
Cph out vss 1
Bph vss out i = v(run, vss) * v(ck, vss) * 1e9 / (6 + 2 * (v(n1, vss) > {vdd / 2} ? 1 : 0) + (v(n0, vss) > {vdd / 2} ? 1 : 0))
+ + (1 - v(run, vss)) * ({beh_phr} - v(out, vss))
.ends divn_beh

* retime: fb rises where the divider's phase crosses a whole number, with an edge of about 15 ps at
* 250 MHz (tanh of the sine, width 0.01); below a phase of 0.25 (held in reset) fb is high, as after
* the rising edge that the transistor divider's reset state follows
.subckt retime_beh ck d q qb vdd vss
Bq q vss v = v(d, vss) < 0.25 ? v(vdd, vss) : v(vdd, vss) * 0.5 * (1 + tanh(sin(6.283185307179586 * v(d, vss)) / 0.01))
Bqb qb vss v = v(vdd, vss) - v(q, vss)
.ends retime_beh
