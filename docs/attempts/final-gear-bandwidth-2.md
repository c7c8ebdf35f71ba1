# final_gear_bandwidth (second reading, case 4), attempt 2: Kp and Ki both a third

What was changed (on a copy, not committed): `D_KP_LO` 3 -> 1 (0.125 LSB) and `D_KI_LO` 3 -> 1
(1/256 LSB a cycle), keeping Ki / Kp at 1/32 as shipped.

What it gave, 2026-12-22: the logic bench (`python3 benches/logic.py` from the copy) 38 failures of
215 checks: no lock from cold start at N = 12 and 16, the N changes and both slip-recovery cases
missed their lock times or lost lock after it. Likely cause (not examined further): the integral
now follows 1/256 LSB a cycle, too slow to pull in the gear change's residual within the lock
detector's windows. The model bench was not run with it.

What stays: case 4 stays listed (`final_gear_bandwidth` in signoff/pending) at 19.8 / 13.8 / 21.6
MHz (tt / ss / ff, model bench, shipped gains). A lower Kp needs the lock detector's window and the
gear change reworked with it; that is logic work not done here.
