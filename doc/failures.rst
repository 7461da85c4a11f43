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

Self-loaded cell at long starving devices
   With starving devices at 0.26 um and switches as wide as them, a first
   6/12 um cell took about 128 ps fully on at tt and 176 ps at ss, because
   its own junction and gate load dominate the tap. Band 0 then reaches its
   range only with the cell nearly fully on. The cell was widened to 8/16 um,
   which keeps the range but leaves 55% of the delay following the bias at
   ss against the 85% the plan asks for.

Reference start-up held the mirror off
   A 0.5/0.5 um start-up device held the start node low, the mirror had no
   drain headroom and the loop ran away to milliamperes. The start-up device
   is now weak (0.3/4 um) with a wider release device.

Gate-voltage reference in weak inversion
   At 4/1 um the reference device ran at 0.32 V of gate voltage in weak
   inversion and its current fell 35% at 125 C. At 1/2 um the gate voltage
   reached 0.75 V and the node above it hit vdd at 1.14 V. It is now 3/1 um.

Constant-gm pmos out of saturation
   With 2 um pmos in the constant-gm half, one device left saturation at ss
   and the current rose 1.75 per unit of relative vdd. The pmos are 6 um.

Temperature drift of one reference
   A gate-voltage reference alone drifted by -21 to -28% over -40 to 125 C.
   Its current is now summed with a constant-gm current, which rises with
   temperature, and the sum stays within about 7%.

Bias units in triode at ss
   1/4 um vcp units left saturation at ss and code 0, where vcp sat at
   0.18 V. The units are now 4.5/4 um.

Bias lines slow under the new gates
   Quarter-size diodes settled a one-code step in 27 ns, because the bias
   lines now carry the gates of 96 starving devices at 0.26 um, about 6 pF
   with the decoupling. The vcp diode carries 2.5 and the vcn diode 1.5 cell
   units of current, for 14 to 16 ns at 0.75 mW.

Supply feed-forward filtered at 10 MHz
   The feed-forward current enters through the reference gate line, whose
   gate load filters it far below 10 MHz. It cancels the cells' supply
   sensitivity at DC (within 0.23 ps/mV a cell at every corner) but not at
   the ripple frequency, where a six-cell chain reads -0.12, -0.21 and
   -0.07 ps/mV a cell at tt, ss and ff.

Fast feed-forward on the slow node
   A capacitor from vdd on the slow feed-forward node also drove the
   reference mirror at full gain and gave a peak near 1 MHz (vdd to vcp gain
   of -0.66 at tt). The fast path now has its own node (fe), which follows
   vdd above about 1 MHz and drives sinks on vcn and, through a pmos mirror,
   a source into vcp.

Fast feed-forward too strong at ff
   With fe fed from a constant-gm mirror, the correction was larger at ff than
   at ss, so ff was overcompensated while ss kept most of its sensitivity.
   This is the dac of this landing: the ripple bench reads 0.53, 2.49 and
   1.02 ps/mV at tt, ss and ff (sign-off run). A version whose fe bias
   subtracts part of the gate-voltage reference current, so that its gain
   rises with temperature, read 0.57 ps/mV at tt and 1.56 at ss on the ripple
   bench, with f_low at ff down to 242 MHz and 0.1 mW more in the dac. It is
   not in the dac yet because it was not run through every bench.

Sinks of the fast path starve the bias
   The new sinks took 8 to 13% of the diode currents and would have pulled
   f_high at ss under 500 MHz. Base units were added to make it up at ss.

Inverted stimulus behind rx
   With rx in place of a kit inverter driver, the bands bench timed the wrong
   wave, because the interpolator's blend inverters invert and rx does not.
   Every case ran a second transient. The source now starts low and the taps'
   rising wave follows its fall at one period.

Slow interpolator after the cell grew
   The blend inverters sized for the old cell added about 1 ns before tap 4
   once a cell input carried 24 um of gate. They are three times larger.

