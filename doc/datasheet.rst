tidal-taps datasheet
====================

tidal-taps is a 32-phase delay-locked loop in IHP SG13G2 for the receive
clock of a four-lane serial receiver. It takes a forwarded clock of 250 to
500 MHz and gives the phase-picking CDR of every lane 32 phases spaced T/32,
62.5 ps apart at 500 MHz. It runs from one 1.2 V ±5% supply, shared with
digital neighbours, over -40 to 125 °C.

The input clock enters a CMOS receiver through a 50 Ω source. An
interpolator of inverter blending splits it into four row inputs a quarter
cell apart, and a delay matrix of four rows and ten columns of
current-starved cells delays them. Every cell delays T/8 at lock, so the
taps of columns 1 to 8 give 32 phases, and an rppd chain joins each tap to
its phase neighbour to average the crossing errors. Column 0 takes the row
inputs, column 9 closes the right edge, and both chain ends are dummies. A
sense-amplifier bang-bang detector compares phase 0 with tap (0, 9), one
period later at lock. The logic, clocked at fref/8 from a TSPC divider,
steers a 6-bit bias DAC and eight capacitor bands until that tap lies one
period behind phase 0.

.. code-block:: text

   clk_in -50R-> rx --clk_rx--> interp --rin[3:0]--> matrix 4 x 10 --taps--> obuf x 40 --> phase[31:0] --> lanes
                    |                                  ^  ^                    |  |                      |
                    +--> div8 --clk_div--+             |  |         phase 0 ---+  +-- fb (tap 0,9)       +--> hcheck
                                         v             |  |                    v  v                            |
           APB <--> logic (pclk | clk_div) --code, band--> dac --vcp, vcn      pd <-- swap, trim               |
                         ^    ^                                                |                               |
                         |    +------------------- dec (asynchronous) ---------+                               |
                         +----------------------------------------- pattern[7:0] (asynchronous) ---------------+

Pins
----

The IP is the analog top (``spice/tidal_taps.sp``) and its logic
(``rtl/tidal_logic.sv``). The pins below are those of the pair. The control
word between them (code, band, swap, trim, dec, pattern and clk_div) stays
inside the IP and reaches the analog blocks through kit buffers.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - clk_in
     - input
     - Forwarded clock, 250 to 500 MHz, 0 to VDD, driven through 50 Ω
   * - phase[31:0]
     - output
     - Phase k lags phase 0 by k·T/32. Each drives one lane load (four lane
       inputs of 8 fF at the end of a 400 µm route)
   * - rst_n
     - input
     - Asynchronous reset, active low, released synchronously in each clock domain
   * - pclk
     - input
     - Register clock, 10 to 100 MHz. It also clocks the reference monitor
   * - psel, penable, pwrite
     - input
     - APB control
   * - paddr[4:0]
     - input
     - APB word address (byte offsets 0x00 to 0x14)
   * - pwdata[31:0]
     - input
     - APB write data
   * - prdata[31:0]
     - output
     - APB read data
   * - pready
     - output
     - Always 1. No access waits on the clk_div domain
   * - pslverr
     - output
     - 1 on an access to an offset that holds no register
   * - irq
     - output
     - OR of the IRQ register when irq_enable is set
   * - test_start, test_code[5:0], test_band[2:0], test_trim[5:0]
     - input
     - Start state for simulation. Tie to 0 in the product
   * - vdd, vss
     - supply
     - 1.2 V ±5%, shared with the logic

The logic's status outputs (lock, gain_fine, loss_of_lock, trim_done,
search_failed, trim_limit, phase_update, trim_update, applied_dec and
running) mirror the STATUS fields for observation and may be left open.

Operation
---------

Start-up and band search
^^^^^^^^^^^^^^^^^^^^^^^^

After rst_n is released, the reference monitor holds the clk_div domain in
reset until the top bit of a 4-bit counter clocked by clk_div has shown
four edges in the pclk domain (STATUS.ref_wait). A start written to
CTRL.start crosses to clk_div as a toggle and stays pending until it is
taken (STATUS.start_pending), so it may be written before the reference
arrives.

