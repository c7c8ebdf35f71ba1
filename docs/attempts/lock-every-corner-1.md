# lock_every_corner, attempt 1: the split started from an integer preset code

The row `lock_every_corner` (locked: `loop.locked` at least 1 at every corner) reads the loop bench's
split: run settle (behavioural DCO, dividers and regulator, transistors elsewhere, the logic
co-simulated), run ten and run step (transistors, started in lock).

What was run (loop bench by hand, 2026-12-22, each corner, schematic): the band search on
transistors, the preset FINE as an integer code (no fraction), run step's first 8 final-gear cycles
judged by their phase error's peak-to-peak against 3 x the limit cycle.

What it gave: tt locked (2.9 ps pp against 3 x 2.3); ss 24.3 ps pp against 3 x 5.0 and ff 22.6 ps
pp against 3 x 1.1: the phase drifted in one direction. The design review of the first loop (R12,
R13) found that the hold test itself passed a slewing loop (at tt up was 0 in every cycle) and that
an integer preset leaves up to 0.5 LSB of frequency error, more than the final gear's Kp of 0.375 LSB
can hold.

What followed: attempt 2 (`lock-every-corner-2.md`).
