# bbpd: bang-bang phase detector (design and failure notes)

`spice/bbpd.sp`, `.subckt bbpd ck d db q qb vdd vss`. Bench: `benches/bbpd.py` (cells bbpd and
retime; one corner a run, `SIGNOFF_CORNER=ss python3 benches/bbpd.py`; run folders
`build/runs/bbpd/<corner>/`).

## Design

ck = ref, d = fbb, db = fb. q = 1 when fb is still low at ck's rising edge (fb late: the logic
raises the code), the sense fixed by the design review's finding R1.

- Input buffers: `d -> dx -> di` and `db -> dbx -> dbi`, two inverters each. A StrongARM decides
  some ps after its clock edge: the tail must first pull the pair's drains down before the latch
  regenerates, so it samples fb late. The buffers' delay moves the zero-phase point at the pins
  back onto ck's edge, and tracks the latch over corners, since both are gate delays. The buffers
  also keep the pair's kickback off fb/fbb.
- StrongARM: a 4-fin tail (ck), an input pair of 4 x 2 fins a side, a cross-coupled latch of
  2 + 2 fins, and four 1-fin precharge pmos on sp, rp and the pair's drains.
- NAND SR latch: q = nand(sp, qb), qb = nand(rp, q). It holds the decision while ck is low.
- Mismatch is drawn per device (one delvtrand a device). So each input device and each buffer
  inverter is built of parallel devices, whose threshold errors average as a larger device's would
  by Pelgrom's law.

| devices | size | why |
|---|---|---|
| buffer stage 1 (x, y) | 2 x 2 fins p, 2 x 2 n | drives stage 2 fast; with stage 2 it sets the buffers' delay (see the tuning below) |
| buffer stage 2 (i, j) | 2 x 1 fin p, 2 x 1 n | drives the pair's 8 fins; slow enough to match the latch's lag |
| tail Nt | 4 fins | a lag of about 9 ps, matched by the buffers; 8 fins give 6.6 ps but draw twice the current |
| pair Nd1-4, Ndb1-4 | 4 x 2 fins a side | the threshold errors of four devices average |
| latch nmos, pmos | 2 fins each | a regeneration time of a few ps at ss |
| precharge | 1 fin each | half a ref period (2 ns) to precharge |
| SR nand | 1-fin pull-ups, 2-fin stacked pull-downs | q falls as fast as it rises |

How the zero-phase point was tuned, from the flip point of the bench's fb-delay staircase at tt
(fb's delay after ck at which q turns from 0 to 1; schematic):

| input stage | tail | flip point at tt |
|---|---|---|
| none | 4 fins | above +4 ps (a 5.9-ps-late fb read as early) |
| none | 8 fins | +6.6 ps |
| one crossed inverter, 2 x 1 fin | 8 fins | +3.0 ps |
| two inverters, 2 x 1 fin each | 8 fins | -2.8 ps |
| two inverters, 2 x 1 fin each | 4 fins | -1.8 ps |
| two inverters, stage 1 2 x 2 fins, stage 2 2 x 1 fin | 4 fins | -1.3 ps (kept) |

## Figures

All figures are schematic, from `benches/bbpd.py` in run folders `build/runs/bbpd/tt/`, `ss/` and
`ff/`. ref: a source with 20 ps edges through a kit INVx2 (L flavour). fb and fbb come from the
retime cell, whose clock and data come through kit INVx2 and BUFx2. The edge times are the
crossings at vdd/2 at the detector's pins (model/measure.py).

| figure | tt | ss | ff |
|---|---|---|---|
| fb 5 ps late: q (`late_q`) | 1 | 1 | 1 |
| fb 5 ps early: q (`early_q`) | 0 | 0 | 0 |
| placed fb delay, late / early (ps, measured) | +5.01 / -4.94 | +4.99 / -5.00 | +5.02 / -4.91 |
| decision time, ck rise to q and qb within 10% of their rails, worst (ps) | 28.0 | 35.1 | 23.7 |
| power at 250 MHz, q toggling every cycle (mW) | 0.00055 | 0.00047 | 0.00082 |
| zero-phase point, retime-driven, 0.5 ps staircase (ps) | -1.26 | -1.77 | +0.28 |
| zero-phase point, source-driven, 0.125 ps staircase (ps) | -0.07 | -0.58 | +1.09 |
| offset, 8 seeds of 15 mV, rms (ps) | 0.25 | 0.29 | 0.20 |
| offset, 8 seeds of 15 mV, worst (ps) | 0.38 | 0.50 | 0.50 |
| fb edge 10-90% at the pins (ps) | 10.0 | 11.3 | 9.9 |

- Budgets: offset <= 1 ps (worst of 8 seeds: 0.50 ps); decision <= 150 ps (worst: 35 ps at ss);
  power about 0.1 mW (0.0008 mW at most). A negative zero-phase point means the detector reads an
  fb that reaches the pins before ck as on time. The loop then locks with fb that much early, a
  static phase offset. The R1 cases keep 3.2 ps of margin at the worst corner (ss).
- The offset is read against the nominal copy in the same run. The copies get independent
  delvtrand draws (numpy default_rng(seed), seeds 1 to 8, sigma 15 mV, one draw a device). All
  copies get equal fb/fbb pairs from sources with the retime's measured edge time, and each copy
  has its own kit inverter on ck. Each offset is read to within 0.0625 ps (half the staircase step).
- The two zero-phase rows differ by about 1.2 ps. The source-driven pair uses a straight ramp and
  is not moved by kickback. The retime-driven row is the one the loop sees.

## Failures met

**Sampling lag (R1 case read backwards).** Symptom: at tt, fb 5.9 ps late gave q = 0 on every cycle,
and a staircase up to +4 ps never flipped. Cause: the StrongARM's decision comes about 9 ps after
ck crosses vdd/2 (the tail first pulls the pair's drains down, then the latch regenerates). fb's
8 ps edge has crossed by then, so a late fb is sampled already high. Fix: two inverters in front of
the pair on each input, sized so that their delay matches the lag (table above). The zero-phase
point is now -1.8 to +0.3 ps over the corners.

**Offset copies on one clock driver.** Symptom: in the offset run, the nominal copy read fb 5 ps
late as early, though the single-copy run read it right. Cause: nine copies on one kit inverter
slowed ck's edge and moved the sampling point. Fix: each copy has its own kit inverter on ck.

**Operating point at the cold corner.** Symptom: at ss (-40 C) every deck stopped with "Timestep too
small; initial timepoint" at a node inside a kit cell. Dynamic gmin stepping, true gmin stepping and
source stepping all failed. Any two of the three kit cells alone converged; all three did not, with
or without the detector and retime. Cause: the operating point of the kit cells' extracted networks
at -40 C (tiny coupling capacitors, no DC path to ground at some nodes). Fix: `.option
rshunt=1e10`, 10 Gohm from every node to ground (70 pA at 0.7 V). 1e12 and 1e11 were not enough.

**Offsets quantised by the staircase.** Symptom: the first offsets came out as multiples of
0.5 ps (worst "1.0 ps" at ss). Cause: the 0.5 ps steps of the staircase. Fix: the offset run uses a
0.125 ps staircase centred on the nominal flip point.

**First fb edge missing.** Symptom: the calibration run found 3 fb rising edges where it wanted 4.
Cause: at the operating point the retime flops start in an arbitrary state, and fb started high.
Fix: the first cycle of every run is a warm-up, and edges are matched to their cycle within
+/- 200 ps.
