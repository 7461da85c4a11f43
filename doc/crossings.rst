Crossings of the specification's ranges
=======================================

The sign-off corners pair slow silicon with 125 °C, 1.14 V and wcs passives,
and fast silicon with -40 °C, 1.26 V and bcs passives. The crossings pair
them the other way. Every block bench, the bands bench and the matrix
spacing bench were run once at each crossing, outside CI.

The configurations ``benches/crossings.toml`` and
``benches/crossings_matrix.toml`` add the corners of
``benches/crossings_corners.toml`` to the project's two configurations and
change nothing else, so the benches, cells and netlists are those of the
sign-off. ``make -k crossings`` runs them all into ``build/crossings``,
``make crossings-ss_cold`` runs one corner and ``make crossing-ss_cold-pd``
one bench. The ``-k`` is needed because a bench whose row misses stops make.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
   * - ss_cold
     - ss
     - 1.14 V
     - -40 °C
     - wcs
   * - ff_hot
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - ss_bcs
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.26 V
     - -40 °C
     - wcs

Results
-------

Every figure below comes from ``make crossings-CORNER`` at commit ea3d8be,
except the dcell, dac and bands rows, which come from ``make
crossing-CORNER-dcell``, ``-dac`` and ``-bands`` runs of this round with
the dac of the wider in-band span (design review, Q6), whose units moved
those figures.
The bands and interp benches simulate the extracted matrix (Magic's
netlist with fingers merged) and the spacing bench the matrix as signoff
extracts it. Every other block is its schematic with estimated wire loads.
At ss_cold the bands point is the same simulation as the locked row
range_high_cold below, and its figures are taken from that run. Figures
that miss are in bold.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench and figure
     - Budget
     - ss_cold
     - ff_hot
     - ss_bcs
     - ff_wcs
   * - rx duty error (%)
     - ≤ 2
     - 0.56
     - 0.47
     - 0.73
     - 0.37
   * - dcell band overlap, six-cell chain (%)
     - 28 for the band search
     - 56.6
     - **not printed**
     - 53.3
     - **not printed**
   * - dcell share of the delay that follows the bias (%)
     - 85
     - **55.2**
     - **not printed**
     - **47.9**
     - **not printed**
   * - dcell supply sensitivity at band 0 code 24 (ps/mV)
     -
     - -0.206
     - +0.252
     - -0.253
     - +0.475
   * - interp A to B delay over D
     - 1
     - **1.160**
     - **1.218**
     - **1.165**
     - **1.227**
   * - interp rows 1, 2 and 3 after row 0, in D
     - 0.25, 0.5, 0.75
     - **0.235, 0.605, 0.939**
     - **0.258, 0.666, 1.000**
     - **0.256, 0.647, 0.959**
     - **0.249, 0.619, 0.961**
   * - dac smallest code step, vcp and vcn (mV)
     - > 0
     - 1.96, 1.81
     - 2.12, 1.98
     - 1.21, 1.71
     - 1.64, 1.25
   * - dac settling after the major carry (ns)
     -
     - 12.7
     - 19.0
     - 13.6
     - 15.3
   * - dac supply slope of the diode currents, pmos and nmos
     - negative
     - **+0.03**, -0.39
     - -0.80, -0.91
     - **+1.51, +0.86**
     - -1.69, -1.97
   * - dac code-0 diode current, pmos (µA)
     -
     - 504.2
     - 273.4
     - 441.4
     - 280.6
   * - pd largest trim step (ps)
     - ≤ 4
     - **4.11**
     - 2.09
     - 2.74
     - 2.79
   * - pd trim range below and above code 32 (ps)
     - ≥ 48
     - 122, 105
     - 75, 56
     - 73, 82 (from a clipped flip point)
     - 81, 84
   * - pd flip point at code 32 (ps)
     -
     - 36.8
     - 29.8
     - **63.75, clipped** (81.1)
     - -31.8
   * - pd trim code at the flip point
     - 1 to 62
     - 21
     - 15
     - 5 (about 4)
     - 45
   * - pd decision sense
     - 1
     - 1
     - 1
     - 1
     - 1
   * - div8 ratio, and across a 200 ns clock stop
     - 8
     - 8.000, 8.001
     - 8.000, 8.000
     - 8.000, 8.001
     - 8.000, 8.000
   * - obuf 20 to 80% edge at the lane load, rise and fall (ps)
     - 80 at tt
     - 91.6, 90.0
     - 70.7, 72.7
     - 101.4, 100.7
     - 54.8, 54.3
   * - hcheck pattern, phases over one and two periods
     - 240, not 240
     - 240, 204
     - 240, 204
     - 240, 204
     - 240, 204
   * - bands f_low (MHz)
     - ≤ 250
     - 206.5
     - 167.4
     - 231.4
     - 147.0
   * - bands f_high (MHz)
     - ≥ 500
     - 501.7
     - **443.6**
     - **481.3**
     - **433.3**
   * - bands overlap (%)
     - ≥ 10
     - 50.2
     - 71.4
     - 45.6
     - 67.4
   * - spacing DNL of the matrix alone (LSB)
     - ≤ 0.5
     - 0.086
     - 0.089
     - 0.094
     - 0.079

The receiver, divider, harmonic check and the matrix's own spacing work at
every crossing, the dac stays monotonic and the detector decides with the
right sense. The phases and ripple benches were not run at the crossings.