Once the monitor has released the domain after reset, an auto search
starts by itself, with no start written. In auto mode the sequencer sets
band 0 and code 0, the least delay, and
waits 16 updates for the bias. It then steps the code by 8 codes an update. Once a
decision says long after one that said short, and phases 22 and 26 both
read high, the span has just passed one period. The code is set back to the
last code that said short, the two ramp decisions still in the pipeline are
dropped, and tracking starts at one code an update. The band steps up when a
decision that reflects code 63 says short, and when a decision taken in
tracking says short at code 57 or above, and the ramp then restarts at code
0 after 4 updates of settling. The rule reads the decision's sign because
the approach overshoots its lock point by three codes, so a rule on the code
alone would step the band away from lock points that it covers. Band overlap makes every new band start below
one period. If band 7 is passed without lock, STATUS.search_failed is set,
no lock is claimed and the sequencer halts until the next start.

Every decision reaches the loop filter three clk_div edges after the code
that shaped it was set: it is captured at the next two edges and used at
the third. The swap state travels with each decision, so a decision always
updates the loop that it was taken for.

Lock and calibration
^^^^^^^^^^^^^^^^^^^^

Lock needs at least two sign changes of the phase loop's decisions in 16
updates, a code inside an 8-code window and off both rails, and the
harmonic pattern low, low, high, high on phases 6, 10, 22 and 26 at phase
0's edge. Any other stable pattern means a lock at a multiple of the
period and restarts the search from band 0.

Once the lock rule is met, the detector's aperture offset is trimmed.
Updates alternate: even updates run with swap at 0 and move the code, odd
updates run with swap at 1 and move the 6-bit trim by the inverted
decision, so that both settle where the trim cancels the offset and the
span equals the period. The trim ends on a settle test (the mean of its
last 16 values moves by less than one step over 16 updates), then holds the
rounded mean of those values, and swap returns to 0 (STATUS.trim_done).
Only then does the loop filter's gain shift change from 0 to
CTRL.tracking_gain (STATUS.gain_fine), and final lock (STATUS.lock) is
raised once the lock rule holds again. A trim at either end of its range
sets STATUS.trim_limit, no lock is claimed and the sequencer halts until
the next start.

Preset mode starts tracking from the band, code and trim in PRESET. The
harmonic check makes any preset safe, because a lock at two or three
periods becomes a loss of lock and a restart in auto mode.

Loss of lock and of the reference
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Lock is lost on 32 updates of one sign, a code at a rail, a harmonic
pattern, a lost reference, or a change of more than 1/8 in the monitored
frequency (STATUS.freq_changed). With CTRL.restart_on_loss set, an auto run
restarts from band 0 and a locked preset run restarts from the preset.
With it clear, the loop tracks on from its code at gain shift 0.

When the top bit of the monitor's counter stops for 256 pclk cycles, the
monitor acts by itself: it clears lock, sets STATUS.ref_lost and
STATUS.loss_of_lock, raises the interrupt and holds the clk_div domain in
reset. It releases the domain once the bit has shown four edges again, and
the sequence restarts from band 0, which also catches a reference that
returns at another frequency. Snapshot reads never wait on clk_div, and
STATUS.stale is set when the snapshot is older than 64 pclk cycles.

FREQ counts clk_div cycles in sixteens over 4096 pclk cycles, so the
reference frequency is 8 × 16 × count × f_pclk / 4096.

Registers
---------

.. include:: register_map.rst

Bring-up sequence
-----------------

The bring-up code (``firmware/``, plain C built with gcc) takes the IP from
reset to lock and keeps it there through the register block alone. It calls
four services of the host: a 32-bit register read and write, a free-running
pclk count and a wait of a number of pclk cycles. Its time-outs are counted
in reference cycles at 250 MHz and converted to pclk cycles, so each of them
holds at every reference frequency.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Limit
     - Reference cycles at 250 MHz
     - pclk cycles at 10 MHz
   * - STATUS poll interval
     - 64
     - 3
   * - Start taken (plus 16 pclk cycles)
     - 256
     - 27
   * - Lock
     - 4,000
     - 160
   * - Reference present
     -
     - 4,096

At power-up the code runs these steps:

1. STATUS must show no lock, no sticky flag, no pending start and a state
   no later than track, because the logic has already started its own
   search. CTRL, PRESET and IRQ must read their reset values.
2. CTRL is written with mode 0, hold 0 and restart_on_loss 1, and IRQ is
   cleared by writing ones.
3. STATUS is polled until ref_wait is low.
4. The lock poll reads STATUS at every poll interval. It returns lock once
   stale is low, state is locked, and gain_fine and trim_done are set. It
   returns search_failed or trim_limit when those flags are set, reference
   lost when ref_wait rises, and a time-out after the lock limit.
5. A failed search, a time-out or a lost reference gets one retry: a start
   in auto mode, a wait for start_pending to fall, and the lock poll again.
   A trim at its limit gets none, because the detector offset does not
   change between attempts.

