# div2, divn, retime: the feedback divider (design and failure notes)

`spice/div2.sp` (`.subckt div2 ck ckb q qb vdd vss`), `spice/divn.sp` (`.subckt divn ck rstb n0 n1
out vdd vss`) and `spice/retime.sp` (`.subckt retime ck d q qb vdd vss`). Bench: `benches/divider.py`
(cells div2, divn and retime; one corner a run, `SIGNOFF_CORNER=ss python3 benches/divider.py`; run
folders `build/runs/div/<corner>/`).

## Design

**div2.** Two positive-edge TSPC flops (9 devices each) on loc. Flop a toggles: its state za is fed
back to its own input. Flop b copies q = not za, so zb = not za after every edge. q and qb come
from equal inverters on za and zb and switch on the same edge of ck. Dummy inverters give zb and qb
the gate loads that za and q carry. Flop b corrects itself one cycle after power-up.

ckb is an output, not an input: ck inverted by one 1-fin inverter inside the cell. The TSPC core
needs only one phase, so the top gets loc's opposite phase without a second branch from obuf, and
loc sees one fixed load whatever uses ckb.

Sizes: stage 1 pmos stack 2 + 2 fins and nmos 1 fin; stage 2 precharge 1 fin and evaluate stack
2 + 2; stage 3 pull-up 2 fins, clock gate 1 fin, pull-down 2 fins; output inverters 3 + 3 fins,
which drive divn's five clock pins.

**divn.** A five-flop Johnson counter (a twisted ring) with a loaded feedback tap. All five flops
share one clock, and out = q1 through two inverters:

    d0 = not( e2 q2 + e3 q3 + e4 q4 + q0b q1 + q1b q2 ),  e2 = not n1, e3 = n0 or n1, e4 = n0 and n1

An even ring of k flops fed back inverted divides by 2k (N/2 = 6: q2; 8: q3). Feeding back the NOR
of the last two flops divides by 2k - 1 (7: q3 and q2; 9: q4 and q3). out is high for 3 of 6, 3 of
7, 4 of 8 or 4 of 9 input cycles. The terms q0b q1 and q1b q2 are zero in every legal state that
feeds back a 1, and they break the illegal cycles. The counter reaches its count from any of the
32 states, for each of the four counts, so an on-the-fly change of n0/n1 needs no reset.

The flops are static master-slave flops: a transmission gate in, a clocked keeper in each latch,
nand(m, rstb) in the master and nor(s, rst) in the slave, so rstb = 0 clears them asynchronously.
They hold their state with the clock stopped. The feedback is two AOI22 gates and a 2-input nand
into a 3-input nand (2-fin stacked nmos) and an inverter. The other gates and flops use 1-fin
devices, except the flops' q inverters (2 fins) and the output inverter (2 fins).

**retime.** Two equal static master-slave flops on one local clock pair (ck and a 2-fin ckn
inverter). One samples d, the other d inverted. Each drives its output through a 4-fin inverter, so
fb and fbb cross at one instant with sharp edges. The flops are static, not TSPC: d holds for many
loc cycles, and a TSPC stage whose input holds low glitches its output on every clock edge, which
the detector would see.

## Figures

All figures are schematic, from `benches/divider.py` in run folders `build/runs/div/tt/`, `ss/` and
`ff/`. loc: a source with real edges (8% of the period, 20 ps at 4 GHz) through a kit INVx4 (L
flavour). n0, n1 and rstb pass through kit BUFx2 cells. Edge times are crossings at half the
measured vdd (model/measure.py). Counts are loc rising edges between fb rising edges over 2 fb
periods, after a reset and one period to settle (the figures below were read over 3; the runs of
2026-12-25 over 2 read the same counts).

