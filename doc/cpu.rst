CPU table
=========

Every figure below is the time of one ngspice process on one thread, with
the kit's PSP models through OSDI, on the 8-core development machine while
other simulations shared it, so single runs read up to about 1.5 times
slower than on an idle machine. Each row names the run that gave it.

Whole sign-off run
------------------

This round's sign-off run (``.ci/run`` in a fresh clone of commit 9dd14a5
under ``/usr/bin/time -f "%U %S %e"`` with an empty HOME, on the 8-core
machine with nothing else running) took 5,662 s user and 55 s system time
(95 core-minutes) in 1,334 s of wall time. It includes the set-up, the
build of the logic and the layout, the project's 662 tests, the matrix
configuration and the loop configuration, whose spec check ended OPEN with
19 of 32 items passed in 963 s of wall time and whose faults took 289 s.
The run before it, on commit 604fe62, took 95 core-minutes as well (5,640 s
user, 58 s system), and the run after it, on commit d1d38f7, which changed
only comments, took 120 (7,116 s user, 71 s system, 1,692 s of wall time)
with every figure the same, so the same machine varies by about a quarter
from run to run. The previous round's run (commit e64d630) took 216
core-minutes on a machine that ran the same decks about 2.6 times slower
(the model bench at tt 575 s against 221 s, the loop's fits 307 s against
110 s), so most of the drop is the machine, not the benches. At ss the
loop, ripple and phases benches still stop within 20 s, because 500 MHz is
out of reach there on the extracted matrix. With ss running as tt and ff
do, the loop would add about 11 core-minutes, the ripple bench about 6 and
the phases bench with its 16 samples about 4, so the run would come to
about 116 core-minutes on this machine (pending row ``cpu_budget``). The
benches took these CPU times, read from their own figures where they print
them and from the wall time of their one-thread runs otherwise:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - loop (fits, settling part, transistor part)
     - 8.2 core-minutes (110, 141, 240 s)
     - stopped at the fits (18 s)
     - 11.1 (136, 145, 385 s)
   * - model (fits and model)
     - 3.7 core-minutes (189, 32 s)
     - 3.3 (162, 34 s)
     - 3.9 (205, 31 s)
   * - bands
     - 3.2 core-minutes
     - 2.9, and 2.6 at -40 °C
     - 3.9, 4.1 at 125 °C, and 3.3 at -40 °C and 1.14 V
   * - ripple (search and ripple transients)
     - 8.8 core-minutes (58 s, and 470 s for two transients)
     - stopped at the search (16 s)
     - 5.3 (61, 257 s)
   * - phases, nominal
     - 1.0 core-minutes
     - stopped at the search (17 s), and 16 samples of about 16 s
     - 1.0

The transistor part of the loop ran 4.6 CPU s a reference cycle at tt and
6.4 at ff, and turned at the fifth and sixth clk_div edge (52 and 60
cycles), because the settling part's lock code (12 at tt, 20 at ff) lay one
code below the whole deck's turn (between 13 and 14, and between 21 and
22). At tt the ripple bench ran its transient twice: the search's code 12
read 11.1 ps short of the period in the ripple deck, more than a code step,
so code 13 ran in its place. The faults reran the model bench at three
corners (``pd_trim_inverted``) and the phases bench at three corners
(``rin1_weights_reversed``), 289 s of wall time together.

A later run (``.ci/run`` in a fresh clone of commit 2789890,
which changed only documents after d1d38f7, with an empty HOME) gave every
figure the same and took 11,650 s user and 90 s system time (196
core-minutes) in 2,805 s of wall time, the spec check 2,047 s of wall time
and the faults 570 s, on a machine that ran the same decks about 2.2 times
slower than the run of commit 9dd14a5 (the loop's transistor part 10.8 CPU
s a reference cycle at tt against 4.6, the model bench's fits at tt 414 s
against 189). In that run the loop took 18.3 core-minutes at tt (250, 285,
565 s) and 24.3 at ff (305, 337, 813 s), the ripple bench 19.5 at tt (135 s,
and 1,037 s for two transients) and 11.2 at ff (137, 535 s), the model
bench 8.0, 7.2 and 8.7 at tt, ss and ff, and the nominal phases bench about
2.3 at tt and at ff (wall time of its one-thread run). The loop at ff thus
comes within 0.7 core-minutes of the limit of 25 a corner, and with ss
running as tt and ff do the whole run would come to about 260 core-minutes
on that machine, over the 200 (pending row ``cpu_budget``).