The snapshot that reaches pclk with the start acknowledge was taken before
the start, so the poll believes lock, search_failed and trim_limit only
after a read with stale low has shown the sequencer running. A read with
stale high is never judged, and a lock bit that disagrees with the state,
gain_fine or trim_done ends the poll as inconsistent.

In service the code polls STATUS at the same interval. After a loss of lock
the logic restarts by itself, because restart_on_loss is set, and the code
runs the lock poll again. After a loss of the reference it writes a start
at once. The start stays pending through the outage and is taken when the
monitor releases the clk_div domain, so the search begins from band 0 at
whatever frequency the reference returns.

The bringup bench (``make bringup``) runs this code under cocotb against the
RTL in Icarus, with the edge model of the loop on the parameter sets of the
logic bench, and every register access blocks the C thread until the
simulation has served it on the APB. Its 14 cases are reset, band search at
250, 375 and 500 MHz, a trim at its limit, two searches that cannot
succeed, a poll time-out, a loss of lock, a frequency change from 500 to
375 MHz, two losses of the reference, a reference that never returns, and
power-up without a reference. All 14 passed in the bringup bench run of the
sign-off run named under Characteristics. On the nominal parameter set the
code claimed lock 2,350, 2,025 and 1,950 reference cycles after rst_n at
250, 375 and 500 MHz (model).

Characteristics
---------------

Every figure is from the sign-off run of this round (``.ci/run`` in a
fresh clone of commit 9dd14a5 with an empty HOME) unless the run column
names another. The sign-off corners are tt (1.20 V, 25 °C, typical
passives), ss (1.14 V, 125 °C, wcs passives) and ff (1.26 V, -40 °C, bcs
passives). Extracted means that the delay matrix is simulated from its
drawn layout's extraction and every other analog block from its schematic
with estimated wire loads. The logic, flow and bring-up rows simulate no
analog corner and stand in the tt column. A row marked unmet stands in the
project's pending list with its best figure and the attempts made.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 10 10 18 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Status
   * - Lowest lock frequency, band 7 code 55
     - ≤ 250 MHz
     - 203.8
     - 172.2
     - 213.6
     - bands bench, extracted
     - met
   * - Highest lock frequency, band 0 code 8
     - ≥ 500 MHz
     - 514.9
     - 428.3
     - 548.9
     - bands bench, extracted
     - unmet at ss and at 125 °C on every process
   * - Least band overlap
     - ≥ 10 %
     - 62.2
     - 54.0
     - 69.1
     - bands bench, extracted
     - met
   * - Highest lock frequency, ff at 125 °C, 1.26 V
     - ≥ 500 MHz
     -
     -
     - 404.3
     - bands bench, extracted
     - unmet
   * - Least band overlap, ff at 125 °C, 1.26 V
     - ≥ 10 %
     -
     -
     - 74.6
     - bands bench, extracted
     - met
   * - Highest lock frequency, ss at -40 °C, 1.14 V
     - ≥ 500 MHz
     -
     - 501.7
     -
     - bands bench, extracted
     - met
   * - Least band overlap, ss at -40 °C, 1.14 V
     - ≥ 10 %
     -
     - 50.2
     -
     - bands bench, extracted
     - met
   * - Lowest lock frequency, ff at -40 °C, 1.14 V
     - ≤ 250 MHz
     -
     -
     - 240.3
     - bands bench, extracted
     - met
   * - Failed starts of 1536 presets and the auto starts
     - 0
     - 0
     - 515
     - 0
     - model bench, model fitted to extracted
     - unmet at ss
   * - Start cases
     - ≥ 1536
     - 1536
     - 1536
     - 1536
     - model bench
     - met
   * - Lock time from reset, worst case
     - ≤ 4,000 cycles
     - 1868
     - no lock
     - 1932
     - model bench, model fitted to extracted
     - unmet at ss
   * - Random jitter at the last tap (estimate)
     - ≤ 3 ps rms (2 stretch)
     - 0.59
     - 0.62
     - 0.93
     - model bench, .noise and kicks, extracted
     - met, stretch met
   * - Phase DNL, nominal
     - ≤ 0.5 LSB
     - 0.254
     - no lock
     - 0.220
     - phases bench, extracted
     - unmet at ss
   * - Phase INL, nominal
     - ≤ 1.0 LSB
     - 0.254
     - no lock
     - 0.216
     - phases bench, extracted
     - unmet at ss
   * - Phase DNL / INL, 16 mismatch samples, worst
     - ≤ 0.5 / 1.0 LSB (DNL 0.3 stretch)
     -
     - no lock
     -
     - phases bench, extracted
     - unmet
   * - Supply-ripple jitter, 20 mV pp at 10 MHz
     - ≤ 25 ps pp
     - 35.6
     - no lock
     - 8.2
     - ripple bench, extracted
     - unmet at tt and ss
   * - Closed loop locks
     - locked
     - 1
     - no lock
     - 1
     - loop bench, both parts, extracted
     - met at tt, unmet at ss
   * - Static phase error after trim
     - ≤ 16 ps
     - 2.2
     - no lock
     - 5.0
     - loop bench, transistor part, extracted
     - unmet at ss
   * - Model against transistors, per-update slew
     - ≤ 20 %
     - 3.25
     - no lock
     - 5.44
     - loop bench and model, extracted
     - unmet at ss
   * - Power at 500 MHz in lock, analog deck
     - ≤ 12 mW
     - 12.73
     -
     -
     - loop bench, transistor part, extracted
     - unmet
   * - Logic bench failures / cases
     - 0 / ≥ 10
     - 0 / 43
     -
     -
     - logic bench, RTL and model
     - met
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - reset test, RTL in Icarus
     - met
   * - Routing violations of the logic
     - 0
     - 0
     -
     -
     - flow bench
     - met
   * - Setup / hold slack, slow corner, 5% derate
     - ≥ 0 ns
     - 2.438 / 0.249
     -
     -
     - flow bench, routed logic
     - met
   * - Setup / hold slack, fast corner, 5% derate
     - ≥ 0 ns
     - 6.029 / 0.098
     -
     -
     - flow bench, routed logic
     - met
   * - Bring-up failures / cases
     - 0 / ≥ 6
     - 0 / 14
     -
     -
     - bringup bench, C code, RTL and model
     - met
   * - Phase DNL of the matrix alone, span 2 ns
     - ≤ 0.5 LSB
     - 0.086
     - 0.077
     - 0.092
     - spacing bench, extracted, matrix configuration
     - met
   * - Matrix area (reported)
     -
     - 56,668 µm²
     -
     -
     - matrix configuration, drawn
     - reported

