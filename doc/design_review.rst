Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case.
The table gives the failing case, its severity, the fix taken into the plan,
and the test or run of this project that covers it. A finding whose part is
not built yet, or whose figure is not met, names the pending row that holds
it. The logic bench is ``benches/logic.py`` (the logic under cocotb around
the model), and the directed testbenches are in ``tests/rtl/``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The decision pipeline is three clk_div edges long, so the bang-bang
       code runs a 10-update limit cycle with 3 sign changes in 16 updates
       and a rule of 4 changes never declares lock.
     - serious
     - Lock needs at least 2 sign changes in 16 updates with the code inside
       an 8-code window and off both rails. The pipeline depth is carried
       exactly in the logic, the model and the loop bench's judgement.
     - ``tb_loop`` (lock rule at seven lock points between codes), ``tb_lock``;
       the planted fault ``lock_four_changes``; model ``start_failures``;
       loop bench judgement (each decision moves the code exactly three
       edges later, ``tests/test_loop.py``).
   * - R2
     - A step of the input phase reaches phase 0 and tap (0, 9) alike, so
       the detector sees no lasting step and the per-update slew is 0/0.
     - serious
     - The transistor loop starts below lock at the acquisition gain, and
       the slew of tap (0, 9)'s error over the approach is compared with the
       model started in the same state.
     - Loop bench ``slew_ps_per_update`` and ``model_error_pct``.
   * - R3
     - With the reference stopped, clk_div stops and the flags freeze.
     - serious
     - A pclk reference monitor clears lock, raises loss of lock and holds
       the clk_div domain in reset until the reference has shown four edges
       of the counter's top bit. div8 has keepers.
     - ``tb_monitor``; logic bench cases ``ref_loss_same``,
       ``ref_loss_double``, ``powerup_no_reference``.
   * - R4
     - A preset at maximum delay at ff starts at 2.2T and settles at 2T.
     - serious
     - hcheck samples phases 2, 6, ... 30 at phase 0's edge, and a pattern
       other than low, low, high, high on phases 6, 10, 22 and 26 is loss of
       lock and a restart in auto mode.
     - Logic bench ``preset_b7_c63_*``, ``preset_2t_*``,
       ``frequency_doubled``; model ``start_failures`` over 1536 presets at
       every corner.
   * - R5
     - The loop deck costs seconds a reference cycle, so a long run exceeds
       25 minutes a corner.
     - serious
     - Seconds a cycle are measured and kept in the CPU table. The
       transistor part starts at the preset's operating point.
     - :doc:`cpu`. Over budget (``cpu_budget``).
   * - R6
     - Column 9 taps drive no next cell and run fast. Interpolator cell A
       drives more load than cell B.
     - moderate
     - Column 9 taps drive dummy cell inputs, and cell B is padded to A's
       load.
     - Phases bench at every corner; interp bench (A-to-B delay against D).
   * - R7
     - The ripple row's path is 11.5 cells, not the 8-cell span.
     - moderate
     - Budget of 0.75 ps/mV on the measured path from the rx input, at
       every corner.
     - Ripple bench prints ``path_ps_per_mv``. Not met
       (``tidal_taps:spec:ripple_jitter``).
   * - R8
     - One code a step after the first dec = 1 makes the search too slow,
       and a band step on a stale decision can settle at 2T.
     - moderate
     - Steps of 8 codes both ways. The band steps on a decision that
       reflects code 63.
     - ``tb_search``; model ``lock_cycles``; logic bench ``auto_*``.
   * - R9
     - A one-cycle start pulse from pclk is lost in clk_div.
     - moderate
     - Start and events cross as toggles or held requests, and STATUS shows
       start pending.
     - ``tb_apb`` (pclk 10 and 100 MHz, clk_div 31.25 and 62.5 MHz); logic
       bench ``start_early_*``.
   * - R10
     - The DNL split closed only as a root sum of squares.
     - moderate
     - Linear budget of 0.44 LSB.
     - Phases bench, ``phase_dnl`` and ``phase_dnl_nominal``.
   * - R11
     - A 5-bit trim cannot give 4 ps steps and +-48 ps of range over corners.
     - moderate
     - 6-bit trim, step at most 4 ps and range at least +-48 ps at every
       corner. A trim at its range end sets trim_limit and claims no lock.
     - pd bench at tt, ss and ff; logic bench ``trim_limit``.
   * - R12
     - The lane loads alone take 2.66 mW, so 8 mW was short.
     - minor
     - Target 9.5 mW with an obuf edge of at most 80 ps.
     - Loop bench ``power_mw`` at tt; the target is missed
       (``power_split``).
   * - R13
     - The random-jitter band was the plan's own choice.
     - minor
     - Device noise from 10 kHz up, wideband noise folded.
     - Model bench ``rj_rms_ps``, an estimate.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A lock code of 62 makes the code swing onto rail 63, so auto mode
       restarts and picks the same band for ever.
     - serious
     - Step the band when tracking comes within 8 codes of 63, with overlap
       for the next band to lock at code 8 or above.
     - ``tb_search``; logic bench ``edge_b0_c50`` to ``edge_b0_c62``,
       ``edge_b3_*``; model auto starts at every band edge.
   * - S2
     - Phases 2, 14, 18 and 30 lie only T/16 from phase 0's edge, so a good
       lock can read as a harmonic.
     - serious
     - Judge the pattern on phases 6, 10, 22 and 26 only.
     - ``tb_lock``; logic bench ``harmonic_margin`` (duty 0.48, INL on the
       judged phases, the near phases flipped).
   * - S3
     - A band step at 250 MHz can land below T/2, where dec = 0 is read as a
       passed period.
     - serious
     - Clear the remembered dec = 1 at each band step, and start tracking
       only when phases 22 and 26 read high.
     - ``tb_search``; logic bench ``half_period_step``.
   * - S4
     - The monitor's power-up hold was left out of the lock-time budget.
     - moderate
     - Release after four edges of the counter's top bit, and count
       lock_cycles from rst_n with pclk at 10 MHz.
     - ``tb_monitor``; model ``lock_cycles``.
   * - S5
     - The trim freezes wherever its dither stands.
     - serious
     - Hold the rounded mean of the trim's last 16 values.
     - ``tb_loop``; logic bench ``trim_mean``; loop bench ``spe_ps``.

