CPU table
=========

Every figure below is wall time of one ngspice process on one thread, on
the 8-core development machine, with the kit's PSP models through OSDI. Each
row names the run that gave it. Device counts are MOS devices of the kit,
counted through the hierarchy of the subcircuits.

Closed loop
-----------

The loop deck holds the whole IP (1530 MOS, 43 rppd, 300 cap_cmim) and 32
lane loads. Device evaluation takes about 80% of the time. The time step is
set by the truncation error of the edges in flight, not by the 40 ps
limit, so a reference cycle of 2 ns takes about 140 accepted steps and 45
rejected ones, at about 5 Newton iterations a step.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - Simulated
     - Steps
     - Wall time
   * - span deck of the lock search (rx, interp, matrix, dac, 40 obufs), one code
     - 937 MOS
     - 12 ns, 6 cycles
     - about 400
     - 25 s at tt
   * - bias step of the dac with 96 starving gates a line
     - 61 MOS
     - 80 ns
     - 4,000
     - 8 s at tt
   * - transistor run of the loop bench (reset, preset load, 64 cycles after the load)
     - 1530 MOS
     - 197 ns, 96 cycles
     - about 14,000 accepted, 4,600 rejected
     - 16.4 s a cycle at tt with the default tolerance, alone on the machine.
       With reltol = 2e-3 and the sign-off run's other simulations going:
       12.6 s at tt, 9.8 s at ss and 14.5 s at ff
   * - settling run of the loop bench (logic around a behavioural line)
     - none
     - 80 updates, 640 cycles
     - a few thousand
     - under 20 s
   * - whole transistor loop to a held lock (estimate)
     - 1530 MOS
     - about 320 cycles
     - about 60,000
     - about 87 min a corner

The whole transistor loop needs about 320 reference cycles: 24 for the
reset synchronizer and the preset load, about 18 updates to declare lock
from four codes off, and 16 updates held after gain shift 2. At 16.4 s a
cycle that is about 87 minutes a corner, far over the 25 minutes that a
corner may take. The loop bench therefore uses the specification's two-run
substitute at every corner. Its transistor part is 64 reference cycles after
the preset load, started four codes below lock, and takes 16 to 23 minutes.
With the lock search of about 10 minutes, a corner takes 26 to 33 minutes,
and the whole sign-off run of the first landing took 30 minutes on 8 cores
(its spec check 1,772 s), 36 minutes with set-up and tests.
The loop bench prints its own seconds a cycle (``tr_seconds_per_cycle``),
so every sign-off run records the cost at each corner. The loop decks use a
40 ps step limit. Against a 10 ps limit, which costs about four times as
long, the span moves by +8.8 ps at code 20 and -10.5 ps at code 22 (span
deck, tt), about one code step. The settling run therefore fits the span
table with a non-decreasing least-squares curve, and the transistor run's
errors carry about 10 ps of simulation error.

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
     - a chain of cells through the real dac, 16 band and code cases
     - 105 s
   * - dac
     - codes, both settling steps, power
     - 12 s
   * - interp
     - interp and matrix, code search for a 2 ns span
     - 6 to 7 min
   * - taps
     - interp, matrix, dac and 40 obufs, code search, nominal DNL and INL
     - 5 to 7 min
   * - bands
     - dac, interp and matrix, every band at codes 0 and 63
     - 7.5 to 8.5 min
   * - pd
     - 64 trim delays in one run, bisection of the flip point at four points
     - 9 min at tt
   * - div8
     - 250 and 500 MHz, a 200 ns clock stop
     - 3.5 min
   * - obuf
     - one buffer into a lane load
     - a few seconds
   * - hcheck
     - 32 phases at spans of one and two periods
     - 3.5 min