Share capped by the fixed delay
   A cell with 24/48 um starving devices, six times its switch width, moved
   the bias share at ss only from 55% to 61%. A fit of delay = d0 + k/I puts
   95 to 117 ps of the 240 ps delay at ss in d0, because a wider starving
   device adds its own drain load. Its extracted ratio rose from 1.180 to
   1.359, because the wiring weighs more against a lighter cell, and it
   followed the dac's spread more closely, so f_low at ff 125 C 1.14 V rose
   to 276.5 MHz. It was not taken.

Dac diodes in wide fingers
   With the dac's diodes in 8.75 um fingers against the cells' 4 um, the
   mirror ran 20 to 25% fast at low gate drive (749.6 MHz at ss). Diodes must
   use the cells' finger width.

Band capacitors sized on a chain
   Capacitors sized on the six-cell chain gave a matrix in-band ratio of 1.223
   against 1.255 on the chain, and the overlap fell to 23.6% at ss.

Temperature-weighted dac on the lighter cell
   The dac whose fast feed-forward falls with temperature met the ripple row
   at ss on the 24/48 um cell (11.1 ps pp), but its make-up units, sized for
   ss, made ff 8% faster, so f_low at ff was 270.7 MHz and the overlap at ss
   25.8%. It needs retuning for that cell.

Segmented dac with shrinking units
   To hold the code step under T/160, an eight-segment dac was tried whose
   units shrink toward the slow end of each band (2.25 down to 0.25 of a
   unit) while codes 8 and 55 keep their currents. Its quarter units, built
   as stacks of four nmos fingers, carried 0.22 of a unit at ff, because a
   stack loses the drain-induced gain of a single 4 um finger, so the steps
   varied by up to 50% at the segment carries and the model bench read
   0.00736 of T at ff (band 2, code 47) against 0.00846. With every nmos
   source built of stacks the map came out accurate and the step 0.00652 of
   T, but the bias current's supply slope rose from -1.18 to -1.70, the dac
   settled in 21.4 ns against 12.8 and drew 1.12 mW. Neither was taken. A fit
   of the model bench's data puts the best eight-segment map near 0.0063 of
   T at every corner, because ff wants small steps near code 55 and ss near
   code 13, where band 0 locks at 500 MHz. Note that the model bench fits
   the span on four chain codes (0, 21, 42 and 63), which overstates the
   steps of a shaped map near its segment ends by up to about 25%.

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

Bias kick at the first waves
   The line's first waves pull vcp about 5 mV down and vcn about 3 mV up, and
   the dac restores them in about 5 ns, so the first waves read up to 25 ps
   short and a free one-code step shows half its span change two waves later.
   The phases bench holds the bias at its operating point until 0.6 T after
   phase 0's first edge and pushes it to the next code's point for 0.45 T at
   every step.

Drift after release
   After release the delay drifts about 0.3 ps a cycle at ss and ff for about
   15 ns, and tap (0, 9) alternates by +-0.7 ps between even and odd cycles.
   A null window from wave 5 read 2.24 ps pp at ss. The null window starts at
   wave 9.

Ripple code from the search estimate
   After 16-code forced steps the search read short at ff, and a ripple code
   frozen from its estimate missed the period by more than a code step. The
   ripple code is taken from the phases bracket.

Bands deck parsed for every case
   alterparam with reset re-parsed the bands deck for every case, about 4.7 s
   each. Code, band and clock are now set with alter on sources scaled by vdd.

Bands bench stop on a time breakpoint
   Each case of the bands bench stopped on time past twait and t36 high. A
   stop on time sets a breakpoint in the run still paused from the case
   before, and that run had mostly paused later, so ngspice warned of a
   breakpoint in the past in 11 of 16 cases at tt. A case was once voided
   with vsup and every edge failed, as if the run had halted at its first
   point, where tap (0, 9) rests high. The wait is now carried by a timer
   source, altered with the clock for each case, which rises with the clock
   edge at twait. The stop tests only v(timer) and v(t36), and the spans at tt
   are unchanged.

Drawn cell
----------

Wide unit with coupled tracks
   The first drawn unit was 54.3 um wide, with the nmos and pmos side by side
   and a 0.46 um Metal3 pitch. Its delay was 1.27 times the bare schematic's
   at tt, because the tap and mid tracks coupled to the starved source nodes,
   which swing against them. A 0.72 um pitch with the tap track on top
   brought it to 1.20.

