# dc_supply_step, attempt 2: what would cover a settled +/- 10 mV (worked out, not built)

What was tried. The three remedies that design review R15 names, each sized from the figures of
attempt 1 (the codes needed: 105 / 75 / 148 at tt / ss / ff; the worst room after FREQ: 14 codes).
These are estimates from the bench figures; none is built in this round.

1. A wider fine DAC at today's LSB. The fine range must hold the FREQ end's offset (up to half a band
   step, about 50 codes) plus the step on either side: 2 x (50 + 148) = 396 codes at ff, 2 x (50 +
   105) = 310 at tt, 2 x (50 + 75) = 250 at ss: 9 bits (512 codes) cover every corner; the band
   bank would then overlap 5 band steps, which the band search can use to end nearer mid-scale.
   Why not now: the fine word's width ripples into the logic (FW), the co-simulation wrapper's
   vectors and the top, which this round keeps fixed; the 9-bit DAC adds about 4 x the fine
   capacitance on every ring node (frequency and range_high at ss: the range bench at ss has 2.5 %
   margin on range_high).
2. Less line regulation. To fit in the worst room of 14 codes the DC line regulation would have to be
   14 x LSB / (10 mV x pushing): 0.088 at tt, 0.124 at ss, 0.062 at ff; to fit the best room (64
   codes), 0.40 / 0.57 / 0.28. The regulator's reference is a tap of vdd (0.643 by construction,
   0.80 to 0.83 in the DC sweep with a current-sink load); a vdd-independent reference at 0.45 V on
   a 0.665 V rail (a threshold or bandgap reference) would bring back the corner spread of vreg
   that R5 removed. Not tried.
3. A tracking segment. A slow second DAC (for example 3 bits of band-bank sized steps switched by
   the logic when the fine code nears a rail, with the integral moved by the measured band step in
   fine codes), or band hops in TRACK_LO. It needs the band step in fine codes at the corner (FREQ
   measures it) and a hitless hop; it changes the logic's tracking state. Not built.

Where it stays short, the figures for `dc_supply_step`: a settled 10 mV step needs 105 / 75 / 148
fine codes at tt / ss / ff against 14 (worst) to 64 (best) codes of room; 9 bits at today's LSB, or a
tracking segment, would cover it.