The sign-off corners were run for comparison with ``signoff sim
signoff/tidal_taps.toml BENCH --corner C``, the dac and dcell benches in
runs of this round and the others at commit ea3d8be. At ss the dac gives
361.9 µA at code 0, vcp at 0.198 V, supply slopes of -0.27 and -0.55 and
18.0 ns of settling, and at ff 377.9 µA. The dcell chain at ss gives a
59.1% overlap and a supply sensitivity of -0.077 ps/mV, the pd bench at ss
a largest trim step of 3.73 ps and a flip point of 46.75 ps, and the interp
bench at tt an A to B ratio of 1.196 with rows at 0.245, 0.635 and 0.962.

Locked range points
-------------------

The rows range_high_hot, band_overlap_hot, range_high_cold and
band_overlap_cold judge the bands bench at each process corner's own supply
and passives with the temperature moved to the other end, and the row
range_low_fast_cold judges f_low at ff with -40 °C and 1.14 V. The figures
come from ``signoff sim signoff/tidal_taps.toml bands --corner ff`` and
``--corner ss`` runs of this round, on the extracted matrix.

.. list-table::
   :header-rows: 1

   * - Point
     - f_low
     - f_high (≥ 500 MHz)
     - Overlap (≥ 10%)
   * - ff, 1.26 V, 125 °C, bcs
     - 141.7 MHz
     - **404.3 MHz**
     - 74.6%
   * - ss, 1.14 V, -40 °C, wcs
     - 206.5 MHz
     - 501.7 MHz
     - 50.2%
   * - ff, 1.14 V, -40 °C, bcs
     - 240.3 MHz (≤ 250)
     - 573.2 MHz
     - 64.8%

Misses and their causes
-----------------------

f_high at every crossing
   Band 0 at code 8 falls short of 500 MHz at three of the four crossings
   and at the hot locked point, and reaches 501.7 MHz at ss_cold. The dac's
   reference currents are set by rppd resistors, so the cell current
   follows the passives by about 22 to 26% either way (361.9 µA at ss
   against 441.4 µA at ss_bcs, and 377.9 µA at ff against 280.6 µA at
   ff_wcs). Fast silicon also slows as the supply rises. At ff and 125 °C
   the line gives 443.6 MHz at 1.14 V and 404.3 MHz at 1.26 V, and the dcell
   chain's delay rises with supply at ff (+0.252 and +0.475 ps/mV at ff_hot
   and ff_wcs) while it falls at ss.
   The supply feed-forward therefore takes more current than the cells'
   own supply gain returns on fast silicon. At ss_cold the line is faster
   than the 428.3 MHz of ss because the reference rises as the temperature
   falls. At ss itself the extracted wiring of the matrix sets the limit, as
   the pending row range_high records.

dac supply slope at ss_bcs
   The diode currents rise with supply at ss_bcs (+1.51 and +0.86), and the
   pmos one at ss_cold is flat (+0.03), where they fall at every other
   point, and vcp sits at 0.136 V at code 0 at ss_bcs. The dcell chain's
   delay falls by 0.253 ps/mV there against 0.077 at ss, so the feed-forward
   adds to the supply sensitivity instead of cancelling it. The ripple bench
   was not run to show the jitter.

pd trim step at ss_cold
   The largest step is 4.11 ps against 4 (3.37 ps mean). At ss the same
   bench gives 3.73 ps, so the step grows by about 10% from 125 to -40 °C on
   the same process and passives. The cause was not traced further.

pd flip point at ss_bcs
   The pd bench first bisected the flip point within ±64 ps. At ss_bcs it
   lies outside, so the bench printed its window's edge (63.75 ps) and
   derived the trim range and trim code from it without failing. The bench
   now bisects within ±192 ps and stops with an error when the flip point
   reaches the window's edge. Rerun at ss_bcs (``make crossing-ss_bcs-pd``
   on the working tree of commit 3e0e1a7) it puts the flip point at
   81.2 ps at code 32 and at -9.6 ps at code 0, so the trim cancels it only
   about four codes from its end, and the delay table's nearest code is 0
   (7 ps off). The flip point moves from 46.75 ps at ss to 81.2 ps with the
   passives alone, so the fixed data delay does not track the clock path
   across passive corners, and the trim has almost no margin left there.
   At tt the widened bench reads 20.44 ps and a largest step of 2.744 ps,
   as before.

dcell at ff_hot and ff_wcs
   The bench times t4 from t1's own edge. At ff_hot in band 6 at code 55 the
   rising wave takes 766 ps a cell and the falling wave 557 ps, so the 1 ns
   high phase of the bench's clock shrinks to 0.36 ns at t4, and in band 7
   at code 55 it vanishes before t4; ff_wcs behaves alike. The bench prints
   no band figures there. At code 55 the pmos and nmos bias currents part
   on fast silicon. Those points lock below 250 MHz (band 6 code 55 spans
   about 5.3 ns at ff_hot, 189 MHz), and no bench yet times the duty at the
   taps over the range. The bands bench gives the overlap at both on the
   extracted matrix.

interp row inputs
   The row inputs are not a quarter cell apart at any crossing, and the
   interp bench shows the same pattern at tt, so this is the interpolator
   itself rather than a crossing. At ff_hot, ss_bcs and ff_wcs the line
   cannot reach a 2 ns span, and the bench settles at band 0 code 0 with D
   above T/8 (273, 253 and 280 ps).

Reported only
   The obuf edge is 90 to 101 ps at the ss crossings, against a budget of
   80 ps that applies at tt. The dac draws 0.70 to 1.13 mW at the
   crossings, and 0.88 and 0.95 mW at ss and ff, against its 0.8 mW share
   of the power at tt.
