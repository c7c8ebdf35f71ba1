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
overflow, sized to cover the supply and temperature drift without leaving TRACK, with a ramp case in
the model bench.

2. FREQ can never finish for a fifth of tunings
-----------------------------------------------

Held for the plan. The rule "step the band until the fine code lies in the middle half" has no
solution when the target falls where neither of two adjacent bands puts the code in 32 to 95. The
FREQ state is not built yet (the sequencer is listed in ``signoff/pending`` with this rule): FREQ ends
on the band whose fine code is nearest mid-scale, never steps back, and repeats the frequency check
after each band step; the logic bench will hold a case in the gap.

3. The third change of N puts a healthy PLL into ERROR
------------------------------------------------------

Held for the plan. Counting every return to SEARCH flags ERROR on the third write to N. The ERROR
state is not built yet; the rule is written into the sequencer's pending entry: count only
consecutive failed attempts, clear the count on reaching lock and on each write to N, and let a write
to N leave ERROR; the logic bench will change N four times in a row.

4. Benches may tune gains per corner, but the part has one set of reset values
-------------------------------------------------------------------------------

Held for the plan. The loop bench now runs with the logic's reset gains at every corner and writes
only the preset codes, the high gear's length and the jump to tracking (``benches/loop.py``). The
length it writes is now the logic's reset value too (128 cycles): with the 64 it wrote before, the
split's settling run at ff, started 255 ps late, left the integral mid-swing at the gear change and the
final gear walked off to -160 ps; with 128 it locked. The
final-gear Kp at reset is 0.375 LSB (``rtl/pll_ctrl.sv``), chosen for a bandwidth of 8.9 MHz at a
1.5 MHz LSB with 2 ps rms of detector-input jitter (estimate, linearised bang-bang gain). The measured
LSB at tt is 1.56 MHz, which puts it near 9.3 MHz (estimate). The check of the bandwidth in the model
at every corner waits for the model bench (pending).