The run after that (``.ci/run`` in a fresh clone of commit 7f7422b, which
changed only documents, with an empty HOME) gave every figure the same and
went over both limits on the same kind of machine: 13,459 s user and 107 s
system time (226 core-minutes) in 3,315 s of wall time, the spec check
2,339 s of wall time and the faults 765 s. The loop took 21.0
core-minutes at tt (283, 404, 573 s) and 28.1 at ff (345, 385, 953 s, the
transistor part 15.8 CPU s a reference cycle), over the 25 a corner, the
ripple bench 21.9 at tt (155, 1,159 s) and 12.7 at ff (161, 600 s), the
model bench 8.9, 8.1 and 9.7 at tt, ss and ff, and the nominal phases
bench about 2.4 at tt and 2.5 at ff.

Drawn matrix
------------

The drawn matrix has its own configuration, ``signoff/matrix.toml``, priced
at 12 core-minutes. Its whole run (DRC, LVS, extraction, the ``spacing``
bench at tt, ss and ff and the layout fault) took 239 s user and 6 s system
time (4.1 core-minutes) in 96 s of wall time on the loaded 8-core machine.
DRC takes about 30 s, LVS and the extraction about 21 s each, and one
``spacing`` run about 43 s of ngspice time, because the bias search starts
from a fitted current and needs one transient a corner. ``make layout-build
merge``, which draws the unit and the matrix, checks them and writes the
merged netlists, takes 29 core-seconds.

Magic extracts every finger as a transistor, 1,590 in the matrix against 886
after merging. On the bands bench at tt the merged netlist took 494 s
against 745 s for Magic's, with every span within 0.42 ps, so the benches
simulate the merged one. On the extracted matrix the bands bench took 330
to 460 s a corner on the previous round's machine, and takes 154 to 247 s
a run on this round's (sign-off run above).

Budget by bench
---------------

The plan prices the whole sign-off run, faults included, at 200
core-minutes, so that CI passes within 120 minutes on a 2-core machine.
Every line below is priced from this round's sign-off run above.

.. list-table::
   :header-rows: 1

   * - Line
     - Budget (core-minutes)
     - Measured (core-minutes)
     - Where the time goes
   * - bands, a run
     - 6
     - 2.6 to 4.1 over six runs (three corners, ff hot, ss cold, ff cold
       at 1.14 V), 19.9 in all
     - 16 transients; code, band and clock set by ``alter``, each halted
       past the timed edge
   * - phases, a corner, nominal
     - 2
     - 1.0 (tt), 1.0 (ff)
     - one adaptive transient of 2 to 4 codes
   * - phases, a mismatch sample at ss
     - 1.1
     - not measured, every sample stops in the search at ss
     - the same transient
   * - ripple, a corner, with its null run
     - 8
     - 8.8 (tt), 5.3 (ff)
     - code search 1.0, ripple transient of about 68 periods at 3.8 s a
       period, run twice at tt where the search's code lies more than a
       step off in the ripple deck
   * - model, a corner
     - 6
     - 3.7 (tt), 3.3 (ss), 3.9 (ff)
     - detector sweeps, chain, whole-path spans and kicks about 40 s
       each, model runs 31 to 34 s
   * - loop, a corner
     - 20 (fits 3, settling 4, transistor 13)
     - 8.2 (tt), 11.1 (ff)
     - fits 1.8 to 2.3, settling part 2.4, transistor part 4.0 to 6.4 for
       52 and 60 reference cycles
   * - logic, reset and bringup
     - 3
     - 0.1
     - Icarus runs
   * - flow
     - 10
     - about 6
     - the stock flow on up to three cores, 209 s of wall time
   * - matrix configuration
     - 5
     - about 2
     - DRC, LVS, extraction and the ``spacing`` bench at three corners,
       53 s of wall time
   * - build and tests
     - 5
     - about 2, the remainder of the whole run
     - set-up, the layout and logic builds and the 662 tests (24 s)
   * - faults
     - 27
     - about 14
     - ``pd_trim_inverted`` reruns the model bench at three corners,
       ``rin1_weights_reversed`` the phases bench at three corners

