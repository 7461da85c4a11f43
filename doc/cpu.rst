CPU table
=========

Every figure below is the time of one ngspice process on one thread, with
the kit's PSP models through OSDI, on the 8-core development machine while
other simulations shared it, so single runs read up to about 1.5 times
slower than on an idle machine. Each row names the run that gave it.

Whole sign-off run
------------------

The previous landing's sign-off run (``.ci/run`` in a fresh clone of commit
214ae79 under ``/usr/bin/time -f "%U %S %e"``, on the 8-core machine while
three other simulations shared it for its first 40 minutes) took 26,524 s
user and 132 s system time (444 core-minutes) in 7,334 s of wall time.

This round's run (``.ci/run`` in a fresh clone of commit 8214f29, the same
way) finished its spec check in 4,225 s of wall time on the 8-core machine,
and the whole run took 19,205 s user and 106 s system time (322
core-minutes) in 5,226 s, with faults 3 of 3 caught in 914 s. Its
benches reported
these CPU figures of their own: model 664, 600 and 702 s at tt, ss and ff,
and loop 42.0 core-minutes at tt (fits 234 s, settling part 428 s,
transistor part 1855 s), 35.6 at ss (244, 460 and 1431 s) and 53.0 at ff
(320, 459 and 2401 s). The whole run
is still over the 200 core-minute budget, so a 2-core machine cannot pass
within 120 minutes (pending row ``cpu_budget``).

Budget by bench
---------------

The plan prices the whole sign-off run, faults included, at 200
core-minutes, so that CI passes within 120 minutes on a 2-core machine.
The figures below are user plus system time under ``/usr/bin/time`` of
``signoff sim`` runs of this round, one bench at one corner, on the 8-core
machine with a load of 3 to 9. Every bench is still over its budget
(pending row ``cpu_budget``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (core-minutes)
     - Measured (core-minutes)
     - Where the time goes
   * - bands, a corner
     - 6
     - 7.5 to 10.6
     - 16 transients; code, band and clock set by ``alter``
   * - phases, a corner, nominal
     - 3
     - 1.8 (tt), 2.5 (ss), 3.0 (ff)
     - one adaptive transient of 2 to 4 codes
   * - phases, a mismatch sample at ss
     - 1.5
     - 2.3 to 2.6
     - the same transient, 4 codes
   * - ripple, a corner, with its null run
     - 8
     - 12.1 to 12.9
     - code search 1.7 to 2.9, ripple transient with its null window
   * - model, a corner
     - 5
     - 10.3 (tt), 10.3 (ss), 11.9 (ff)
     - chain 125 s, detector 155 s, whole-path spans 145 s, kicks 103 s,
       model runs 61 s (tt)
   * - loop, a corner
     - 15
     - 41.0 (tt), 35.2 (ss), 44.4 (ff)
     - fits 197 to 289 s, settling part 364 to 391 s, transistor part 1438
       to 1978 s
   * - logic and reset
     - 5 with bringup
     - under 1
     - Icarus and one Verilator build
   * - faults
     - 35
     - about 45
     - ``pd_trim_inverted`` reruns the model bench at three corners,
       ``matrix_chain_gap`` the phases bench at three corners

Model bench
-----------

At tt the fits take about 570 s of CPU and the model runs about 61 s. The
decks run two at a time: the span chain (125 s), the detector's coarse and
fine sweeps (64 and 91 s), two whole-path spans (54 and 91 s), the kick
reference and 16 kicked waves that carry four kicks on every node (24 and
79 s), the bias step with its noise (29 s), three interpolator noise stages
(22 s) and the dac sweep (5 s). Every deck pays about 7 s to parse the
netlist and 5 to 7 s of gmin stepping for its operating point, because the
off band plates are held only by leakage. The 1536 preset starts, the auto
runs and the bias starting states run in one Verilator session. Of the
12,800 bias starting states, one state per group that shows the logic the
same decision and pattern runs in the logic, and the rest are replayed on
its states and must give identical drives.

Loop bench
----------

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - fits
     - 197 s
     - 217 s
     - 289 s
   * - settling part
     - 104 updates, 830 cycles, 372 s
     - 128 updates, 1022 cycles, 391 s
     - 102 updates, 814 cycles, 364 s
   * - transistor part
     - 19 updates, 152 cycles, 1829 s
     - 21 updates, 168 cycles, 1438 s
     - 15 updates, 120 cycles, 1978 s (failed, started two codes below)
   * - whole bench
     - 41.0 core-minutes
     - 35.2 core-minutes
     - 44.4 core-minutes

The settling part spends 75% of its time in PSP evaluation, about 2.4 ms
an iteration for 234 transistors. Its taps switch only in the last three
reference cycles before each clk_div edge, with a 200 ps step cap in the
idle cycles, which gave the same flip point at trim 32 in 222 s against
607 s for 506 cycles at tt. The transistor part has about 1850 PSP
transistors (22 ms an iteration) and stops one update after its first whole
dither cycle. The ss and tt figures come from runs with the transistor part
two codes below lock at ss. It now starts four codes below at every corner,
which adds about two updates there.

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

Settings compared in this round, once each: damped trapezoidal integration
(xmu 0.3) moved tap (0, 9)'s error by -44 ps on 22 cycles of the transistor
deck at tt and was rejected; vntol 1e-4 or 1e-5 with abstol 1e-10 left the
iteration count within 2%. In the phases bench a 40 ps step cap moved spans
by 9 ps against 20 ps and was rejected, and reltol 2e-3 changed neither the
time points nor the figures. In the ripple bench a 30 ps cap read dj 3% low
against a 10 ps reference and was rejected. In the model bench a 40 ps cap
moved the detector's flips by 7.5 to 12 ps and was rejected.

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
