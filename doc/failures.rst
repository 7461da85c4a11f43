Design failures
===============

Each entry names a version that did not work, the cause, and the fix that is
in the design now.

Delay cell and bias
-------------------

PMOS diode too small
   A first DAC with a 2 um PMOS diode at 0.26 um length needed about 1.0 V of
   source-gate voltage, so vcp sat at 0.18 V and the NMOS current array went
   into triode. The kit's PMOS gives about 100 uA/um at full gate drive
   against 340 uA/um for the NMOS at that length. The diode was widened to
   5 um.

Cascaded bias mirror too slow
   The first DAC fed the vcn diode through a PMOS mirror from vcp, which put
   two bias poles in series and settled in about 20 ns, longer than one loop
   update. Two parallel arrays now steer current into the two diodes.

Resistor reference widened the corner spread
   With a current set by an rppd resistor, the delay at band 0 and code 0 was
   1.73 times longer at ss than at ff. A constant-gm reference replaced it,
   which made the cell current nearly equal over corners.

Cell too weak for its load
   Half-size cells (input devices 2/1 um, starving devices 3/1 um) gave 370 to
   430 ps at band 0 at tt. A tap carries about 30 fF (an obuf input, the next
   cell and wiring), so the cell was scaled up.

Skew read from the first edge
   The first dcell bench timed the first edge after the operating point.
   There the floating plates of the off band capacitors on mid start at 0 V
   while mid is high, the first fall of mid drives them below ground, their
   switches clamp them, and the whole off bank loads mid for that edge. This
   added about 50 ps to the rise delay and read as a 45 to 50 ps rise/fall
   skew. The bench now times the second rising edge and the first falling
   edge, and the steady skew is 2 to 7 ps.

Starving PMOS left no headroom at ss
   A 14/0.26 um starving PMOS ran at about 42 uA/um, so the DAC diode needed
   about 0.95 V of source-gate voltage at ss, vcp fell to 0.17 V and the unit
   sinks went into triode. The starving PMOS is now 10/0.13 um and the diode
   carries 1/1.54 of the cell's current, which puts vcp at 0.41 V at ss and
   code 0.

MSB switch drop
   With 1 um steering switches on every bit, the 32-unit MSB switch dropped
   enough that the 31 to 32 step was 0.46 mV against a 1.13 mV mean at tt.
   The switch widths now scale with the bit weight from bit 3 up.

Major-carry kick
   Dumped DAC units sat about 0.26 V above vcp, so at 32 to 31 the MSB drain
   nodes discharged into vcp and kicked it 2.4 mV the wrong way, and ss
   settling took 20.4 ns. Dumped current now goes into diodes held at the
   bias level, and settling is read in both directions (14.5 ns at ss).

Interpolator and matrix
-----------------------

Fixed measurement windows
   Windows taken relative to T (the first crossing after t4 plus 30 ps, or
   after t4 plus T/2) failed or picked the wrong edge whenever the span was
   far from T. Each tap is now timed from the previous tap's crossing, and
   the wrap from t4 plus T/2.

First edge after the operating point
   The first edge out of the operating point runs much slower through the
   matrix, and a normal first pulse at T near the span died near t24, so a
   chained measure read 2895 ps instead of about 1420 ps. The benches start
   with a long first phase and time the second wave.

Falling wave in the bands bench
   The bands bench first timed the falling wave, whose spans disagreed by 12
   to 21% with the rising-wave spans of the matrix bench at the same band and
   code. The cause was not isolated. The bench now times the rising wave,
   which is the edge the detector uses.

Starved blending inverters
   Starved unit inverters in the interpolator blended worse than plain ones
   (rows at 0.26, 0.59 and 0.85 of D against 0.23, 0.56 and 0.82). Plain
   small inverters were kept.

Fixed code in the matrix bench
   At a fixed code 32 the span was 1945 ps, and the wrap step pushed DNL to
   0.86 LSB. The matrix bench now finds its own code for a 2 ns span.

Loop bench
----------

Span read modulo a period
   The first loop bench timed the span as the third rise of tap (0, 9) after
   the third rise of phase 0. Once the line passed a period the count slipped
   by one edge, the span jumped from 1487 to 3494 ps between codes 29 and 30,
   and the lock search picked a band that never reaches one period. The span
   is now the steady figure taken to the period count that the first edge out
   of rest shows.

