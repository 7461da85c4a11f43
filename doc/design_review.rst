Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case.
The table gives the failing case, its severity, the fix taken into the plan,
and the test or run of this project that covers it. A finding whose part is
not built yet names the pending row that holds it.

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
       exactly in the logic and its bench.
     - Logic testbench ``tests/rtl/tb_loop.sv`` (lock points 20.1 to 20.9
       between two codes, lock declared, code then within two codes for 64
       updates), run by ``tests/test_rtl.py``; loop bench ``locked``.
   * - R2
     - A step of the input phase reaches phase 0 and tap (0, 9) alike, so
       the detector sees no lasting step and the per-update slew is 0/0.
     - serious
     - The transistor loop starts four codes below lock at the acquisition
       gain, and the slew of tap (0, 9)'s error over the approach is the
       figure to compare with the model.
     - Loop bench prints ``slew_ps_per_update``. The model comparison
       (``model_agreement``) is pending.
   * - R3
     - With the reference stopped, clk_div stops and the flags freeze.
     - serious
     - A pclk reference monitor clears lock, raises loss of lock and holds
       the clk_div domain in reset. div8 has keepers.
     - div8 keepers are in ``spice/div8.sp``. The monitor is pending
       (``monitor``).
   * - R4
     - A preset at maximum delay at ff starts at 2.2T and settles at 2T.
     - serious
     - hcheck samples phases 2, 6, ... 30 at phase 0's edge, and any pattern
       other than four lows then four highs is loss of lock.
     - hcheck bench prints ``pattern_1t`` (240) and ``pattern_2t``. Its use
       in the logic is pending (``harmonic``).
   * - R5
     - The loop deck costs seconds a reference cycle, so a long run exceeds
       25 minutes a corner.
     - serious
     - Seconds a cycle are measured and kept in a CPU table. The two-run
       substitute has at least 64 transistor cycles.
     - :doc:`cpu`.
   * - R6
     - Column 9 taps drive no next cell and run fast. Interpolator cell A
       drives more load than cell B.
     - moderate
     - Column 9 taps drive dummy cell inputs, and cell B is padded to A's
       load.
     - interp bench prints the A-to-B delay against D. Matrix netlist has
       the four dummy cells.
   * - R7
     - The ripple row's path is 11.5 cells, not the 8-cell span.
     - moderate
     - Budget of 0.75 ps/mV on the measured path at every corner.
     - Pending (``tidal_taps:spec:ripple_jitter``).
   * - R8
     - One code a step after the first dec = 1 makes the search too slow,
       and a band step on a stale decision can settle at 2T.
     - moderate
     - Steps of 8 codes both ways. The band steps only on a decision that
       reflects code 63.
     - Pending (``sequencer``).
   * - R9
     - A one-cycle start pulse from pclk is lost in clk_div.
     - moderate
     - Toggles or held requests with acknowledge, start pending in STATUS.
     - Pending (``registers``).
   * - R10
     - The DNL split closed only as a root sum of squares.
     - moderate
     - Linear budget of 0.44 LSB.
     - taps bench prints a nominal DNL and INL. The phases bench is
       pending (``tidal_taps:spec:phase_dnl`` and the nominal rows).
   * - R11
     - A 5-bit trim cannot give 4 ps steps and +-48 ps of range over corners.
     - moderate
     - 6-bit trim, step at most 4 ps and range at least +-48 ps at every
       corner.
     - pd bench prints the trim step and range.
   * - R12
     - The lane loads alone take 2.66 mW, so 8 mW was short.
     - minor
     - Target 9.5 mW with an obuf edge of at most 80 ps.
     - Loop bench ``power_mw`` at tt, obuf bench edge.
   * - R13
     - The random-jitter band was the plan's own choice.
     - minor
     - Device noise from 10 kHz up, wideband noise folded.
     - Pending (``tidal_taps:spec:random_jitter``).

Second review
-------------

A second reading of the plan and the specification gave five more cases.
They were not simulated by the reviewers. Each is kept below with what the
project does about it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - S1
     - A lock code of 62 in band n makes the code swing onto rail 63 at
       one code an update with the three-update pipeline, which is loss of
       lock, so auto mode restarts and picks band n again for ever. The top
       and bottom three codes of every band are lost, and the model's three
       test frequencies can miss it.
     - serious
     - If tracking comes within 8 codes of a rail, step the band and ramp
       again, and size the overlap so that the next band locks at code 8 or
       above. Add model starts across every band edge.
     - Not built yet: part of the sequencer (``sequencer``). The logic bench
       shows the dither of six codes at gain shift 0, so lock points below
       code 3 or above code 60 never lock in preset mode.
   * - S2
     - In a correct lock at 500 MHz, phases 2, 14, 18 and 30 lie only
       T/16 = 125 ps from phase 0's edge, and duty error, INL and the flip-flop's
       aperture can eat that margin, so a good lock reads as a harmonic.
     - serious
     - Judge the pattern on phases 6, 10, 22 and 26 only (low, low, high,
       high), which have 375 ps of margin, and require the lock flag in the
       loop bench.
     - hcheck keeps all eight flip-flops. A one-off aperture run of its
       flip-flops, not kept as a bench, gave 50 to 200 ps of margin on the
       four near phases over corners, least on phase 18's hold at ss. The pattern rule is part
       of the unbuilt harmonic use (``harmonic``). The settling run of the loop
       bench requires the lock flag.
   * - S3
     - At 250 MHz a band step from band 1 at code 63 to band 2 at code 0 can
       land below T/2, where dec = 0 is read as having passed one period, so
       tracking starts at the wrong place and runs to rail 0.
     - serious
     - Clear the remembered dec = 1 at each band step, and start tracking
       only when phases 22 and 26 read high.
     - Not built yet (``sequencer``).
   * - S4
     - The reference monitor holds the clk_div domain in reset for 16
       monitor periods at power-up, about 2,048 reference cycles, which the
       lock-time budget of 4,000 cycles from reset leaves out.
     - moderate
     - Release the reset after four edges of the counter's top bit, add the
       wait to the budget, and count lock_cycles from rst_n with pclk at
       10 MHz.
     - Not built yet (``monitor``, ``tidal_taps:spec:lock_time``).
   * - S5
     - The trim loop freezes wherever its dither stands, up to about 12 ps
       at gain shift 2, so the static phase error can reach 20 ps while the
       loop bench, which presets the pd bench's trim, passes.
     - serious
     - Hold the mean of the trim over its last 16 updates, and start the loop
       bench from the worst trim that the logic reaches around the model.
     - Not built yet (``trim_loop``, ``tidal_taps:spec:static_phase_error``).