Review of the first loop
------------------------

The first landing was read again with its netlists, benches, logic and the
waveforms of a clean sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lock figure rested on a settling run with an ideal detector, no
       trim and a bias loaded by devices of other sizes.
     - serious
     - The settling part keeps the pd and the dac on transistors and runs
       the trim loop on the transistor pd; only the line and div8 are fitted
       stand-ins. The bias step is loaded by the cells' own starving gates.
     - Loop bench at every corner; the planted fault ``pd_trim_inverted``
       fails the model bench.
   * - L2
     - The transistor part could not fail on a one-sided loop, and 24
       cycles ran before the preset loaded.
     - serious
     - Start at the preset's operating point; require decisions of both
       signs, each moving the code exactly three edges later, then four
       updates of dither within four codes of the decisions' own flip
       point.
     - ``tests/test_loop.py`` (stuck-high, inverted, late corrections, 7-
       and 9-cycle updates, a dither that runs off, the ff record in both
       directions); loop bench at tt, ss and ff.
   * - L3
     - The span read a period long where the first pulse from rest died in
       the line.
     - serious
     - Time spans tap to tap on a wave after a long first low phase.
     - ``tests/test_fit.py`` and ``tests/test_loop.py`` (late first edge);
       model and loop benches.
   * - L4
     - Supply ripple gave about 34 ps pp.
     - serious
     - A temperature-flat reference with a supply feed-forward, wider
       switches and starving devices at 0.26 um.
     - Ripple bench. Not met: the feed-forward acts at DC only
       (``tidal_taps:spec:ripple_jitter``).
   * - L5
     - The range had no margin and failed at the crossings.
     - serious
     - Temperature-flat reference current and re-centred bands.
     - Bands bench at tt, ss, ff; ``make bands-crossings`` at the two
       crossings, met. The extraction margin is not (``range_target``).
   * - L6
     - A lock hole below band 0's top, and a code step of 26 ps near code 63.
     - serious
     - Band step within 8 codes of 63 in tracking, overlap for the next band
       to lock at code 8 or above, code step at most T/160.
     - Logic bench edge cases; model auto starts at every band edge; the
       model bench's ``code_step_share_t`` and ``make tuning-schematic``.
       The step is not met at tt and ff (``code_step``).
   * - L7
     - The loop deck's tolerance, solver and reset cycles made CI too long.
     - moderate
     - xtrtol, KLU and the preset at the operating point, each compared
       once with a reference run.
     - :doc:`cpu`. Over budget (``cpu_budget``).
   * - L8
     - Power was read on the approach with trim fixed.
     - moderate
     - Power over the first whole dither cycle in lock.
     - Loop bench ``power_mw``.
   * - L9
     - Benches differed from the product in drivers and loads.
     - moderate
     - rx from a 50 ohm source, lane loads on every obuf, phases read at the
       obuf outputs; pd bench rerun at every corner.
     - Bands, phases and ripple benches; pd bench at tt, ss and ff.
   * - L10
     - The loop's decision code had no tests, and garbled-input tests
       accepted any exception.
     - moderate
     - Judgement in ``measure/loop.py`` with known-answer tests that assert
       the specific error.
     - ``tests/test_loop.py``.
   * - L11
     - Off band capacitor plates floated, slowing the first edge.
     - minor
     - Each off plate is tied to its top plate by a small device.
     - ``spice/dcell.sp``; bands and model benches.
   * - L12
     - The pending list left out what each figure lacks.
     - minor
     - Pending rows say what each figure lacks.
     - ``signoff/pending`` (for example ``model_gaps``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A transistor part started in reset waits for the monitor's hold.
     - serious
     - The logic's test_start port releases the clk_div domain and presents
       the preset from t = 0.
     - ``tb_loop`` (test-start pipeline); ``tests/rtl/cosim_smoke.sp``;
       loop bench; compared with a reset start in :doc:`cpu`.
   * - P2
     - The band step within 8 codes of 63 fired on the ramp's overshoot.
     - serious
     - Rewind to the last short code at tracking entry and drop the two
       ramp decisions in flight; the band-step rule judges tracking
       decisions only; a pattern-rejected long decision clears the
       remembered dec = 1.
     - ``tb_search`` (ramp, rewind, dropped decisions); logic bench edge
       cases; model auto starts at every band edge.
   * - P3
     - The CPU lines left out faults and other benches.
     - serious
     - A 200 core-minute budget with every line priced.
     - :doc:`cpu`. Over budget (``cpu_budget``).
   * - P4
     - The schematic range target did not follow a measured extraction.
     - serious
     - One unit (dcell, tap wiring, chain resistor) is drawn and extracted,
       and its ratio sets the target.
     - ``make cell-ratio``: 1.157, 1.180 and 1.127 at tt, ss, ff on the
       first drawn unit. The drawn matrix is now simulated extracted in
       every bench that holds it, and the bands bench judges the range on
       it. f_high at ss is not met (``range_high``).
   * - P5
     - Gain shift 2 during the trim leaves 5 to 17 ps of error.
     - serious
     - Gain shift 0 until the trim holds its mean after a settle test. The
       test slides a window of the last 16 trim values against the window 16
       updates back, so the trim settles in 49 to 65 updates on the model's
       nominal set and 61 to 77 on the fitted ss set.
     - ``tb_loop``, ``tb_trim``; logic bench ``trim_mean``; loop bench
       ``spe_ps``.
   * - P6
     - A monitor that resets its own counter never releases.
     - moderate
     - The counter and the clk_div side of the crossings are reset by rst_n
       alone.
     - ``tb_monitor``; logic bench ``powerup_no_reference``.
   * - P7
     - The monitor release is 322 to 422 cycles, and the ripple path
       includes rx.
     - minor
     - Counted in the lock time; the ripple path runs from the rx input.
     - Model ``lock_cycles``; ripple bench.

A further case was found by the model bench at ss: a preset lock point
within a few codes of code 0 met the lock rule, the trim then moved the
balance onto the code-0 rail, and each loss restarted from the same preset.
A decision taken in tracking before the lock rule is first met that reflects
a code of 8 or below and still says long now restarts the auto search. It is
covered by ``tb_loop``, the logic bench case ``preset_low_point`` and model
``start_failures`` at ss.

Drawn matrix
------------

The matrix was read again once drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The wraps from (3, c) to (0, c + 1) put about 11 fF more wiring on
       every row-0 tap, and a first route 14 fF, so the row-0 phases
       lagged and the spacing DNL of the matrix alone read 0.67 to 0.78 LSB.
     - serious
     - Every tap without a wrap carries a TopMetal2 comb over a vss
       TopMetal1 shield, joined where a wrap would land, so every tap sees
       the same wiring within 0.9%.
     - Matrix configuration, ``spacing`` bench at tt, ss and ff;
       ``make layout-caps``.
   * - D2
     - The extracted wiring (about 38 fF a tap with its comb, 21 fF a mid
       node) and the off band plates slow the line, so 500 MHz is out of
       reach at ss even with the dac's sinks at the edge of saturation.
     - serious
     - The unit's wiring was cut by about a quarter, and the dac's
       reference now falls with temperature with the pmos units at 9/7,
       which lifts tt and ff over 500 MHz. ss stays short.
     - Bands bench on the extracted matrix (``range_high``, pending with
       four attempts).
   * - D3
     - Magic extracts every finger as a transistor, which nearly doubles
       the PSP work of the matrix.
     - moderate
     - The benches simulate Magic's netlist with each transistor's fingers
       merged by m (``layout/merge.py``), which reads the same spans within
       0.42 ps at about two thirds of the CPU.
     - ``tests/test_merge.py``; bands at tt on both netlists, :doc:`cpu`.
   * - D4
     - The planted fault on the phase rows cut the chain of the matrix
       schematic, which no bench simulates once the matrix is extracted, so
       it could catch nothing.
     - serious
     - The circuit fault of the phase rows sits in the interpolator, which
       every bench simulates from its schematic: ``rin1_weights_reversed``
       blends row input 1 from one unit of cell A and three of cell B. The
       drawn chain is cut by the layout fault ``chain_contact_left_out`` of
       the matrix configuration.
     - Planted fault ``rin1_weights_reversed`` (phases bench,
       ``phase_dnl_nominal`` 1.017 LSB at tt and 0.861 at ff against 0.250
       and 0.216 clean, phases runs on patched copies of commit ea3d8be).

Review of the drawn matrix
--------------------------

The drawn matrix was read again in a clean sign-off run, with a breakdown
of one inner tap and mid net of its extraction and bands runs at 125 °C and
1.26 V on every process. The transistor part at tt was read update by
update, and its decisions of both signs acted three clk_div edges after
they were taken, with eight reference cycles in every update.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Band 0 code 8 reaches 425 MHz at ss on the extracted matrix. A tap
       carries 37.7 fF of wiring and a mid node 21.4 fF, of which 13.9 fF is
       the matching comb with its shield and about 14 fF a node the band
       network.
     - serious
     - The cell's mid and tap wiring together within 30 fF, the band
       network within 8 fF, no comb and no shield under a tap or mid line,
       and the schematic target taken from a drawn strip of at least eight
       cells, so that f_high at code 8 reaches 525 MHz at ss extracted.
     - Bands rows on the extracted matrix. Not met on the first drawn
       matrix (``range_high``, 425.0 MHz at ss).
   * - M2
     - The range fails hot on every process, worst on fast silicon: f_high
       at 125 °C and 1.26 V is 398 MHz at ff, 419 at tt and 432 at ss,
       because the dac's reference falls 28% from -40 to 125 °C and its
       supply and process correction takes more from ff. No sign-off corner
       ran those points.
     - serious
     - The bias holds the line's delay at code 8 over temperature on every
       process. Rows judge ff at 125 °C and ss at -40 °C, and the twelve
       points of process, temperature and supply become a make target.
     - ``range_high_hot`` (404.3 MHz) pending, ``range_high_cold``
       (501.7 MHz), ``band_overlap_hot`` (74.6%) and ``band_overlap_cold``
       (50.2%) met. The twelve-point target belongs to the bias redesign.
   * - M3
     - The loop draws 12.69 mW at tt, and the deck could not say which
       block was over. The logic in d_cosim draws nothing in the deck.
     - serious
     - Every block of the loop deck gets its own supply source and the
       loop bench prints each block's power beside ``power_mw``. The
       logic's share comes from the flow's power report.
     - Loop bench ``power_<block>_mw``; ``power`` and ``power_split``
       pending.
   * - M4
     - The sign-off run would take about 320 core-minutes with ss running,
       because the transistor part ran 142 to 158 reference cycles a
       corner.
     - serious
     - The transistor part starts one code below lock with two short
       decisions preloaded and stops one update after the turn. Every line
       of the budget is priced from the measured run.
     - Loop bench ``tr_cycles``; :doc:`cpu`; ``cpu_budget`` pending.
   * - M5
     - The planted fault ``matrix_chain_gap`` cut a schematic that no bench
       simulates.
     - serious
     - The four planted faults act on simulated netlists:
       ``pd_trim_inverted`` (model row), ``rin1_weights_reversed`` (phases
       bench), ``lock_four_changes`` (logic) and the layout fault
       ``chain_contact_left_out`` of the matrix configuration. The band
       fault on the bands bench was retired with it.
     - The fault runs of the sign-off. ``rin1_weights_reversed`` and
       ``pd_trim_inverted`` stand pending while their rows fail at ss.
   * - M6
     - Phase DNL reads 0.250 LSB at tt and 0.216 at ff on the extracted
       matrix against 0.086 for the matrix alone, a period-4 pattern largest
       in column 1.
     - moderate
     - The interpolator is retuned against the drawn column-0 inputs, its
       cells A and B loaded as extracted cells.
     - ``phase_dnl_nominal``, ``phase_dnl``; ``interp_match`` pending.
   * - M7
     - Ripple jitter reads 36.4 ps pp at tt on the extracted matrix, and
       the feed-forward's balance moves with load and temperature.
     - moderate
     - Re-read once the matrix and the bias change, with a compensation
       that holds over process and temperature.
     - ``ripple_jitter`` pending.
   * - M8
     - The bands bench stopped each case on a time clause, and ngspice
       warned of a breakpoint in the past in most cases. A case was once
       voided.
     - minor
     - The wait is carried by a timer source altered with the clock, and
       the stop tests only circuit nodes.
     - Bands runs at tt before and after gave identical spans, with no
       warning left (bands bench runs of this round).

A second reviewer who had no part in the plan read the specification and
the plan as revised for M1 to M8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Both inverters of a cell are starved by the same current, so moving
       the band network from the tap to the mid node saves nothing: the
       ss points fit f = 64,800 MHz·fF / (C + 3.4 fF), and 525 MHz needs
       C ≤ 120 fF.
     - serious
     - Budget the sum of mid and tap wiring (30 fF) and the band network
       (8 fF), with bands on both nodes or on mid alone, whichever draws
       the smaller network.
     - Bands rows on the extracted matrix (``range_high`` pending).
   * - Q2
     - The band stepped on any tracking decision at code 55 or above. The
       approach overshoots to L + 3, so every lock point from 52 up left its
       band, and band 7 ended in search_failed at 250 MHz.
     - serious
     - The band steps on a decision taken in tracking that says short at
       code 57 or above.
     - Logic bench cases ``top_b3_c52`` to ``top_b7_c58`` (14 cases, all
       pass; 10 fail on the old rule); ``tb_search``; model auto starts at
       250 MHz at every corner (``start_failures``).
   * - Q3
     - The revised transistor part (78 to 94 cycles from two and four codes
       below) still cost 15.7 to 21.9 core-minutes at tt.
     - serious
     - Start one code below lock with two short decisions preloaded in the
       synchronizer, so that the turn comes at the fourth or fifth edge.
       The four-code start belongs to the whole transistor run at tt.
     - Loop bench transistor part, 60 reference cycles at tt and ff in
       the sign-off run of commit e64d630 (:doc:`cpu`); ``make loop-full``.
   * - Q4
     - The bang-bang dither centres half a code above the lower code, so
       it adds up to half a code step (6.5 and 7.5 ps at T/153 and T/133)
       to the static phase error.
     - moderate
     - Budget half a code step. The static phase error is the mean of the
       settled errors at the highest code that said short and the lowest
       that said long.
     - ``static_phase_error``; ``code_step`` pending.
   * - Q5
     - The power split added to the limit with its reserve, its blocks
       other than the matrix were 1.7 to 2.1 mW under the deck, and the
       logic never appeared in ``power_mw``.
     - moderate
     - Per-block supply sources in the loop deck, the split re-priced, and
       the logic's share from the flow.
     - Loop bench ``power_<block>_mw``; ``power_split`` and
       ``logic_power`` pending.
   * - Q6
     - Band 7 code 55 reached only 269.5 MHz at ff, -40 °C, 1.14 V, a
       point no corner ran.
     - serious
     - Binary dac units 1.35 times wider, base units 93 to 74: a wider
       in-band span.
     - ``range_low_fast_cold``.
