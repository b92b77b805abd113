Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it and recomputing its budgets. Each finding below was checked against
the plan, which now carries its fix. A second reading of the plan found five
more cases (R1 to R5). No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Rail-to-rail clocks switch a CML pair in 5 to 8 ps, so with an 8 to 10 ps
       output pole the interpolator's summed current is a staircase and the
       step at code 7 to 8 reaches 8 to 17 ps.
     - critical
     - Each mixer's output time constant is at least 23 ps at ff, set by an
       ideal R and C that follow the corner spread.
     - ``interp`` bench: rows interp_step, interp_monotonic, interp_codes at
       every corner; interp_step_wire2x (stretch).
   * - 2
     - A 50 ohm driver that reaches 65 to 75 ohm at ss leaves a 67 to 131 mV
       eye and 0.34 to 0.50 UI of ISI with crosstalk at ss.
     - critical
     - txdrv is sized at ss for at most 50 ohm and 15 ps edges; the channel is
       RC-dominated (r at least the reactance of l to 8 GHz).
     - ``lane`` bench prints txdrv_rout_up_ohm and txdrv_rout_down_ohm at every
       corner; eye_height and eye_width at ss; ``tests/test_channel.py``.
       timing_margin: not yet built, listed in signoff/pending.
   * - 3
     - The edge slicers are seen only through votes, which need D0 and D1 to
       differ, so a plain trim search runs to the end of its range and flags a
       healthy lane.
     - critical
     - The logic parks the D0 and D1 trims at the ends that force D0 to 0 and
       D1 to 1 while the edge slicers are searched.
     - Not yet built (logic). The slicer's trim port is built; logic_bench and
       logic_cal_fail are listed in signoff/pending.
   * - 4
     - With only relative phases known, 31 ps of unmodelled clock delay puts
       the data slicers on the crossings and half the transitions read wrong.
     - critical
     - The lane bench measures the absolute data-path and clock-path delays in
       transistors at its own corner and places the code from them.
     - ``lane`` bench: data_delay_ps, clock_delays.csv, code, placement_error_ps,
       vote_balance; rows prbs_errors_tt and prbs_errors.
   * - 5
     - A peak-distortion eye covers every aggressor alignment while the
       transistor run sees one, so the agreement rows fail by construction.
     - critical
     - Agreement figures come from superposition over exactly the transistor
       run's bits, alignment and window.
     - Not yet built (model, IBIS, AMI); model_agreement, ibis_agreement and
       ami_agreement are listed in signoff/pending.
   * - 6
     - A binary code reaches the mixers unretimed; at 31 to 32 all six bits
       toggle and a momentary code 63 or 0 reverses the output and costs the
       receive divider a state.
     - critical
     - The code travels as 16 thermometer and two sign lines, retimed inside pi
       on the receive word clock.
     - ``interp`` bench: row interp_glitch (15-16, 31-32, 47-48, 63-0 with
       clocks running). ``tests/code.test`` checks that one step moves one
       line.
   * - 7
     - Two receive dividers released by an asynchronous reset start a cycle
       apart in about half the resets, and the merged word comes out pairwise
       swapped.
     - major
     - One divide-by-four in deser4 frames both paths, with its reset retimed
       on CLKD.
     - ``benches/blocks/rxdig.tcl`` releases reset at several instants; the
       ``lane`` bench. The Icarus reset test is not yet built.
   * - 8
     - With seven words of loop latency and a proportional step of one code a
       word, the loop dithers by about 0.5 UI and never locks.
     - major
     - Proportional gain at most 1/16 code a vote, integral gain at most 1/256
       of it; dither budgeted as two largest steps.
     - Not yet built (logic, model); lock_model, lock_logic, timing_margin and
       dither are listed in signoff/pending.
   * - 9
     - The Alexander rule as first written voted early on every non-transition,
       so the reference loop locked on the late tail.
     - major
     - Both Alexander votes need d(n) to differ from d(n+1).
     - Not yet built (model); dither is listed in signoff/pending.
   * - R1
     - With vref slightly low, a two-code window opens in which neither the
       late nor the early term of the single-edge rule can be true, so the loop
       can hang half a UI off, and a lock figure measured against the run's
       own locked mean counts it as locked.
     - critical
     - The acquisition step moves the code by a quarter turn when no votes
       arrive within a set number of words, and lock is measured against the
       known eye centre modulo one UI, with a low-vref case.
     - Not yet built (logic, model); lock_model and lock_logic are listed in
       signoff/pending.
   * - R2
     - PRBS7 over 16-bit words cannot reveal the word boundary, because 128
       bits is one bit past the 127-bit period, so a ready lane can deliver
       rotated words.
     - major
     - An alignment step before ready, in which the transmitter repeats a
       marker word whose 16 rotations differ and the receiver slips until it
       matches, with a time-out; the logic bench tries all 16 offsets.
     - Not yet built (logic); logic_bench is listed in signoff/pending.
   * - R3
     - The timing margin taken from the full bathtub width ignores where the
       loop samples; a data sample 0.15 UI off centre leaves a real margin of
       0.12 UI while the plan's figure reads 0.415 UI.
     - major
     - The margin is twice the smaller distance from the locked D0 and D1
       sampling instants to the bathtub walls, less INL and dither, for the
       worse slicer.
     - Not yet built (model); timing_margin is listed in signoff/pending.
   * - R4
     - One pair of clock receivers feeds sixteen lanes, but the plan loads each
       with one interpolator, so the clock edges and energy are judged on a
       sixteenth of the real load.
     - major
     - Each ckrx output is designed for, and loaded in the lane with, one real
       interpolator plus 160 fF for fifteen more and the wire across the link,
       and a sixteenth of its energy is charged. A distribution block of its
       own is still to come.
     - ``lane`` bench (energy_pj_bit with the clock lanes shared over 16);
       part_clock_distribution is listed in signoff/pending.
   * - R5
     - The AMI agreement figure takes the eye at the best phase, so an AMI loop
       with a sign slip that settles on the transitions would still agree.
     - major
     - The AMI eye height is taken at the phase its own loop settles on.
     - Not yet built (AMI); ami_agreement is listed in signoff/pending.