Two cuts were tried in the previous round. The model bench now pauses its chain,
path and kick runs on clock corners just after their last timed edge, runs
both whole-path points in one session and drops a repeated operating
point; every figure it prints stayed identical at tt, ss and ff, for
about 3% of its CPU (model bench runs of that round). A ripple deck that
kept only the input stage of the 38 obufs that are not timed and the first
stage of div8 read dj_pp_ps within 0.2% for about 10% less CPU at tt and
ff, and was not taken, because the bench would no longer simulate those
blocks as drawn.

The loop sets the floor. Its transistor part now starts one code below the
settling part's lock code with two short decisions preloaded in the
synchronizer, and stops one update after transistor decisions of both signs
have acted, so it runs 46 to 62 reference cycles instead of 142 to 158.
Each cycle cost 12 to 16 CPU seconds on the previous round's machine and
4.6 to 6.4 on this round's, about 84 accepted and 17 rejected time points
at tt of 4.7 Newton iterations for about 1850 PSP transistors, with steps
of 20 to 39 ps set by the truncation error and not by the 40 ps cap.

Transistor part against the whole dither cycle
----------------------------------------------

The transistor part that ran to the end of its first whole dither cycle
(commit 60a71a8) and the one that ends one update after the turn (the
working tree of the previous round, with a first update of 14 periods and the fit's
spans taken at the tenth wave) ran once each at tt and ff with
``signoff sim signoff/tidal_taps.toml loop``, on the 8-core machine shared
with other simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, whole cycle
     - tt, to the turn
     - ff, whole cycle
     - ff, to the turn
   * - lock code of the settling part, start code
     - 12, 8
     - 10, 9
     - 24, 20
     - 22, 21
   * - reference cycles, CPU of the transistor part
     - 158, 1733 s
     - 62, 745 s
     - 142, 2164 s
     - 54, 880 s
   * - whole bench
     - 40.3 core-minutes
     - 23.9
     - 47.7
     - 26.1
   * - slew of tap (0, 9)'s error over the approach
     - 7.168 ps an update
     - 7.243
     - 10.554
     - 10.435
   * - static phase error
     - 2.297 ps (mean over the dither cycle)
     - 0.323 (codes 11 and 12)
     - 4.223
     - 3.164 (codes 22 and 23)
   * - power over the window
     - 12.688 mW
     - 12.689
     - 14.069
     - 14.080
   * - model against transistors
     - 0.43%
     - 0.94
     - 4.49
     - 6.88

The slew and the power agree within 1.2% and 0.1%. The static phase error
is now the mean of the errors read over the last four periods of the
updates at the highest code that said short and the lowest that said long,
and no longer a mean over a dither cycle, whose edges early in each update
carry the bias's lag. Two faults of the first version of the short run were
found in these runs. Its first update held 6 periods, and tap (0, 9) was
still settling out of the operating point (from -23.9 to -9.3 ps at code 11
at tt), so the decision taken in it and its error were not those of a
settled line. It now holds 14 periods (12 in the committed bench). The
span fit timed the second wave after the long first low phase, which reads
15.7 ps (tt) and 27.0 ps (ff) short of the tenth, so the settling part
locked about 2.5 codes high at ff and the short run there needed 88 cycles.
The fit now shifts every span by the difference at its lock code, and the
settling part's lock code at ff moved from 24 to 22, where the transistor
deck turns. At tt the same shift moved it from 12 to 10, 1.5 codes below
the transistor deck's flip point at 11.5, so the stand-in line and the
whole deck still differ by about 10 ps at tt at the same code, which
lengthens the run there (``standin_span``).

