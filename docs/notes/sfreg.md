# sfreg: design and failure notes

Source-follower regulator feeding the DCO ring (`spice/sfreg.sp`, ports `vdd vss en fast vreg`),
bench `benches/sfreg.py` (start-up, slow vdd step, 10 mV peak 100 MHz ripple, in one transient with
the DCO running at band 32, fine 64, its controls through kit BUFx2 cells on the rippled rail).

## Topology and sizes

- Divider R3/R2 sets the tap t = 0.643 vdd (0.45 V at tt); Thevenin 0.5 kohm, 0.37 mA at tt.
- Replica `Nrep` (l = 30 nm, 600 fins, about 60 uA through R1 = 0.8 kohm and a PMOS header): a diode
  from the unfiltered gate node d to t, at the follower's density (0.1 uA a fin), so d = t + Vgs and
  vreg = t (R5). Its current also feeds the tap, so a threshold shift still moves t by about 0.3 of
  itself (estimate from the conductances).
- Follower `Nfol`: l = 30 nm, 30000 fins. Length 1.5 x minimum: DIBL 0.012 to 0.018 against 0.020 to
  0.027 at 20 nm (device sweeps, Vds 0.2 to 0.3 V, 0.03 to 0.3 uA a fin; schematic), for about 10 mV
  more Vgs. Width from the ss headroom: at ss, -40 C the gate can't exceed vdd = 0.665 V; the DCO
  draws about 1.4 to 1.6 mA there, and at 30000 fins (0.05 uA a fin) Vgs is about 0.23 V, so vreg
  can sit near 0.42 V. Each doubling of the fins gains only about 15 mV at -40 C (55 mV a decade)
  and adds 0.34 pF of Cgd on the gate, which costs ripple at ff.
- Gate filter: Rf = 1.0 kohm, Cf = 36 pF (100 x Cgd), Ct = 20 pF on the tap, Cdt = 5 pF across the
  replica. `fast` is a 64-fin PMOS across Rf; `en = 0` turns off the divider's foot switch and the
  replica's header and pulls the gate to vss with an NMOS (no static current when off).
- Decap: ideal 1 nF (0.8 nF at kc = 0.8), the most the budget allows. Why all of it: at ff the
  ripple that is left comes from the follower's drain (its DIBL conductance, gds/gm = 0.017 at ff,
  and Cgd into the gate); both are divided by |gm + j omega Cdec| / gm, so the decap sets the margin
  (about 5 dB at ff with 0.8 nF). As MOS capacitance: nmos_lvt, l = 100 nm, gate at 0.45 V gives
  0.20 fF a fin (AC run, tt, schematic); at a 27 nm fin pitch and a 134 nm gate pitch that is about
  55 fF/um2, so 1 nF is about 0.018 mm2 (estimate; no layout).

## Figures

Run folders `build/runs/sfreg/{tt,ss,ff}` (`SIGNOFF_CORNER=c python3 benches/sfreg.py`), load the
DCO (`spice/dco.sp` as it stood at the run), schematic, Gear, 10 mohm rail resistance in the bench.

| corner | vreg_v | ripple_db (limit -38) | start_us (limit 0.4) | line_reg | iload_ma | power_mw | DCO at b32 f64 |
|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 0.4503 | -51.2 | 0.214 | 0.659 | 2.86 | 2.25 | 2.58 GHz |
| ss 0.665 V -40 C, kr kc 1.2 | 0.4117 | -59.2 | 0.387 | 0.666 | 1.42 | 1.13 | 1.24 GHz |
| ff 0.735 V 125 C, kr kc 0.8 | 0.4951 | -42.8 | 0.092 | 0.659 | 5.35 | 4.29 | 5.02 GHz |

(0.643 vdd would be 0.428 V at ss and 0.473 V at ff.) The start-up at ss passes by 13 ns only: the
gate charges through R1 there (failure 2). Power at tt is 2.25 mW against the 2.0 mW budget line for the ring
through sfreg: the ring's 2.86 mA is 2.0 mW from vdd, the divider and replica 0.26 mW. Bench time a
corner with Gear on this machine (shared by other runs): tt and ff about 3 to 5 minutes, ss about 5 minutes.

## Failures met (symptom / cause / fix)

**1. Ripple -37.5 dB at tt with the first cut.**
Symptom: -37.5 dB at 100 MHz at tt with a 10 pF gate filter and a 40000-fin follower.
Cause: two paths of about equal size: the divider's ripple through a short RC, and the follower's
Cgd (0.45 pF) coupling vdd into a 10 pF gate node, then through the decap's division.
Fix: Cf 36 pF, a filter capacitor on the tap (Ct) and one across the replica (Cdt), a 30000-fin
follower.

**2. Start-up 0.48 us at ss.**
Symptom: vreg still 2 % short at 0.4 us after en at ss, -40 C, and still creeping at 0.6 us.
Cause: at ss the replica starves (the gate needs more than vdd - t), so the gate node charges
through R1 alone, not through the low impedance of the replica and tap; R1 was 1.15 kohm and the
gate capacitance 48 pF at kc = 1.2.
Fix: R1 0.8 kohm (the replica's current and fins raised to keep its density), Rf 1.0 kohm.

**3. Line regulation read 1.44 at ss.**
Symptom: d vreg / d vdd above 1 from the slow step.
Cause: vreg had not settled before the step (failure 2), so the drift was read as regulation.
Fix: failure 2's fix, and the step moved to 0.7 us so the window before it is settled.

**4. vreg above t at ff, below it at ss.**
Symptom: vreg 0.495 to 0.506 V at ff (t design 0.473 V) and 0.41 V at ss (0.428 V).
Cause: the replica's current comes through R1 from the headroom vdd - t - Vgs, which grows at ff
(low threshold) and vanishes at ss; at ff more current raises both the replica's Vgs and the tap.
At ss the gate is pinned just under vdd. Not fixed: reported to the DCO's band plan as the
measured spread.

**5. Trap aborts or plods at tt.**
Symptom: with trap, "timestep too small" at 46 ps at node vddr (the regulator's vdd pin behind
the ammeter), tt only; with 10 mohm of rail resistance added it ran, but took over 30 minutes
once the ring started (100 ns in 10 s, 400 ns not reached in 15 min), while ss and ff ran in 4 to
13 minutes.
Cause: trap's step control on an ideal source straight onto the follower's 30000-fin drain and the
1 nF decap, with the ring switching (not traced further).
Fix: the bench keeps the 10 mohm rail resistance (50 uV at 5 mA) and runs Gear (400 ns at tt in
52 s); at 50 steps a ring cycle Gear's damping is far below what the bench reads. The step cap is
now 7.5 ps (27 steps a ring cycle at ff), which reads the same figures as 5 ps.

**6. Line regulation is about 0.66 to 0.85, not 0.64.**
Cause: at DC the filter gives no rejection; the tap follows vdd by 0.643, and the replica's
incremental resistance (subthreshold, nVt / I) passes part of the vdd change through R1 into d. At ss
the gate is pinned under vdd, so vreg follows vdd nearly one for one.