At ss the extracted line reaches only 428.3 MHz at band 0 code 8, so no
500 MHz lock point exists there and every 500 MHz row at ss fails with it.
At 125 °C and 1.26 V the line reaches only 424.5 MHz at tt and 437.3 MHz
at ss as well (bands bench runs of this round, outside CI; design review,
M2), so 500 MHz is out of reach when hot on every process and the 500 MHz
rows fail there.
Fast silicon is fastest at 1.14 V, where band 7 code 55 reaches down to
240.3 MHz at -40 °C; typical silicon at -40 °C reaches 226.2 MHz at 1.14 V
and 215.2 MHz at 1.26 V (bands bench runs of this round, outside CI).
At the crossings of the specification's ranges (ss at -40 °C, ff at 125 °C
and 1.14 V, and each process corner with the other passives) every block's
shortest bench was run once, outside CI, and the dcell, dac and bands
benches again with the present dac. The receiver, divider, harmonic check
and the matrix's own spacing hold at all four, while the range misses
500 MHz at three (433.3 to 481.3 MHz, and 501.7 MHz at ss and -40 °C), and
with ss transistors and bcs passives the detector's trim cancels its offset
only about four codes from the end of its range. These misses are recorded
with their causes in the crossings document and stand in the pending list.

The logic's own findings from the bring-up cases also stand in the pending
list: the start acknowledge reaches pclk with a snapshot taken before the
start, a frequency step inside one monitor window can stay under the 1/8
threshold, and STATUS keeps the locked state while the reference is lost.
The bring-up code guards against all three.
The whole transistor loop to a held lock at tt, outside CI, is described
under Plots.

Area and power by block
-----------------------

Only the delay matrix and the logic are drawn. The matrix is 457.0 x
124.0 µm (56,668 µm²), and the logic, placed and routed by the stock flow,
takes 80,071 µm² of cells (5,182 cells, fill excluded) in a die of
171,251 µm² (flow bench of the sign-off run named under Characteristics). For the blocks that are not
drawn, ``doc/area.py`` sums the device area of each subcircuit: the gate
area w·l of every MOS, the body of every cap_cmim and rppd, and the
footprint of every kit cell. Wiring, spacing and wells are not counted, so
these figures are a floor, not a drawn area.