Bias time constant from one crossing
   The first bias fit took the first crossing of 63% of the step, which a fast
   initial kick reached in 0.05 ns while vcp still had 5 ns to settle. The
   time constant now comes from the last exit from a band of 10% of the step,
   on the slower of vcp and vcn.

Clock path, buffers and harmonic check
--------------------------------------

div8 released its reset with an extra pulse
   In the first divider, rst only pulled the z node low and blocked its
   pull-up. Stages 2 and 3 keep their clocks high during reset, so y was never
   precharged and sat low on its keeper, and when rst fell z rose at once and
   the output gave an extra pulse (div_ratio_250 = 6.42 at tt). rst now also
   holds x low and y high.

hcheck on 32 buffers drew too much
   One sg13g2_buf_1 on every phase took 385 uW at tt against the 0.3 mW
   budget. One sg13g2_inv_1 on every phase brought it to 258 uW.

hcheck hold margin with one data inverter
   At ss the flip-flops sampled about 92 ps after phase 0's edge for rising
   data, which left 33 ps of hold margin on phase 2. A second inverter in the
   data path moved the worst case to 50 ps on phase 18, for 34 uW.

obuf first sizing too weak
   A 0.5/0.75 um first stage and a 3/4.5 um driver gave 139 ps rising and
   108 ps falling edges at tt into the lane load. The stages are now 1/2 um and
   5/10 um.

Phase detector
--------------

Floating bottom plates in the trim line
   With an NMOS bottom-plate switch alone, an off unit's bottom plate floated
   and kept a charge that depended on when it was turned off, so trim steps
   depended on the code history (-16 and +26 ps jumps at 31 to 32, ss). A
   small NMOS now ties each off plate to its top plate.

Top-plate transmission gates
   Switching the trim capacitors at the top plate was weak at mid-rail (about
   20 kohm) and made the LSB 1.5 times half of bit 1, a 4.3 ps step at ss.
   The capacitors are now switched at the bottom plate with full gate drive.

Trim driver behind the resistor
   With the whole driver behind the rppd, the trim node did not recharge
   fully at high codes. The pull-up now bypasses the resistor.

Receiver lag in the trim line
   A small receiver's lag depended on the node slope, so steps fell from 2.6
   to 1.8 ps and the ff positive range was 43.6 ps against 48 ps. A stronger
   receiver with a light load and about 80% more resistance gives 52 to 57 ps
   at ff and a worst step of 3.7 ps at ss.

StrongARM against a mid-rail reference
   Against a mid-rail reference the data-low side of the latch integrated for
   100 ps or more after the clock, and dec stayed 1 for fb up to 110 ps late.
   The latch now compares the data with its own inverse taken one stage
   later, with a sharper clock buffer and a minimum-length input pair.

Unequal mux cells
   sg13g2_mux2_1 on the data path with sg13g2_mux2_2 on the clock path left
   a swap residual of -2.25 ps. Both paths now use the same cell, and the
   residual is inside the 0.5 ps bisection step.

Logic
-----

Lock history lost its oldest entry
   The first lock detector stored 16 decisions and 16 codes and then shifted
   a new one in, so the oldest stored entry was never read. Verilator's
   UNUSEDSIGNAL warning showed it. The window is now 15 stored entries and the
   current update.

Library name of the d_cosim build
   vlnggen names its library after the first ``.v`` source, so with
   SystemVerilog sources it wrote a file named ``.so``. cosim/build.sh renames
   it to ``tidal_cosim.so`` and checks that it exists, because ngspice exits 0
   when vlnggen fails.

Testbenches and measurements
----------------------------

Reset test saw no reset edge
   The first reset test declared rst_n as 0, so Icarus saw no falling edge and
   the flip-flops stayed unknown until the first clock. rst_n now goes from x
   to 0 at time 0.

Loss-of-lock count started before the step
   The first 32-of-one-sign check counted from a step of the lock point, but
   decisions from before the step had already started the run, so loss came
   after 31 updates. The test now forces one opposite decision first, which
   makes the count exactly 36 clk_div edges.

Slew fit window
   The first slew test passed with a fit window one update short, because a
   perfectly linear approach gives the same slope either way. A test whose
   crossing update lies off the line now catches it.

Slow wrdata reader
   The first reader converted every number in Python and took 1.3 s for 95k
   rows. It now uses numpy's loader and goes back row by row only to name a
   bad line.