Model bench
-----------

At tt the fits take about 330 s of CPU and the model runs 51 to 86 s. The
decks run two at a time: the span chain (KLU, about 80 s), the detector's
coarse and fine sweeps (58 and about 90 s), two whole-path spans (KLU, 52 s
and about 45 s), one kicked run (88 s), the bias step with its noise (29 s),
three interpolator noise stages (17 s) and the dac sweep (5 s). The kicked
run pauses after eight settling waves, the bench places the kicks on the
last of them, alters the kick sources and resumes, so the kick reference
needs no deck of its own. Every kick source carries a zero-valued corner
before the first kicked wave, because ngspice does not take the corners of
an altered source as breakpoints. Every deck pays about 7 s to parse the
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
     - ff
   * - fits
     - 307 s
     - 334 s
   * - settling part
     - 109 updates, 371 s
     - 107 updates, 419 s
   * - transistor part
     - 7 updates, 60 cycles, 781 s
     - 7 updates, 60 cycles, 1062 s
   * - whole bench
     - 25.2 core-minutes
     - 31.2 core-minutes

The fits run the codes of one search step in one ngspice session (alter,
then tran, with every figure named by its code) and take the bias points of
all 64 codes from one DC sweep with reltol 1e-6 and vntol 1e-9, which agrees
with 64 separate operating points within 1 uV (3,352 iterations against
20,259). One more run at the lock code times the eighth wave, about 50 s.
The settling part spends 90% of its time in PSP evaluation, about 3 ms an
iteration for 234 transistors. Its taps switch only in the last three
reference cycles before each clk_div edge, with a 200 ps step cap in the
idle cycles. The transistor part's first update holds 12 periods, and the
part stops 1.05 updates after the first transistor decisions of both signs
have acted, which closes the last update about 1.4 ns after its clk_div
edge. Its model comparison runs in Icarus, whose one-second build beats
Verilator's thirty for a few updates.

Whole transistor loop to a held lock
------------------------------------

``make loop-full CORNER=tt`` runs the loop bench as ``loop_full`` (``--part full``), which no
row names. After the fits and the settling part, the whole transistor deck (the extracted
matrix, every other block from its schematic) with the logic in d_cosim starts in preset mode
four codes below the settling part's lock code, with the trim that the settling part ended
with. It runs until the lock flag has held for 16 updates after gain shift 2, or for 150
updates at most. The update numbers below count from the start of the record, whose first
entry ends at the first clk_div edge after 5.6 reference cycles.

The run was made once as ``make -o all loop-full CORNER=tt``, because the build was already
made, on commit ea3d8be with the working tree as it was, which held this mode uncommitted,
under ``/usr/bin/time -f "%U %S %e"``. It took 9,404 s user and 15 s system time (157
core-minutes) in 9,436 s of wall time, on the 8-core machine shared with other simulations.

.. list-table::
   :header-rows: 1

   * - Part
     - Result
     - CPU
   * - fits
     - lock code 12 in band 0
     - 252 s
   * - settling part
     - locked from code 8 and trim 32 after 113 updates (902 cycles), trim 24
     - 418 s
   * - whole transistor loop
     - locked from code 8 and trim 24, 101 updates (810 reference cycles)
     - 8,692 s, 10.7 s a cycle

.. list-table::
   :header-rows: 1

   * - Whole transistor loop (extracted matrix)
     - Result
   * - offset trim starts (first update with swap high)
     - update 19
   * - gain shift 2
     - update 68, trim held at 25
   * - lock flag raised
     - update 85, held through update 100
   * - code while lock is held
     - 11 and 12
   * - mean error of tap (0, 9) over the 16 held updates (static phase error)
     - +4.4 ps
   * - supply power over the 16 held updates
     - 12.69 mW

