CPU table
=========

Every figure below is the time of one ngspice process on one thread, with
the kit's PSP models through OSDI, on the 8-core development machine while
other simulations shared it, so single runs read up to about 1.5 times
slower than on an idle machine. Each row names the run that gave it.

Whole sign-off run
------------------

The whole of ``.ci/run`` ran in a fresh clone of this round's last tested
commit under ``/usr/bin/time -f "%U %S %e"``, on the 8-core machine while
three other simulations shared it for its first 40 minutes: 26,524 s user
and 132 s system time (444 core-minutes) in 7,334 s of wall time (122
minutes). The specification benches took 5,636 s, because the loop bench,
the longest, is scheduled after the phases and ripple benches, and the
faults took 1,614 s, most of it three model bench runs of the detector
fault, which is now left out of the fault list. The run is far over the 200
core-minute budget, and a 2-core machine cannot pass within 120 minutes
(pending row ``cpu_budget``).

Budget by bench
---------------

The plan prices the whole sign-off run, faults included, at 200
core-minutes, so that CI passes within 120 minutes on a 2-core machine. The
benches of this round are far over it (pending row ``cpu_budget``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (core-minutes)
     - Measured (core-minutes)
     - Run
   * - bands, a corner
     - 6
     - 6.6 to 10.5
     - ``signoff sim ... bands`` at tt, ss, ff, 16 transients each
   * - phases, a corner, nominal
     - 3
     - 5 to 8
     - ``signoff sim ... phases`` at tt, ss, ff
   * - phases, a mismatch sample at ss
     - 1.5
     - about 6
     - ``signoff sim ... phases --samples 4`` at ss
   * - ripple, a corner, with its null run
     - 8
     - about 23.5
     - ``signoff sim ... ripple`` at tt and ss
   * - model, a corner
     - 5
     - 13 to 17
     - ``signoff sim ... model`` at tt, ss, ff
   * - loop, a corner
     - 15
     - 42 (ss) to 58 (tt)
     - ``signoff sim ... loop`` at ss, and the parts of a tt run
   * - logic and reset
     - 5 with bringup
     - under 1
     - ``signoff sim ... logic``, ``... reset``
   * - faults
     - 35
     - about 70
     - ``pd_trim_inverted`` reruns the model bench at three corners,
       ``matrix_chain_gap`` the phases bench at three corners

Model bench
-----------

At tt the fits took 785 s of CPU and the model runs about 230 s. The fits
are: 28 charge kicks with their reference (180 s), the span chain (122 s),
the detector's coarse and fine sweeps (197 s), two whole-path spans (126 s),
four noise decks (75 s), the dac sweep (28 s) and the bias step (20 s). In
the model runs, 1536 preset starts took 46 s of wall time, 25 whole auto
runs 21 s and the 12,800 bias-state runs 134 s, in one Verilator session
(about 11,400 updates a second after a build of about 30 s).

Loop bench
----------

.. list-table::
   :header-rows: 1

   * - Part
     - ss
     - tt
   * - fits (span search, dac DC points, divider, bias step)
     - 192 s
     - 228 s
   * - settling part
     - 157 updates, 1254 cycles, 820 s, 0.65 s a cycle
     - 216 updates, 1726 cycles, 1350 s, 0.78 s a cycle
   * - transistor part
     - 24 updates, 190 cycles, 1543 s, 8.1 s a cycle
     - 24 updates, 190 cycles, 2185 s, 11.5 s a cycle
   * - whole bench
     - 42.3 core-minutes
     - about 58 core-minutes

The tt figures of the settling part come from a rerun of that part alone
after its update limit was raised from 200 to 320.

Solver settings of the loop deck
--------------------------------

Each setting was compared once on the transistor deck of the first-cut
cells at tt over 4 updates (37.9 cycles), with reltol 2e-3 and a 40 ps step
limit.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time
     - Seconds a cycle
     - Error of tap (0, 9) against the reference
   * - SPARSE, trtol 1 (reference)
     - 546 s
     - 14.4
     - 
   * - KLU, trtol 1
     - 571 s
     - 15.1
     - 0.00 ps over 36 edges
   * - KLU, xtrtol 2 (used)
     - 350 s
     - 9.2
     - +2.5 ps mean, 3.9 ps largest
   * - KLU, xtrtol 7
     - 316 s
     - 8.3
     - +6.7 ps mean, 8.0 ps largest

KLU gave no gain on the loop deck, and cut a span deck from 36.1 s to
29.9 s with identical spans. xtrtol 7 was rejected for its error. A start
at the preset's operating point at t = 0 against a start with rst_n held
low for 24 cycles and the preset presented gave per-update errors within
0.2 ps after the first active edge (code 17: -35.2 against -35.0 ps), and
saved the 24 cycles (350 s for 37.9 cycles against 532 s for 53.9).

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Contents
     - Wall time a corner
   * - rx
     - rx loaded by a dcell and div8, 250 and 500 MHz
     - a few seconds
   * - dcell
     - a chain of cells through the real dac, band and code cases, bias
       share, supply slope
     - about 170 s
   * - dac
     - codes, both settling steps, power, supply slope
     - 20 to 55 s
   * - tuning
     - span against code in every band (``doc/tuning.py``)
     - about 9 core-minutes
   * - pd
     - 64 trim delays in one run, bisection of the flip point
     - 637 to 803 s
   * - div8
     - 250 and 500 MHz, a 200 ns clock stop
     - 3.5 min
   * - obuf
     - one buffer into a lane load
     - a few seconds
   * - hcheck
     - 32 phases at spans of one and two periods
     - 3.5 min
   * - cell_ratio (``layout/unit.toml``)
     - a 4 x 5 piece of matrix, schematic and extracted unit
     - 543 to 589 s
