Design review
=============

Each finding of the plan's design reviews and of a second reading of the plan, with its failing case,
its severity, the fix or the reason for none, and the test or run that covers it. Open items stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With d = fb the detector gives q = 1 when fb is early: the loop pushes the wrong way.
     - high
     - pll_top wires d = fbb, db = fb.
     - bbpd rows ``bbpd_sense_late`` and ``bbpd_sense_early`` at every corner; ``tests/test_cosim.py``; the ``[[fault]]`` with the data pins swapped
   * - R2
     - One fb count in 32 reference cycles resolves 125 MHz, coarser than a band.
     - high
     - A Gray counter on div2's output (``rtl/pll_fcount.sv``), +/- 1 count over 128 cycles in FREQ.
     - logic bench cases 2 and 8
   * - R3
     - A loop slipping with a beat of 8 to 48 cycles reads about half up: called locked.
     - high
     - A window is good only with the up count near half, the integral within 4 LSB and no slip (``rtl/pll_lockdet.sv``).
     - logic bench case 4; the ``[[fault]]`` without the slip test (pending while ``logic_bench`` fails)
   * - R4
     - At N = 18 at ss the search decides at the bank's end; no reliable ERROR, the band step runs off.
     - high
     - End tests at the bank's ends, band codes built from bits, ERROR on an end band's outward rail or three failed attempts.
     - logic bench cases 3 and 6
   * - R5
     - The band span is 2.2 short of the corner spread; the follower doubles the threshold shift.
     - high
     - Replica-compensated tap in ``spice/sfreg.sp``, 64 bands.
     - range bench at every corner and the crossings (``docs/runs/crossings.md``); R5's 1.65 margin missed, ``fine_dac_budget`` pending
   * - R6
     - The regulator's -26 dB at 100 MHz leaves 0.5 mV on vreg at ss.
     - high
     - Follower with a large decoupling capacitor and a filtered gate.
     - ``sfreg_ripple`` row (<= -38 dB) and the supply bench at every corner
   * - R7
     - The ISF prediction leaves out obuf and kicks a node the decap holds.
     - medium
     - Phasor sum of ring, obuf and control terms; the vreg ISF from pulses on an ideal vreg.
     - supply bench (``supply_prediction`` row); ``tests/test_measure.py``
   * - R8
     - Ring edges timed at vdd/2 miss a 0.38 V swing at ss.
     - medium
     - Edges at half the node's own supply (``model/measure.py``).
     - ``tests/test_measure.py``
   * - R9
     - 32 bands and a 7-bit DAC can't give both overlap and a 1 MHz LSB.
     - medium
     - 64 bands; no fix for the LSB budget within seven bits.
     - range bench; ``fine_dac_budget`` pending (1.58 MHz at tt, 3.38 at ss)
   * - R10
     - The whole transistor loop takes over 30 minutes a corner; the split had no step run.
     - high
     - The split: behavioural settle run, transistor twins started in lock with the 20 ps step; the whole run is ``make loop-whole``.
     - loop bench at every corner in CI; ``docs/runs/loop-whole.md``
   * - R11
     - vdd ripple reaches the ring through the DCO's control levels.
     - medium
     - Every control re-buffered on vreg inside ``spice/dco.sp``.
     - supply bench's ``sj_ctrl_sim_ps`` case
   * - R12
     - The step run's hold test passes a loop that is slewing, not dithering.
     - high
     - A locked window needs both decisions, up near half, no slip and a bounded peak-to-peak.
     - loop bench's lock window at every corner; ``tests/test_loop_measure.py``
   * - R13
     - 'Started in lock' is not in lock: integer preset, vreg still creeping.
     - high
     - FRAC register; hold runs read each code twice and must agree; the local LSB measured.
     - loop bench's ``preset_settled`` at every corner
   * - R14
     - The split's behavioural regulator and DCO are blind to creep and pushing.
     - medium
     - Creep fitted over the start and hold runs, pushing measured at the preset code.
     - loop bench's settle run at every corner; ``tests/test_loop_measure.py``
   * - R15
     - Below the gate filter's corner vreg follows vdd faster than the final gear tracks.
     - high
     - Not fixed: the tracking bank is not built.
     - model bench's supply cases; ``dc_supply_step`` and ``supply_tracking`` pending
   * - R16
     - Four random-jitter lines were typed-in allocations.
     - medium
     - Every line computed from the model's noisy run and ``.noise`` at the corner.
     - model bench ``rj_ps`` (0.91 ps at tt, estimate)
   * - R17
     - CI took 83 minutes against its 30-minute aim.
     - high
     - Band search and calibration in the model only; the loop's runs cut (see R23 and R30).
     - clean-clone CI records in ``docs/runs/``
   * - R18
     - Drift after lock runs the fine code out of room.
     - high
     - Not fixed yet: the tracking bank.
     - ``dc_supply_step`` pending
   * - R19
     - The regulator settles on the start copy, and its gate leaks, so the loop loses lock and
       searches again while the gate settles after the start.
     - medium
     - Not fixed yet.
     - ``regulator_settling`` pending
   * - R20
     - With 15 mV per device, the top code at ss falls below 4.5 GHz and the bottom code at ff
       rises above 3.0 GHz in part of the samples.
     - medium
     - Not fixed yet.
     - ``range_mismatch`` pending
   * - R21
     - Supply ripple from 100 kHz to 10 MHz loses lock.
     - high
     - Not fixed yet.
     - ``supply_tracking`` pending
   * - R22
     - Transistor runs use gains the part never ships.
     - high
     - SCALE register (0x10); the loop bench writes the r the part would measure.
     - logic bench case 11; loop bench at SCALE 65 / 30 / 140
   * - R23
     - CI past its 120-minute limit; cost not counted.
     - high
     - ``rusage all`` in every deck, ``BENCH.iterations`` rows, runs from the operating point.
     - iteration rows at every corner; ``loop_iterations`` pending
   * - R24
     - At a large DCO gain the high gear limit-cycles and FREQ assumes a 99-LSB band step.
     - high
     - Both gears scaled by r at 1/256 LSB; the gain and band step measured by two trials.
     - logic bench cases 9 and 10; ``logic_bench`` pending (late locks)
   * - R25
     - The slow corner's preset was extrapolated 30 codes on the model's slope.
     - high
     - Presets interpolated between two codes measured in the loop's own deck, never extrapolated.
     - loop bench at every corner (two hold runs)
   * - R26
     - ``step_err_pct`` can't catch a factor of 2: no loop reads 18.7 %.
     - high
     - The figure is the model's correction over the transistors' own. The model's law is read in
       the locked loop, its twins replay the transistors' decisions up to the step, and its detector
       has the hysteresis read in run lock.
     - ``tests/test_loop_measure.py``; ``model_agreement`` in CI 6.1 / 22.8 / 7.1 %, pending at ss
   * - R27
     - The final gear's bandwidth had no row; 22 MHz at ff.
     - high
     - Row ``final_gear_bandwidth`` (<= 12.5 MHz). A slew gear with a smaller final gear met it in the
       model but lost the transistor loop's lock window, so it was not kept (attempts 4 to 6).
     - model bench ``bw_mhz``; pending
   * - R28
     - At ss and -40 C the detector's output hung between the rails for half a period.
     - high
     - Regeneration tails on a delayed ck, so the latch regenerates whatever the input does, and
       buffers between the latch and the SR latch, so the balance no longer follows the last
       decision; the loop bench's undecided band at the logic's valid levels (0.3 to 0.7 vdd).
     - Row ``bbpd_tau`` (<= 40 ps): 1.37 / 2.34 / 1.09 ps; ``tests/test_bbpd_measure.py``, ``tests/test_loop_measure.py``
   * - R29
     - Two of the four faults are not in CI.
     - medium
     - The flow runs OpenROAD on every core it may use. Both faults are still out of CI: with them
       it would pass 40 minutes.
     - ``fault_circuit_a`` and ``fault_layout`` pending
   * - R30
     - CI's cost is about 610 ngspice minutes, hours on a 2-core machine.
     - high
     - Reduced-deck holds, forked twins, shorter reads in supply, duty, model and the block benches.
     - CI of 2026-12-25, sixth: 41.5 minutes; ``ci_time`` and ``ci_budget`` pending
   * - Case 1
     - A settled 10 mV shift of the rail needs about 106 fine codes; FREQ can leave 14.
     - high
     - Not fixed: the tracking bank.
     - model bench's settled steps; ``dc_supply_step`` pending
   * - Case 2
     - FREQ could step bands forever for a fifth of tunings.
     - high
     - FREQ ends on the band whose code is nearest mid-scale and never steps back.
     - logic bench's ``freq_one_way`` check in cases 1, 2, 5 and 8
   * - Case 3
     - The third change of N put a healthy loop into ERROR.
     - medium
     - Only consecutive failed attempts count; a write to N clears them and leaves ERROR.
     - logic bench cases 5 and 6
   * - Case 4
     - Benches tuned gains per corner that the part does not ship.
     - medium
     - Every bench runs the reset values; the loop bench writes only the preset and the SCALE the part would measure.
     - loop and logic benches; the bandwidth the gains give stays open (R27)