| figure | tt | ss | ff |
|---|---|---|---|
| count, N = 12 / 14 / 16 / 18 at 4.0 GHz | 12 / 14 / 16 / 18 | 12 / 14 / 16 / 18 | 12 / 14 / 16 / 18 |
| count, N = 12 at 9.9 GHz (1.1 x 9 GHz), whole chain | 12 | 12 | 12 |
| divn out duty, N = 12 / 14 / 16 / 18 (%) | 50.1 / 43.0 / 50.1 / 44.5 | 50.2 / 43.0 / 50.1 / 44.5 | 50.1 / 42.9 / 50.1 / 44.5 |
| div2 fmax, staircase 6 to 30 GHz in 8% steps (GHz) | >= 28.0 (top step) | >= 28.0 (top step) | >= 28.0 (top step) |
| divn fmax, N/2 = 9, clock straight from a kit inverter, 4 to 16 GHz (GHz) | 14.8 | 10.9 | >= 16.0 (top step) |
| retime clock-to-q, loc rise to fb rise / fall (ps) | 14.7 / 16.5 | 17.6 / 19.5 | 13.1 / 14.5 |
| retime clock-to-q, worst (`clk_to_q_ps`) | 16.5 | 19.5 | 14.5 |
| fb against fbb's opposite edge, worst skew (ps) | 1.8 | 1.9 | 1.4 |
| loc rise to divn out rise (ps) | 51.5 | 62.9 | 43.9 |
| power at 4 GHz, N = 16: div2 / divn / retime (mW) | 0.0070 / 0.0044 / 0.0020 | 0.0061 / 0.0040 / 0.0017 | 0.0085 / 0.0057 / 0.0028 |
| power, the three cells (`power_mw`) | 0.0134 | 0.0118 | 0.0170 |

- Targets: div2 counts right to 9.9 GHz at ff (measured: at least 28 GHz at every corner), and divn
  to 4.95 GHz at ff (measured: 10.9 GHz at the worst corner, ss). The whole chain counts right at
  9.9 GHz at all three corners, although 9.9 GHz is the fast corner's target only.
- Retime's setup margin: at loc frequency f, divn's output settles about "loc rise to divn out"
  after a loc edge, and retime samples one loc period later. At 9.9 GHz (101 ps) the margin is
  about 57 ps at ff and 38 ps at ss.
- Clock-to-q spread over the corners: 14.5 to 19.5 ps (worst edge), 5.0 ps.
- Power: each cell's own vdd source, averaged over whole fb periods. The charge of loc's gate load
  (div2's and retime's clock pins) is drawn from loc's driver (obuf in the top), not counted here.
  The budget is about 1.0 mW.

## Failures met

**Johnson counter not self-correcting.** Symptom: enumerating all 32 start states, the plain
twisted ring at N/2 = 6 kept an illegal 2-cycle (010, 101). With only the q0b q1 term added, 10 of
32 start states at N/2 = 8 and 6 at N/2 = 9 settled into a wrong period. Cause: a twisted ring has
more than one cycle, and a Johnson counter whose length is chosen by a tap keeps some of them.
Fix: the feedback also holds q0b q1 and q1b q2, which are zero in every legal state that feeds back
a 1. All 32 start states now reach the right period for each count.

**Dummy gates made the runs crawl.** Symptom: the 20 ns chain run took 230 s at first, and the
N = 14 run held two stretches of about 8000 steps of 2 fs. Cause: the dummy loads were gates with
source, drain and bulk tied to one rail, which leave BSIM-CMG's internal nodes without a DC path
("singular matrix ... #t, #di"). Fix: the dummy loads (in div2 and in the bench) are working
inverters into their own small node. The same run takes 26 s.

**A step of 2.02 ps made a run crawl.** Symptom: the N = 12 run that goes on at 9.9 GHz ran past 15
minutes and was stopped. The same deck, with a maximum step of 2.00 ps instead of 2.02 ps
(0.02 / 9.9 GHz), ran in 30 s. Cause: ngspice's step control against the PWL source's
breakpoints. Fix: the bench rounds every maximum step down to a multiple of 0.25 ps.

**A step of 5 ps stopped a run at ff.** Symptom: the N = 16 run at ff stopped at 1.19 ns with
"Timestep too small ... trouble with node loc" (with rshunt 1e12, or none, at 0.44 ns). Cause: the
5 ps maximum step lies on the same grid as the loc PWL's corners. Fix: 4 ps (62 steps a 4 GHz
cycle). All four counts pass at all three corners.

**Operating point at the cold corner.** As in the detector's notes: the kit cells' extracted
networks fail the operating point at ss. The bench's decks carry `.option rshunt=1e10` (70 pA a
node).
