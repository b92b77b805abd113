Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it and recomputing its budgets. Each finding below was checked against
the plan, which now carries its fix. A second reading of the plan found five
more cases (R1 to R5), a review after the first transistor lane found nine
more (L1 to L9), a review after the logic, the model and the views found
eleven (V1 to V11), and a review after the logic's first route found four
(W1 to W4). No limit was eased for any of them.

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
       ``model`` bench, timing_margin at every corner.
   * - 3
     - The edge slicers are seen only through votes, which need D0 and D1 to
       differ, so a plain trim search runs to the end of its range and flags a
       healthy lane.
     - critical
     - The logic parks the D0 and D1 trims at the ends that force D0 to 0 and
       D1 to 1 while the edge slicers are searched.
     - ``logic`` bench: offsets on all four slicers of every lane, one lane
       beyond the trim range (rows logic_bench, logic_cal_fail); ``lane`` bench,
       whose transistor run uses the trims the RTL found.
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
     - ``lane`` bench, model_agreement and ibis_agreement at every corner
       (superposition over the transistor run's bits in ``model/eye.py`` and
       ``model/ibis_eye.py``); ``tests/test_model_eye.py``,
       ``tests/test_ibis_eye.py``.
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
     - ``rxdig`` bench releases reset at several instants against ckd; the
       ``reset`` bench (row reset_unknowns); the ``lane`` bench.
   * - 8
     - With seven words of loop latency and a proportional step of one code a
       word, the loop dithers by about 0.5 UI and never locks.
     - major
     - Proportional gain at most 1/16 code a vote, integral gain at most 1/256
       of it; dither budgeted as two largest steps.
     - ``model`` bench (lock_model, timing_margin, dither), ``logic`` bench
       (lock_logic), ``tests/test_rtl_loop.py`` (RTL and model loops give the
       same code trace, and the RTL lane's loop latency of 16 to 19 steps at
       2 GHz from the deserialiser's launch, which the model and the AMI model
       round up to whole words).
   * - 9
     - The Alexander rule as first written voted early on every non-transition,
       so the reference loop locked on the late tail.
     - major
     - Both Alexander votes need d(n) to differ from d(n+1).
     - ``tests/test_model_loop.py`` (both rules on hand-made bit sequences);
       ``model`` bench, dither row.
   * - R1
     - With vref slightly low, a two-code window opens in which neither the
       late nor the early term of the single-edge rule can be true, so the loop
       can hang half a UI off, and a lock figure measured against the run's
       own locked mean counts it as locked.
     - critical
     - The acquisition step moves the code by a quarter turn when no votes
       arrive within a set number of words, and lock is measured against the
       known eye centre modulo one UI, with a low-vref case.
     - ``logic`` bench, vref-low case and lock judged against the model's
       eye centre modulo 32 codes (lock_logic); ``model`` bench (lock_model);
       ``tests/rtl_mirror.py`` (the mirror detector at its limits).
   * - R2
     - PRBS7 over 16-bit words cannot reveal the word boundary, because 128
       bits is one bit past the 127-bit period, so a ready lane can deliver
       rotated words.
     - major
     - An alignment step before ready, in which the transmitter repeats a
       marker word whose 16 rotations differ and the receiver slips until it
       matches, with a time-out; the logic bench tries all 16 offsets.
     - ``logic`` bench, all 16 word offsets (logic_bench);
       ``tests/test_rtl_marker.py`` (the marker's rotations and runs).
   * - R3
     - The timing margin taken from the full bathtub width ignores where the
       loop samples; a data sample 0.15 UI off centre leaves a real margin of
       0.12 UI while the plan's figure reads 0.415 UI.
     - major
     - The margin is twice the smaller distance from the locked D0 and D1
       sampling instants to the bathtub walls, less INL and dither, for the
       worse slicer.
     - ``model`` bench, timing_margin at every corner;
       ``tests/test_model_report.py``.
   * - R4
     - One pair of clock receivers feeds sixteen lanes, but the plan loads each
       with one interpolator, so the clock edges and energy are judged on a
       sixteenth of the real load.
     - major
     - The sixteen-lane distribution ``ckdist`` is a block of its own: two
       repeated M6 spines from the middle of the link with the wire R and C of
       the flow's layer settings, a tap buffer for each lane, the lane's real
       pi on the farthest tap and, on the others, fifteen equivalent inputs
       that draw the charge of the interpolator's clock input network
       (measured on ``piin`` by ``benches/blocks/piin.sp``). ckdist is on the
       clock receivers' supply, of which a sixteenth is charged to the lane.
     - ``lane`` and ``model`` benches (every row with ckdist in the clock path,
       energy_pj_bit with the clock lanes shared over 16); ``interp`` bench at
       every corner with ckdist in front of pi; ``make wire-study`` doubles its
       wire R and C with cwire.
   * - R5
     - The AMI agreement figure takes the eye at the best phase, so an AMI loop
       with a sign slip that settles on the transitions would still agree.
     - major
     - The AMI eye height is taken at the phase its own loop settles on.
     - ``lane`` bench, ami_agreement at every corner (``model/ami_eye.py``
       runs the C++ model through pyibis-ami on the transistor slicer input
       and measures that waveform's eye at the phase where the AMI loop
       settles); ``tests/test_ami.py`` builds a copy with the planted sign
       slip (``tests/faults/ami_sign.patch``), whose figure must fail the row.
   * - L1
     - At ss the worst-code mixer swing is about 90 mV, and ckbuf (one
       mirror-loaded pair with its tail gate at vdd) also drove the
       deserialiser's clocks, so clkd0 lost an edge in four from code 11 and
       the receive word clock slipped.
     - critical
     - ckbuf has a bias of its own, two resistor-loaded CML stages and
       self-biased inverters, and the phase detector and deserialiser clocks
       (dclk*) have drivers apart from the slicer clocks.
     - ``interp`` bench, project row ckbuf_margin at every corner; ``lane``
       bench at ss (prbs_errors, eye_height, eye_width).
   * - L2
     - 80 kit flip-flops with about 790 extracted R and C each made the lane
       deck cost 8.6 to 12 CPU s a bit and the clock sweep 87 CPU minutes, so
       CI had no room for the model, the logic or the slow corner.
     - major
     - Own flop, latch and gate cells replace every kit cell of the lane; the
       clock sweep carries only the clock path and its loads, with the
       deserialiser's word clock divider and the clocked cells of sepd and
       deser4 in place of both blocks.
     - ``lane`` bench prints cpu_s_per_bit and characterisation_cpu_min at
       every corner. Both still miss their targets (3 CPU s a bit, 10 CPU
       minutes a corner) and are listed in signoff/pending.
   * - L3
     - The transistor lane ran at trims tied to 32 and at a code placed by the
       bench, so no logic had found them.
     - major
     - The ``lane`` bench characterises, builds the model, trains one RTL lane
       on it in Icarus and runs the transistor lane at the code and trims the
       RTL reached.
     - ``lane`` bench (code, trims, code_offset, sample_offset_ui) at every
       corner.
   * - L4
     - The eye was taken from the first compared word clock edge without the
       receive latency, so its window and the compared bits differed.
     - minor
     - Bit 0 is located at the slicer input from its crossings and the sent
       bits, and the eye covers exactly the compared bits.
     - ``lane`` bench (eye_height_mv, eye_width_ui, lane_run.json);
       ``tests/measure.test``.
   * - L5
     - A quarter turn on 64 words without votes throws a locked lane half a
       UI in READY on idle data, and a repeated marker can leave the
       detector silent during ALIGN.
     - critical
     - The quarter turn is made in ACQUIRE only, on errors in more than 32 of
       64 words with the code still or on 64 silent words; the marker 0x4F1A
       has rising and falling transitions after short and long runs.
     - ``logic`` bench cases of 100 idle words and of the marker in READY with
       12 mV on the edge slicers (no quarter turn, same boundary), and the
       5,000-word idle case of V2.
   * - L6
     - At the mirror phase the crossings of an RC channel fall in two groups,
       late and early votes balance over about three codes and the loop has
       no restoring force, which uncorrelated aggressors hide.
     - critical
     - The error-triggered quarter turn of L5; lock measured from the mirror
       phase and two codes either side with the neighbours on the victim's
       PRBS7 in step and 0.4 ps rms jitter.
     - ``logic`` bench mirror case (lock_logic); ``model`` bench starts at the
       mirror phase (lock_model).
   * - L7
     - sepd launched its votes on edge T and deser4 sampled them at T + 156 ps,
       31 ps after the next launch, a hold race at tt and ff.
     - critical
     - The votes are retimed by a flop of their own before deser4, which
       samples each vote 93.75 ps after its launch.
     - ``rxdig`` bench, project rows vote_setup and vote_hold at every corner.
   * - L8
     - The model, the RTL's code and the placed code come from the same
       characterised delays, so a wrong delay moves them together and 127
       right bits do not show a sample 0.1 UI off centre.
     - major
     - Each data slicer's sampling instant is measured in the transistor run
       against the centre of the transistor eye at vref; the code offset is
       taken modulo 32 codes.
     - ``lane`` bench, project row sample_offset at every corner; code_offset
       printed.
   * - L9
     - The sixteen units of each mixer are identical and the interp bench has
       no mismatch, so with two thermometer lines crossed every code steers
       the same current and every figure reads as before; a fault planted that
       way would be missed.
     - major
     - The planted fault is one unit of mixer D whose steering pair takes the
       complement of its line (unit 5), which takes a unit away where one
       should be added.
     - ``[[fault]] interp_therm`` against interp_monotonic at every corner
       (smallest step about -2 ps at tt, ss and ff).
   * - V1
     - The ``lane`` and ``model`` benches shared their decks' results through
       a store in the build folder, keyed by each deck's text. A rerun on an
       uncleaned build read back old figures without simulating, the CPU
       figures counted the store's runs as spent, and the key left out the
       header's comment lines.
     - critical
     - No store. Each bench runs its own decks from an empty run folder, and
       the characterisation is made cheaper in the decks themselves.
     - ``lane`` and ``model`` benches at every corner in CI, each printing
       characterisation_cpu_min from its own ngspice runs;
       ``tests/spice.test``. The 10 CPU minute target is listed in
       signoff/pending (cpu_characterisation) while it is missed.
   * - V2
     - With no votes the loop filter still added the integral to the phase
       every word, so 1,000 to 2,000 idle words in READY walked a locked code
       by a whole UI and every later word came one bit late, with no flag.
     - critical
     - A word with no late and no early vote updates neither the phase nor
       the integral, in the RTL, the link model and the AMI model.
     - ``logic`` bench idle case (5,000 constant words on all sixteen lanes;
       project rows idle_shifted_words, idle_quarter_turns,
       idle_prbs_errors); READY traffic with idle runs in every case;
       ``tests/test_rtl_loop.py`` and ``tests/test_ami.py`` (RTL, model and
       AMI model word for word over words with and without votes).
   * - V3
     - The sixteen lanes synthesised to some 90,000 cells with 13,000
       asynchronous flops, and the loop filter's update missed a 1 ns cycle by
       1,002 ps at the slow corner, so the flow did not route.
     - critical
     - The loop update is pipelined (the step registered one word ahead and
       applied one word later) in the RTL, the link model and the AMI model;
       only control state has a reset; one lane is hardened and placed
       sixteen times in two facing rows; the core ports are budgeted from
       the mean clock arrival after the tree, and tx_word against its own
       lane's clk_tx port (W1); the APB bus is taken into flops before it is
       decoded; each lane's registers sit inside the hardened lane, around a
       small top with a pipelined read.
     - The sign-off bench ``flow`` (flow-small-top.md): the lane hardened
       once and placed sixteen times, timed flat at the slow and fast
       corners; in the sign-off run of d9288f6 it routed with no violation,
       setup +47.35 / +162.80 ps and hold +23.25 / +12.66 ps at slow / fast,
       and the planted derate slip was caught; the loop latency test in
       ``tests/test_rtl_loop.py``.
   * - V4
     - The forwarded clocks cross no switching neighbour, while the link puts
       CKI and CKQ side by side with data lanes outside them.
     - major
     - CKI and CKQ share one four-line coupled trace (``trace4``) with a data
       lane outside each, carrying PRBS9 and PRBS11 through its own driver, in
       the lane deck and the characterisation. The characterisation measures
       the slicer clocks' crosstalk jitter over a 64 UI window against a quiet
       reference, and the model takes half of it off each wall. The two clocks
       also couple into each other, which moves D and E by about 1 ps in a
       32-code pattern, and the model's lock row no longer holds.
     - ``lane`` and ``model`` benches, figure clock_xtalk_pp_ps (sign-off run of 22e968b);
       timing_margin; clock-crosstalk.md; signoff/pending rows for
       timing_margin and lock_model.
   * - V5
     - Nothing measures the D to E and D0 to D1 spacing under mismatch,
       while the loop centres E and so moves D by any spacing error.
     - major
     - The ``spacing`` bench draws threshold shifts at the stated sigma on every
       device of the distribution's last stage, pibias, pi and ckbuf over 16
       fixed seeds, at codes 15, 16, 40 and 56. The worst error is 3 to 4
       times the 1.95 ps row, mostly from ckbuf's CML pair offsets. The model
       takes the committed worst per corner into its timing margin.
     - ``spacing`` bench, rows clock_spacing and clock_spacing_budget
       (sign-off run of 22e968b); interp-spacing.md; signoff/pending row clock_spacing.
   * - V6
     - The vote race is timed from one ideal clock, while clke0 and dclke0
       come from different ckbuf drivers.
     - major
     - The ``rxdig`` bench clocks sepd and deser4 through ckbuf's own drivers
       and times the slicer outputs from ckbuf's slicer clocks. deser4's lead
       of ck2 over the ckdb shift is measured and held by its own row.
     - ``rxdig`` bench, rows vote_setup, vote_hold, sepd_setup, sepd_hold,
       ck2_lead and ck2_tap_setup at every corner (sign-off run of 22e968b);
       deser4-design.md, sepd-timing.md.
   * - V7
     - The slicer bench trims on a reference network the lane does not have,
       and no transistor deck runs with ``cal`` set.
     - minor
     - The slicer bench uses the lane's vref network with four slicers on it,
       and runs the kept code and its neighbours once with ``cal`` set and the
       pad toggling. The code-32 offset turned out to be the other slicers'
       kickback, not the reference's impedance. Two seeds disagree at ff.
     - ``slicer`` bench, rows slicer_offset and slicer_cal_agree (sign-off run of 22e968b);
       slicer-cal-data-offset.md; signoff/pending row slicer_cal_agree.
   * - V8
     - The aperture deck's load and the equivalent interpolator input do not
       follow the corner.
     - minor
     - The aperture deck's load is ``{3f*cscale}``, and the lane and interp
       benches give the equivalent interpolator input each corner's own
       measured value (2.75, 3.13 and 3.69 fF at ss, tt and ff).
     - ``lane``, ``model`` and ``interp`` benches (sign-off run of 22e968b).
   * - V9
     - The typical parameter set has no neutral band at the mirror phase, so
       the mirror starts pass without the mirror detector acting.
     - major
     - The mirror case runs on the typical set, on the slow set and on a set
       whose channel has the band, and prints the quarter turns made on each.
     - ``logic`` bench mirror case (logic_bench, lock_logic;
       mirror_quarter_turns_* printed); logic-mirror-slow-set.md.
   * - V10
     - At the code the RTL reached, the transistor phase detectors voted -32
       over some 34 falling transitions at ff, and nothing says where they
       would balance.
     - minor
     - The lane run takes the median of its data crossings against its own
       edge-clock times, finds from the clock sweep the code that would put the
       edge clocks there, and prints it against the RTL's code.
     - ``lane`` bench, figures edge_code and edge_offset_codes beside
       sample_offset at every corner (sign-off run of 22e968b).
   * - V11
     - CI gave signoff -j of 1.5 times the cores while each lane bench started
       three ngspice runs, and under other load the interp and slicer benches
       timed out.
     - major
     - Every bench runs one ngspice at a time in CI and -j is the core count
       over that; each bench's time-out is at least twice its wall time in a
       whole run.
     - A whole ``.ci/run`` of a9f56ff with four other CPU-bound processes on
       the machine (93 minutes, passed), one of 368ab5c on an idle machine
       (53 minutes 51 seconds, 290 CPU minutes) and one of abcb146 with four
       such processes (61 minutes 41 seconds, passed), in the README.
   * - W1
     - ser4 takes d0 and d1 in latches that close on ck2's falling edge and d2
       and d3 on the next rising edge, so a word given to it straight must
       change within about 200 ps of ck2's rising edge. The logic launched
       tx_word from its own clk_tx tree, some 650 ps late at ss, and the SDC
       hid it by counting from the tree's mean arrival.
     - critical
     - The serialiser takes the word in an input register on ck2's rising
       edge, which opens the window to nearly the whole period, and sends ck2
       to the logic through ``ck2port`` as each lane's own clk_tx. The window
       is measured in transistors at every corner, and tx_word is budgeted in
       the SDC against its lane's clk_tx port (20 to 400 ps after the edge).
       The lane deck's stand-in output register launches at the budget's
       latest instant.
     - ``serial`` bench (tx_window_margin at every corner); ``lane`` bench
       (tx_launch_latest); ser4-input-register.md; the sign-off bench
       ``flow``, whose flat timing holds tx_word to the budget at both
       corners (124 to 315 ps after the port edge in the run before the
       sign-off run, flow-small-top.md).
   * - W2
     - The SDC created clk_core and clk_tx as one synchronous pair, but no
       divider makes clk_core, and the transmit gearbox found its clk_tx edge
       from a toggle sampled on the shared edge.
     - major
     - Each lane's transmit side runs on its own clk_tx, core words cross
       into it through a four-deep Gray-pointer FIFO, and the SDC bounds every
       path between clk_core and a lane clock by one word period with no hold
       check, assuming no edge relation.
     - ``logic`` bench with sixteen clk_tx phases and two lanes sweeping both
       clocks (logic_bench, lag_changes printed); ``reset`` test releasing
       against the transmit clocks; logic-transmit-clocks.md.
   * - W3
     - gray_fifo relies on an entry being read within three core cycles of
       its write, which holds from reset only; a phase walk past its slack
       drops or repeats a word with nothing flagged.
     - minor
     - Every FIFO keeps sticky overflow and underflow flags in STATUS,
       cleared on write.
     - ``logic`` bench fifo_walk case (fifo_walk_flag) and the flags clear in
       every other case (fifo_flags_other); ``tests/test_rtl_fifo.py``.
   * - W4
     - The RTL latency test counted to therm and sign, but pi retimes the
       code on its ck2 before the mixers, so the model and the AMI model ran
       a shorter loop than the lane.
     - minor
     - The latency is counted to pi's retimed code (17 to 21 steps), the
       model's CODE_DELAY_WORDS is 10 and the AMI model's latency 12 words,
       and the logic bench holds the code in a register on each lane's receive
       word clock as pi does.
     - ``tests/test_rtl_loop.py``; ``model`` bench at every corner (lock,
       dither_ratio, timing_margin); loop-latency-from-rtl.md.