``make plot-lock`` draws ``doc/lock_transient.png`` from this run's folder.

The run's logic library was built from the logic of commit ea3d8be, in
which the lock rule found its window's code span through a chain of
compares. The balanced compare tree that replaced it for the flow's timing
was proved equal by yosys at all 256 compare points, so the same decisions
follow, but the run was not repeated on it.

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

Settings compared in earlier rounds, once each: damped trapezoidal
integration (xmu 0.3) moved tap (0, 9)'s error by -44 ps on 22 cycles of
the transistor deck at tt and was rejected. vntol 1e-4 or 1e-5 with abstol
1e-10 left the iteration count within 2%. In the phases bench a 40 ps step
cap moved spans by 9 ps against 20 ps and was rejected, and reltol 2e-3
changed neither the time points nor the figures. In the ripple bench a 30
ps cap read dj 3% low against a 10 ps reference and was rejected. In the
model bench a 40 ps cap moved the detector's flips by 7.5 to 12 ps and was
rejected.

Compared in an earlier round, each against the deck as it stood:

.. list-table::
   :header-rows: 1

   * - Bench and change
     - Cost
     - Figures
     - Taken
   * - loop fits, codes of a search step in one session
     - 42.0 s against 22.7 + 24.3 s
     - equal to the last digit
     - yes
   * - loop fits, one DC sweep for the bias points at default tolerances
     - 3.2 s against 15.8 s
     - vcn up to 0.52 mV off at code 55 (about 3 ps of span)
     - no
   * - the same sweep with reltol 1e-6 and vntol 1e-9
     - 2.7 s
     - within 1 uV
     - yes
   * - loop transistor part, a smooth behavioural reference clock
     - 4% fewer iterations over 3 updates
     - tap (0, 9) moved 0.86 ps on average and 2.5 ps at most
     - no
   * - loop settling part, 2 active cycles instead of 3
     - 20% fewer iterations
     - 112 updates and trim 24 against 104 and 25
     - no
   * - loop settling part, 500 ps idle step cap
     - 3% fewer iterations
     - mean error over the hold -1.09 ps against +0.17 ps, and with the
       window moved into the tap expressions the step became too small
     - no
   * - model chain and path decks, KLU and a stop 1 ns sooner
     - 83.9 s against 97.5 s
     - spans within 0.012 ps at tt and ss, 0.34 ps at ff
     - yes
   * - model kicks, one paused run against a reference deck and a kicked deck
     - 88.3 s against 103.3 s
     - sensitivities within 1%, rj 0.783 against 0.784 ps
     - yes
   * - model detector, first trim settle of 2 periods instead of 10
     - 57.9 s against 62.0 s
     - identical
     - yes
   * - model detector and kicked decks, KLU
     - 1 to 4% slower
     - 
     - no
   * - model noise, three stages in one deck
     - 70.5 s against 16.5 s
     - identical switching levels
     - no
   * - operating point of a span or search deck without noopiter, with
       other gmin or source stepping, or with nodesets on the band plates
       or the dac
     - 1.2 to 2.6 times slower, or no operating point
     - 
     - no
   * - phases, a code farther than 30 ps from one period timed once
     - 68 s against 107 s for an ss mismatch sample
     - DNL and INL within 0.0005 LSB
     - yes
   * - bands, nodesets for a low input (Newton in 20 to 50 iterations
       instead of about 550 through gmin stepping) and a halt past the
       timed edge
     - 325.6 s against 432.7 s at tt, 511.2 against 616.0 at ff
     - spans within 0.63 ps, every corner and both crossings
     - yes
   * - bands, reltol 2e-3
     - 288 s against 350 s
     - spans 0.3 to 11.7 ps longer, f_low 211.88 against 212.41 MHz
     - no
   * - bands, a first low phase of 0.75 period
     - 
     - spans moved by -3 to -14 ps
     - no
   * - ripple, vcp and vcn held at the search's levels, or not held
     - no shorter settling (-1.18 and -1.35 ps at waves 12 to 13)
     - 
     - no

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