Power is measured at 500 MHz in the loop deck, with every analog block as
transistors and the extracted matrix, over the last two updates of the
transistor part. Every block of the deck has its own supply source, and
the loop bench prints each one beside the total ``power_mw``, which is the
analog deck alone. The logic in d_cosim draws nothing in the deck, so its
share comes from the flow's power report with OpenSTA's default activity
at the typical corner, with clk_div at 62.5 MHz and pclk at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 10 20 24 24

   * - Block
     - Instances
     - Device area (µm²)
     - Power, loop deck at tt (mW)
     - Budget (mW)
   * - rx
     - 1
     - 0.7
     - 0.06
     - 0.4
   * - interp
     - 1
     - 525
     - 0.81
     - 0.4
   * - matrix (drawn, 56,668 µm²)
     - 1
     - 6,465
     - 6.16
     - 3.5
   * - dac
     - 1
     - 11,292
     - 1.00
     - 0.8
   * - obuf with lane load
     - 40
     - 94
     - 4.18
     - 3.9
   * - pd
     - 1
     - 179
     - 0.19
     - 0.2
   * - div8
     - 1
     - 6.6
     - 0.03
     - 0.1
   * - hcheck
     - 1
     - 653
     - 0.29
     - 0.3
   * - kit buffers of the control word
     - 18
     - 152
     - 0.01
     -
   * - logic (drawn, 80,071 µm² of cells)
     - 1
     -
     - 7.07 (flow report, default activity)
     - 0.3

The loop deck's figures come from the loop bench at tt in the sign-off run named under
Characteristics. The dac's area is mostly its decoupling capacitors (at least
2 pF each on vcp and vcn). The logic's figure is far over its line in the
power split and stands in the pending list (``logic_power``), because the
default activity of OpenSTA has not yet been replaced by the activity of a
locked loop. The replica lane load on the detector tap (76 µm²) is part of
the top and not listed.

Plots
-----

Tuning curves
^^^^^^^^^^^^^

.. image:: tuning_curves.png
   :alt: span from phase 0 to tap (0, 9) against code in every band at tt, ss and ff

The span from phase 0 to tap (0, 9) against code in every band, from the
model bench's fits on the extracted matrix at tt, ss and ff (model bench
runs of this round with the dac of commit 604fe62, ``make model-runs tuning``). The fits
hold codes 0, 8, 55 and 63 of every band, joined by straight lines. Lock at
500 MHz needs a span of 2 ns at code 8 of band 0 or below it, which ss
misses, and lock at 250 MHz a span of 4 ns at code 55 of band 7 or above
it.

Lock transient
^^^^^^^^^^^^^^

.. image:: lock_transient.png
   :alt: lock transient of the whole transistor loop at tt

The whole transistor loop at tt and 500 MHz, with the extracted matrix,
every other block from its schematic and the logic in d_cosim (``make
loop-full CORNER=tt``, run of this round, recorded with its CPU time in the
CPU table). It starts in preset mode at code 8, four codes below the lock
code 12 of the settling part, with the trim of 24 that the settling part
ended with. The code overshoots to 14 and turns, the lock rule is met and
the offset trim starts at update 19, the trim settles and holds 25 with
gain shift 2 from update 68, and the lock flag rises at update 85 and holds
through update 100 (810 reference cycles), with the code at 11 and 12. Over
the 16 held updates the mean error of tap (0, 9) is +4.4 ps and the deck
draws 12.69 mW. The run was made on commit ea3d8be and has not been
repeated with the band-step rule, the loop deck and the dac of the sign-off
run named under Characteristics.

Jitter and phase noise by source
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. image:: jitter_by_source.png
   :alt: rms random jitter and phase noise at tap (0, 9) by source at tt, ss and ff

Random jitter added at tap (0, 9) at 500 MHz, by source, from the model
bench runs above (``make plot-jitter``). It is an estimate: ngspice has no
periodic noise analysis and its devices are silent in transient, so each
source's noise comes from .noise at the bias point of the cycle and its
effect on the edge from the delay that small charge kicks give. The dac's
bias noise passes the loop's high-pass. At ss no band locks at 500 MHz,
and the figure is taken at band 0 code 1, the nearest point.

Layout
^^^^^^

.. image:: layout_matrix.png
   :alt: drawn delay matrix

The drawn delay matrix, 457.0 x 124.0 µm (``make layout-png``).

.. image:: layout_logic.png
   :alt: routed logic

The logic after the stock flow, routing layers only (``make flow-png``,
flow bench run on commit 86d0a07, before this round's band-step rule, which
the sign-off run routed in 5,182 cells against 5,395).