Compaction
   The pmos were placed above the band switches, with a track order that
   keeps Metal2 columns of the two rows apart. The unit shrank to 38.9 um and
   its ratio against the same schematic fell from 1.152 to 1.130 at tt.

TopMetal1 notches and spacing
   A narrow TopMetal1 strip across the capacitors left notches against the
   PCells' own top plates (TM1.b). One plate now covers each row, and its
   spacing is taken from the PCell's TopMetal1 box, which is inset by as
   little as 0.005 um from the MIM edge.

Metal4 minimum area
   Short Metal4 drops to the capacitors broke the minimum-area rule (M4.d).
   Pads were added.

Wire estimates in the drawn schematic
   LVS refused the ideal wire capacitors of the dcell schematic. The layout
   target compares against a copy without them.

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

Span deck timed the clock's edges
   The first span deck of the repaired loop bench assumed a non-inverting
   path, so the long first low phase fell on the clock instead of the taps,
   and code 16 read 3525 ps. The clock now starts low and stays high for a
   whole period, and both taps are timed on their second rise.

Transistor part started at code 0
   XSPICE outputs are still low while the operating point is solved, so the
   bias started at code 0, the first edges ran 60 to 120 ps short and the
   bias took about 20 ns to settle. The deck sets vcp and vcn with ``.ic`` at
   the preset's DC point.

Stand-in clk_div started high
   The logic took t = 0 as a rising edge, so its pipeline ran one update
   ahead of the record. The stand-in divider starts low.

Stop and resume through a pipe
   A run stopped, judged and resumed through an ngspice pipe ended with
   "Timestep too small" at 994.886 ns every time, while the same deck run
   straight through passed. Each part is now one run with a single monitored
   stop, judged afterwards.

Floating monitor nodes
   Update-counting monitor nodes held only by a capacitor failed the
   operating point, and were not saved, so ``stop when`` found no node. They
   have 1 Gohm to ground and are saved.

Monitor current off by a factor of 10^6
   The monitor of the loop's turn was fed 1 nA instead of 1 mA, so the
   transistor part never stopped early and ran to its 24-update limit. It was
   fixed and tried on a behavioural loop.

Gain shift 0 after lock in d_cosim
   With rst_n high from t = 0, Verilator never resets the pclk registers, so
   CTRL's tracking gain read 0 and the code kept dithering by three codes
   with the lock flag raised. The bench now gives two pclk edges and a 20 ps
   rst_n pulse at t = 0.

Static error over a part of the dither
   The mean error over the last four updates depends on where the limit
   cycle stands, 13.6 against 5.5 ps at ss. spe_ps and power are taken over
   the first whole dither cycle.

Latch at a metastable decision with trtol 2
   At ff the settling part ended with timestep too small at 358.8 ns, where
   the latch resolved a decision at its flip point. Trapezoidal ringing on the
   PSP internal nodes with XSPICE's trtol raised to 2 left 40 ps steps across
   the latch edge. The settling deck keeps trtol 1.

Singular-matrix notes at the operating point
   The fits failed on singular-matrix notes for a PSP noise node and an off
   band plate, which gmin stepping then solved. Every deck of the bench sets
   rshunt=1e12 and noopiter.

Every reference cycle timed at 40 ps
   The settling part took 0.65 s a reference cycle, because the 40 ps step
   cap gave 62 steps a cycle while nothing but the taps moved. The taps now
   switch only in the last three reference cycles before each clk_div edge,
   with a 200 ps cap in the idle cycles (222 s against 607 s for 506 cycles
   at tt, the same flip point at trim 32).

Transistor part started at the flip point
   The whole transistor deck locks 1.5 (tt), 0.5 (ss) and 2.5 (ff) codes
   below the lock code of the span fit, so a start two codes below it at ff
   sat at the detector's flip point and gave less than two updates of
   approach. The transistor part starts four codes below at every corner.

