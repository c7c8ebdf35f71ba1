Design review: cases from a second reading of the plan
=======================================================

Four cases were raised by reading the plan and the specification; nothing was simulated by the
reading itself. Each case below says whether it held for the plan, what was run to show it, and
where it stands. The first review's findings (R1 to R11) and their tests are in ``docs/review.md``.

1. A 10 mV shift of the rail exhausts the fine DAC
--------------------------------------------------

Held. At DC the regulator's gate filter gives no rejection: the sfreg bench measures a line
regulation d vreg / d vdd of 0.659 at tt, 0.666 at ss and 0.659 at ff (schematic, ``sfreg`` bench).
The ring's pushing at 4 GHz is 25.0 MHz per mV of vreg at tt (schematic, static step in the ISF
run, ``build/runs/isf/tt``), and the fine LSB at the loop's 4 GHz code is 1.56 MHz (schematic, loop
bench's band search at tt). A settled 10 mV fall of vdd therefore moves the ring by about
0.659 x 10 x 25.0 = 165 MHz, or about 106 fine codes (estimate from those three figures), while the
fine code has at most 64 codes of room from mid-scale: the loop loses lock. The case stands open in
``signoff/pending`` as ``dc_supply_step``, with that estimate; it is not yet a row of the project's
configuration, because no bench prints the settled code shift in one run (the range bench's pushing
step and the sfreg bench's line regulation are separate runs). The fix is not built: a slow tracking capacitor DAC driven by the integral path's
overflow, sized to cover the supply and temperature drift without leaving TRACK. The gate filter now
sits near 0.4 kHz (``docs/attempts/dc-supply-step-1.md`` and ``-2.md``), which slows vreg's response
but not where it settles. The model bench now runs the cases (fitted at the corner, cold start,
disturbance at 8 us): at tt a settled +10 mV and -10 mV step both lose lock 0.29 us after the step,
a 10 mV ramp over 10 us and 10 mV sines at 10 and 100 kHz hold lock (5.1 to 5.8 ps pp), a 10 mV sine
at 1 MHz loses lock, at 10 MHz it holds with 51 ps pp and at 100 MHz with 3.5 ps pp (model bench,
2026-12-22, model). The case stays listed.

2. FREQ can never finish for a fifth of tunings
-----------------------------------------------

Held for the plan; fixed in the logic. FREQ (``rtl/pll_acq.sv``) ends on the band whose fine code is
nearest mid-scale (one band step when the passing code is at or above 114 or at or below 14), never
steps back (a step opposite to an earlier one of the same FREQ is not made), and repeats the
frequency check after each band step. The logic bench (``benches/logic.py``, model) checks at every
cold start that FREQ stepped the band back 0 times (``freq_one_way``) and that the final band is the
law's best (``band``, a tie within 3 LSB allowed); cases 1, 2, 5 and 8 hold targets across the bands,
N = 12 to 18, and the tt and ff laws: 0 failures of 245 checks (2026-12-22).

3. The third change of N puts a healthy PLL into ERROR
------------------------------------------------------

Held for the plan; fixed in the logic. ``rtl/pll_ctrl.sv`` counts only consecutive failed attempts,
clears the count on lock and on each write to N, and a write to N leaves ERROR. The logic bench's
case 5 changes N while locked and then four times in a row (each relocks, no ERROR), and case 6 (a
calibration that can't succeed) reaches ERROR and leaves it on a write to N: all checks pass
(logic bench, model, 2026-12-22).

4. Benches may tune gains per corner, but the part has one set of reset values
-------------------------------------------------------------------------------

Held for the plan. The loop bench runs with the logic's reset gains at every corner and writes only
the preset codes (band, FINE and its fraction) and the jump to tracking (``benches/loop.py``). The
logic now scales the final gear's gains after a cold start by the DCO's gain that the band search
measures (``rtl/pll_gain.sv``: x 1 at the tt 4 GHz code's 1.59 MHz LSB, x 0.25 to x 4), so one set of
reset values serves every corner. The model bench prints the final gear's bandwidth with the gains
the logic chose (``model.bw_mhz``, linearised bang-bang gain over the model's noisy run): 19.8 MHz at
tt (model bench, 2026-12-22; Kp_eff 0.375 LSB, detector-input jitter 0.93 ps rms in the model),
against the 10 MHz this case asks for. The case stands open: the reset Kp_lo (0.375 LSB) was chosen
for 2 ps of detector-input jitter, and the model's jitter is less than half of that; a lower Kp_lo
changes the lock detector's windows and the step run's start tolerance and has not been tried.