Dither judged against the fitted lock code at ff
   At ff the transistor part started at code 23, four below the span fit's
   lock code of 27. It turned at code 27 and dithered between 21 and 26,
   with tap (0, 9)'s error crossing zero near code 24.4, so code 21 lay six
   below the fitted code and failed the judgement that kept the dither
   within five codes of it. The fit reads the lock code about three codes
   high at ff (span 1.5% short at code 27), and the bias lags the code, so
   the decisions flipped at 24.5 on the way up and 23.5 on the way down. The
   dither is now judged around the decisions' own flip point, the mean
   code at which consecutive decisions change sign, and every code after
   the turn must lie within four codes of it (2.5 for the three-edge
   pipeline, one for the bias's lag). Where the dither sits is judged by
   the static phase error. The record of that run passes the new judgement,
   with a flip point of 23.8 and a mean error of -1.5 ps over its first
   dither cycle.

Transistor part through a whole dither cycle
   The transistor part started four codes below the fitted lock code and
   ran to the end of the first whole dither cycle, 142 to 158 reference
   cycles at 11 to 18 CPU s a cycle, 36 to 43 core-minutes a corner and the
   longest run of the sign-off. It now starts one code below the settling
   part's lock code with two short decisions preloaded in the synchronizer
   and stops one update after decisions of both signs have acted, 60
   cycles at tt and ff in the sign-off run of commit e64d630.

First update out of the operating point
   The short transistor part's first update held 6 reference cycles, and
   tap (0, 9) was still settling out of the operating point over it (from
   -23.9 to -9.3 ps at code 11 at tt), so the decision taken in it and the
   error read at its end were not those of a settled line, and the static
   phase error read -4.9 ps against +1.0 with a first update of 16 cycles
   (transistor part runs of this round).
   div8 now leaves reset later, so the first update holds 12 cycles.

Span fit on the second wave
   The loop bench's span fit timed the second wave after a long first low
   phase, which reads 15.7 ps (tt) and 27.0 ps (ff) short of the settled
   span, while the bias lines' mean moves by under 0.3 mV. The settling
   part then locked 2.5 codes above the whole deck at ff, and the short
   transistor part there ran 88 cycles. The fit now times one run at its
   lock code to the eighth wave and shifts every span by the difference.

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

Flip point outside the bisection window
   The pd bench bisected the detector's flip point within ±64 ps. With ss
   transistors and bcs passives the flip point lies at 81 ps, so the bench
   printed the window's edge and derived the trim range from it without
   failing. The window is now ±192 ps, and the bench stops with an error
   when a bisection ends on its window's edge.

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

Start taken during the monitor's hold
   A start written before the reference, or during a monitor hold, was
   acknowledged by the clk_div side while the sequencer was still held in
   reset, so the preset was lost and an auto search ran. The logic bench's
   four early-start cases showed it. The idle state now waits one clk_div
   edge after its reset releases before it takes a start.

Two quick starts cancelled
   Two start writes close together toggled the request twice and cancelled
   each other. A start written while one is pending is now merged with it.

Loss events faster than pclk
   With restart off and the code at a rail, a loss event fired at every
   clk_div edge, faster than pclk can follow toggles. One loss event is now
   raised per lock.

clk_div starting high in d_cosim
   A d_osc with init_phase=180 starts high, and the logic counts that as an
   edge at t = 0, so the smoke deck saw its first update one edge early. The
   deck uses init_phase=0.

Pattern before the first edge
   A test start first restarted in auto mode, because the testbench's pattern
   read 0 before its first settle, which is a harmonic pattern. A transistor
   run must present a valid pattern by clk_div edge 1.

Trim settle judged in fixed blocks
   The first trim loop compared the mean of one fixed block of 16 trim values
   with the block before, so the test ran once every 32 updates and over twice
   the gap of the settle rule. The trim could end only at 97, 129 or 225
   updates, and the loop bench's settling part took about 100 updates at ss
   and 160 at tt. The test now slides a window of the last 16 trim values and
   compares it with the window 8 values (16 updates) back, once 24 values have
   arrived since the trim started. In the model the settle now takes 49 to 65
   updates on the nominal set and 61 to 77 on the fitted ss set (10 seeds at
   three lock points each).

Lock window span as a compare chain
   The lock rule found the lowest and highest code of its 16-update window
   through a chain of 15 compares, behind the code's own logic, so the path
   to the trim history's enable ran through about 60 gates. After placement
   it missed the 16 ns clk_div period at the slow corner by 2.4 ns and kept
   the flow's timing repair running for 6 minutes. The span is now reduced
   by a balanced tree of compares, which yosys proved equal to the chain at
   all 256 compare points.

Band step on any decision near the top
   The band stepped on any decision taken in tracking that reflected code
   55 or above. The approach from the rewind overshoots its lock point by
   three codes, so every lock point from 52 up left its band, and in band 7
   a 250 MHz lock point there ended in search_failed although the bands
   bench counts the frequency as covered at code 55. The band now steps on
   a decision that says short at code 57 or above. The logic bench cases
   top_b3_c52 to top_b7_c58 failed 10 of 14 on the old rule and pass on the
   new one (logic bench runs of this round).

Model
-----

Pattern of zero before the first clk_div edge
   The model first drove the pattern as 0 before the first clk_div edge, so
   the logic saw a harmonic and every preset start became an auto search. The
   model now drives dec and the pattern from the start state, at the
   reference edge 3 T after release.

Preset cases that tested nothing
   The preset cases first passed because the restart into auto mode locks
   anyway. A check that the run started from the preset was added, and it
   exposed the lost early start above.

Lock hold counted across a frequency step
   The frequency-doubling case first ended at once, because its lock hold
   counted updates from before the step. It now waits 64 updates after the
   step.

Preset lock point near code 0
   At ss, presets in band 7 at 250 MHz met the lock rule near code 3.5, where
   the error equals the detector's 50 ps offset. The trim then moved the
   balance onto the code-0 rail, and the loss restarted from the same preset,
   so 33 of the 1536 preset starts of the model never locked. A decision
   taken in tracking, before the lock rule is first met, that reflects a code
   of 8 or below and still says long is now a loss of lock that restarts the
   auto search from band 0.


Model bench
-----------

Chains at a short clock period
   With a 2 ns clock, pulses died in the slow bands of the fitting chain, and
   the delay drifted 3 to 15 ps over six waves while the bias and the off
   band plates settled. The chain now runs on a 4 ns clock and uses the last
   two of four waves, and the whole-path scale is clocked near lock with five
   waves.

Ramped condition sources in the detector fit
   The trim and swap sources ramped linearly between breakpoints, so swap
   crossed mid-rail inside a sweep and gave a false flip at 84 ps. They are
   now steps placed at the start of the settling periods.

Resolve time of the StrongARM
   Both latch outputs fall together at first, so timing the lower one read
   about 70 ps everywhere. The resolve time is taken at their split, and the
   metastable window is the interpolated width of the slow decisions, because
   a symmetric log fit failed on the one-sided resolve curve.

Memory of the trim line
   A fine sweep right after a trim change read all 0 where the coarse sweep
   flipped at 6 ps. The trim line remembers the fb skew of the last ten or
   more periods and moves the sampling clock by up to 8 ps. The sweep now
   settles for ten periods at its middle.

Noise of second-stage nodes
   Second-stage nodes at the switching point carry the first node's amplified
   noise (24 against 5.6 pA/sqrt(Hz) at 1 GHz). They now take the first
   node's spectrum, scaled by their ratio above 5 GHz.

Kick size
   1 fC kicks moved the delay by up to 6 ps, out of the linear range, and
   unkicked waves drifted 0.15 ps. The kicks are 0.25 fC after eight settling
   waves, against an interpolated reference.

Noise analysis without an ac source
   A .noise run whose input source had no ``ac 1`` gave no plot and no error.
   Every noise deck sets it, and the reader fails on a missing plot.

Interpolator switching point at ff
   The 20 uV DC sweep that placed the interpolator's stages at their
   switching point lost convergence at ff (vint 0.6279 V, band 0, code 26),
   because each step started from the last point through three steep stages.
   A slow servo now holds the stage output at vdd/2 in one operating point.
   Its loop gain is below 1e-9 from 1 kHz up, so the noise is unchanged, and a
   stage that settles more than 5 mV off vdd/2 fails the bench.

Narrow fine detector sweep
   A fine sweep of the coarse bracket +-3 ps found no flip at trim 24, because
   the flip point moves by more than 4.5 ps with the skews swept before it.
   The fine sweep stays at +-12 ps.

Shorter runs of the span decks
   A first clock low phase of 0.5 ns instead of a whole period left the chain
   delays within 1e-6 ps but moved the whole-path span at band 7, code 55 by
   0.14 ps and its last step by 0.2 ps at tt. The clock corners, shifted and
   rounded to seven digits, moved by up to 1 fs and changed the time steps
   from the first edge on. A stop condition 7e-21 s past a clock corner,
   beyond ngspice's minimum break of 1e-10 step caps, added a breakpoint of its
   own and moved the last step at band 0, code 8 by 0.07 ps. One written on
   the corner itself was read a few bits earlier than the netlist's corner
   and moved that breakpoint. The decks keep their clocks, and a run now ends
   on a stop condition a few ulps past a corner, which merges into the
   corner's breakpoint, or past the last timed edge.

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

Phases bench called a runner it did not import
   When the benches were moved onto one shared deck runner, the phases bench
   kept a call to ``run_ngspice`` in its dac deck without importing it. Its
   tests never reached that line, so every phases run of the next sign-off
   run stopped with a NameError, and the matrix fault could catch nothing. A
   test now reads the symbol table of every module and fails on a name that
   no import, definition or builtin gives.

Altered kick sources lost their corners
   When the kicks moved into one paused run, the kick sources were altered
   after the pause, and ngspice did not take the corners of an altered PWL
   source as breakpoints, so a kick peaked at 0.3778 V against 0.3808 V. Every
   kick source now carries a zero-valued corner before the first kicked wave,
   and both sources then match exactly.

dcell bench timed the first wave at the slow end
   The dcell bench opened its windows for t4 at 2 and 3 ns. With the dac's
   wider in-band span a cell at ss in bands 6 and 7 at code 55 takes about
   0.7 ns, so the first wave's fall reached t4 after 3 ns, the bench timed
   it, and it printed no band figures at ss. t4 is now timed from t1's own
   edge, which left every figure at tt unchanged.

Phases and ripple benches
-------------------------

Source resting high
   The first phases deck started its source high, so through the inverting
   interpolator it timed the first edge out of rest. The source now rests
   low and is held high for a period.

Line still settling after the operating point
   On the first-cut circuits the span moved about 25 ps over the first five
   periods, and on the current ones still 3.5 ps a wave at waves 5 and 6 at
   ff, so the ripple null window read 3.85 and then 2.42 ps. The phases bench
   waits four waves and checks a drift under 5 ps a wave, and the ripple
   bench waits twelve waves before its null window.

Lock code from a coarse span
   The lock-code estimate from two codes ran 0.6 to 1.5 codes low, and spans
   taken with a 40 ps step limit were 6 to 8 ps off those at 20 ps. The
   search uses a 20 ps limit, and the main run steps the code up twice from
   below the estimate.

Metastability runs cut short
   The pd bench's metastability runs ended 311 ps after the sampling clock,
   so at ss the 0.01 ps pair never resolved and the measure failed. They now
   end half a period after the clock edge.

Ripple code off the live line
   With the dac's wider in-band span the phases search pushed the bias to
   code 12 at tt and timed it 4.4 ps short of the period, while the ripple
   deck's live dac held the same code 11.1 ps short, more than the 10.5 ps
   code step, so the bench stopped without a figure. The search's pushed
   bias sat 3.6 mV off the dac's own level on vcp, and neither a later null
   window (wave 19 instead of 9) nor the hcheck load moved the span. Where the
   frozen code's own span lies more than a step off, the neighbouring code on
   the period's side now runs once in its place.

Drawn matrix
------------

Wrap below the array
   The first wraps from the chain head of (3, c) to the tap of (0, c + 1) ran
   on 2 um TopMetal2 down the column gap and under row 0, about 150 um long.
   Magic models that line at about 69 aF/um, so every row-0 tap carried 43.5 fF
   of wiring against 29.6 fF on the other rows. The spacing bench read a DNL of
   0.73, 0.78 and 0.67 LSB at tt, ss and ff, with row 0 lagging more at each
   column. The wraps now land in row 0 over the next cell (111 um, 10.8 fF).

Row-0 taps heavier than the rest
   A wrap cannot be much shorter than 108 um, because the chain runs up each
   column, so row 0 stayed 37% heavier. Every tap without a wrap now carries a
   TopMetal2 comb over a vss TopMetal1 shield, connected where a wrap would
   land. Combs without the shield coupled to the neighbouring wraps and left
   row 0 21% heavier, and four-line combs 7.9%. With the comb spine in the
   middle, a fifth line and dummy plates above the top row, the taps agree
   within 0.9%. The combs add about 16 fF to 31 taps, which the range pays for.
   Without combs and shields, on the final unit and wraps, the spacing DNL at
   tt read 0.584 LSB and the phases bench 0.487 LSB (runs of this round on a
   copy), so the combs stay.

Capacitor top plate over its bottom plate edge
   Cutting the TopMetal1 plate back to the capacitors cut the coupling from mid
   to each bottom plate by only 0.1 to 0.2 fF, because most of it is the
   PCell's own TopMetal1 edge, drawn 0.6 um past the MIM over its Metal5 plate.

Band lines beside mid and out
   Reordering the unit's through tracks so that vcn runs next to out left about
   1 fF from each bb line on mid and on the tap, because the plate-tie gate
   columns ran 4.7 um beside the mid and out columns. Their gate contacts now
   sit on the plate side. With the tracks spread apart too, the unit's mid
   wiring fell from 26.9 to 19.8 fF and its tap from 23.9 to 17.2 fF, and its
   extracted delay ratio at ss from 1.180 to 1.127.

Spacing bench stop and first edge
   The spacing bench's first stop condition fired at once at a low bias,
   because tap (0, 9) had not yet fallen from the operating point. The bench
   now times only the rising wave that follows a low phase of at least 1 ns,
   and fails on a shorter one.

Row drive too fast
   A sg13g2_buf_4 drove the rows with 47 ps edges against 78 to 134 ps from
   the interpolator. sg13g2_buf_2 gives 81 ps. The DNL moved by less than
   0.01 LSB between them.

Range after extraction
----------------------

Line slower than 500 MHz once drawn
   With the drawn matrix extracted, f_high at band 0 code 8 fell from 560.1,
   517.0 and 550.8 MHz on the schematic to 460.6, 414.4 and 463.9 MHz at tt,
   ss and ff (bands bench on the extracted matrix with the former dac). Every
   tap carries about 38 fF of wiring with its
   matching comb and every mid node about 21 fF, against schematic estimates of
   9 and 1 fF, and the off band plates add their own parasitics to band 0. No
   500 MHz bench can lock at a corner that misses, so the phases, ripple, loop
   and model rows fail there with it.

Dac units scaled for the extracted range
   The extracted unit is 1.157, 1.180 and 1.127 times slower than the
   schematic at tt, ss and ff, so f_high must reach about 602 MHz at ss on the
   schematic for 510 MHz after extraction. Scaling every dac unit by 9/8, 9/7
   and 1.5 (xmr, xmq and xpr at 8, 7 and 6 fingers) gave 541.4, 565.9 and
   589.2 MHz at ss. vcp fell to 0.190, 0.163 and 0.139 V at code 8, which put
   the vcp units 26, 59 and 90 mV below their saturation voltage, and code 8
   lost the current that code 55 kept, so the band overlap at ss fell to
   23.6, 15.2 and -1.4%. At 1.5, f_low at ff also rose to 287.9 MHz, 255 MHz
   after extraction. None was taken.

Extra base units for the extracted range
   24 more base units on each bias line gave 549.6 MHz at ss with vcp at
   0.180 V at code 8, 29 mV under the units' saturation voltage. Base current
   narrows every band (in-band ratio 1.154 at ss against 1.216), so the band
   overlap at ss fell to 7.3%. It was not taken.

Reference weighted toward the constant-gm part
   More current at 125 C should have lifted ss, which is hot, without lifting
   ff, which is cold. On the extracted matrix it raised the vcp current at ss
   by 24% and pushed the vcp sinks 58 mV out of saturation, so ss reached only
   451.1 MHz with its overlap down to 21.6%. The vcp sinks have no headroom at
   ss, so the reference now falls with temperature instead and the pmos units
   carry 9/7 of the nmos unit current (xp5 9.89 um, xp6 2.26 um, xfm 2.93 um,
   xpr at 7 fingers). That lifts tt and ff over 500 MHz and leaves ss short.

Dac ceiling at ss
   With vcp and vcn held by ideal sources at ss, band 0 of the schematic ran
   at 566.7 MHz at 0.20 and 0.89 V, where the 4.5/4 um sinks and the 3/4 um
   sources leave saturation, and at 705.5 MHz at the rails. On the extracted
   matrix even a nref diode of 4 fingers, which drives the sinks 138 mV into
   triode, reached only 491.4 MHz at ss. Without the off band network the
   extracted line reached 496.3 MHz, with half its wiring 523 MHz and without
   wiring 694 MHz. The wiring of the drawn matrix sets the range at ss, not the
   dac.

Fingers merged by ng
   Magic extracts every finger as a transistor, which doubles the PSP work of
   the matrix, so its netlist is merged into one device per transistor.
   Merging by ng made PSP read 11% less gate and drain capacitance on the
   16 um pmos and a chain of four units 8% faster. Fingers are merged by m,
   which reads within 0.02 ps of Magic's netlist.

Pmos units of lower saturation voltage
   Pmos units of 13.5/2 um from a 9/2 um diode carried 1.64 times the current
   in saturation, with the nmos switches three times wider. ss reached 445.7
   MHz and tt 504.9 MHz, at 0.15 mW more dac power, 18.2 ns of settling and
   43% more gate area. The vcp sinks cannot follow, because their saturation
   voltage stays at 145 to 150 mV at 125 C even at a W/L of 9 to 18, and nref
   must stay above about 0.28 V for xfm. It was not taken.

Reference scaled down for f_low at ff
   The reference that falls with temperature gave f_low 252.1 MHz at ff on the
   extracted matrix. Scaling xp5 and xp6 down by 3.5% brought it to 235.1 MHz
   but tt fell to 497.9 MHz, and a wider xfm dropped every corner by about
   8%. Scaling them by 1.7% gives 243.7 MHz at ff and 508.1 MHz at tt.

Band 7's slow end on fast silicon, cold, at 1.14 V
   At ff, -40 °C and 1.14 V band 7 code 55 locked no lower than 269.5 MHz
   (bands bench on the extracted matrix), a point that no corner ran: the ff
   corner sits at 1.26 V, where fast silicon is slowest, because the dac's
   supply feed-forward takes more cell current at high supply than the
   cells' own supply gain returns. A dc run of the dac at ff, -40 °C showed
   its output current 11% lower at 1.26 V than at 1.14 V (7.5% at ss), and
   the cells' delay at ff hardly moves with supply, so a bias flat with
   supply would still leave band 7 near 256 MHz; the band's span had to grow.
   Three attempts widened the in-band span, with code 0, the fast end, kept
   at about the current of the range plan: the binary units made k times
   wider and the base units cut to 93 - 55(k - 1). At k = 1.25 (79 base
   units) f_low at that point was 248.1 MHz, under the limit by 1.9 MHz, and
   was not taken. At k = 1.35 (74 base units) it was 240.3 MHz, with every
   range row that held before still held, but with the dump diodes left at a
   quarter of the bias diodes the dac settled in 16.6, 20.7 and 14.7 ns at
   tt, ss and ff against 13.6, 16.5 and 11.9, and the loop bench's
   transistor part at tt turned between codes 14 and 15 with a static phase
   error of 13.5 ps (0.3 before). The dump diodes scaled to 0.36 of the bias
   diodes, the share of the current dumped at mid-code, brought settling to
   14.8, 18.0 and 13.0 ns and the static phase error to 2.2 ps at tt and
   5.0 at ff (loop bench runs of this round); that dac is taken. The code
   step grows with the span, from T/153 to about T/88 at tt.
