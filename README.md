# tidal-taps

tidal-taps is a 32-phase delay-locked loop in IHP SG13G2 for the receive clock
of a four-lane serial receiver. It takes a 250 to 500 MHz forwarded clock and
gives the phase-picking CDR of every lane 32 evenly spaced phases, 62.5 ps
apart at 500 MHz. The core is a two-dimensional delay matrix of
current-starved cells, four rows a quarter cell apart and eight columns of
T/8, whose crossing errors are averaged by an rppd resistor chain. A
sense-amplifier bang-bang detector compares phase 0 with the tap one period
later, and SystemVerilog logic steers a 6-bit bias DAC and eight capacitor
bands until that tap lies exactly one period behind. It runs from 1.2 V ±5%
over -40 to 125 °C.

```
clk_in -50R-> rx --clk_rx--> interp --rin[3:0]--> matrix 4 x 10 --t[39:0]--> obuf x 40 --> phase[31:0] --> lanes
                 |                                  ^   ^                     |    |                      |
                 +--> div8 --clk_div--+             |   |          phase 0 ---+    +-- fb (tap 0,9)       +--> hcheck
                                      v             |   |                     v    v                              |
                  logic (clk_div) --code, band--> dac --vcp, vcn          pd <-- swap, trim                       |
                    ^     ^                                                   |                                   |
                    |     +------------------------------ dec ----------------+                                   |
                    +------------------------------------------------ pattern[7:0] -------------------------------+
```

## Results

The matrix is drawn, and every bench that holds it simulates its extracted
netlist. Everything else is simulated from the schematics. All figures are
from transistor simulations at 500 MHz unless the row says otherwise.
"Sign-off run" is `.ci/run` in a fresh clone of commit c5eaef7, whose
configurations ended PASS (matrix) and OPEN (loop, every failed row on the
pending list). Model figures come from the edge model fitted at run time to
that corner's transistor benches on the extracted matrix.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest lock frequency, band 7 code 55 | ≤ 250 MHz | 229.1 | 191.2 | 243.7 | bands bench, extracted, sign-off run | met |
| Highest lock frequency, band 0 code 8 | ≥ 500 MHz | 508.1 | 425.0 | 539.3 | bands bench, extracted, sign-off run | pending (ss) |
| Least band overlap | ≥ 10 % | 44.8 | 31.6 | 55.5 | bands bench, extracted, sign-off run | met |
| Failed starts of 1536 presets and the band-edge auto starts | 0 | 0 | 515 | 0 | model bench, extracted, sign-off run | pending (ss) |
| Lock time from reset, worst case | ≤ 4,000 cycles | 2204 | none | 2324 | model bench, extracted, sign-off run | pending (ss) |
| Random jitter at the last tap (estimate) | ≤ 3 ps rms | 0.63 | 0.67 | 0.92 | model bench, extracted, sign-off run | met |
| Phase DNL / INL, nominal | ≤ 0.5 / 1.0 LSB | 0.250 / 0.245 | no lock | 0.216 / 0.204 | phases bench, extracted, sign-off run | pending (ss) |
| Phase DNL / INL, 16 mismatch samples, worst | ≤ 0.5 / 1.0 LSB | | no lock | | phases bench, extracted, sign-off run | pending (ss) |
| Supply-ripple jitter, 20 mV pp at 10 MHz | ≤ 25 ps pp | 36.4 | no lock | 8.9 | ripple bench, extracted, sign-off run | pending |
| Closed loop locks | locked | 1 | no lock | 1 | loop bench, both parts, extracted, sign-off run | met at tt, pending (ss) |
| Static phase error after trim | ≤ 16 ps | 2.3 | no lock | 4.2 | loop bench, transistor part, extracted, sign-off run | pending (ss) |
| Model against transistors, slew | ≤ 20 % | 0.43 | no lock | 4.49 | loop bench, transistor part and model, extracted, sign-off run | pending (ss) |
| Power over the dither in lock | ≤ 12 mW | 12.69 | no lock | 14.07 | loop bench, transistor part, extracted, sign-off run | pending |
| Phase DNL of the matrix alone, span 2 ns | ≤ 0.5 LSB | 0.086 | 0.077 | 0.092 | spacing bench, extracted, matrix configuration | met |
| Logic bench failures / cases | 0 / ≥ 10 | 0 / 29 | | | logic bench (no corner) | met |
| Outputs unknown after reset | 0 | 0 | | | reset test in Icarus | met |

Once extracted, the line no longer reaches 500 MHz at ss. Every tap carries
about 38 fF of wiring with its matching comb and every mid node about 21 fF,
against 10 fF of schematic estimates, and the off band plates load band 0.
The dac's reference now falls with temperature and its pmos units carry 9/7
of the nmos unit current, which lifts tt and ff over 500 MHz, but the vcp
sinks have no headroom left at ss (doc/failures.rst). Every 500 MHz bench
therefore finds no lock point at ss, and those rows stand in
`signoff/pending` together with the range row. The same wiring raises the
loop's power at tt to 12.69 mW. Before the matrix was drawn, every row but
the ripple row was met on the schematic (sign-off run of commit 1426273).
The logic's OpenROAD flow and the C bring-up code are not built yet.

The loop bench judges lock by the specification's two runs. The settling
part keeps the pd and the dac on transistors with the logic in d_cosim and
replaces only the line and div8 by stand-ins fitted at the corner. It starts
four codes below lock with mid-range trim, runs the trim loop on the
transistor detector and must hold lock with the lock flag raised. The
transistor part runs the whole deck from the trim that the settling part
ended with, at the preset's operating point, until decisions of both signs
have each moved the code the right way exactly three clk_div edges later,
followed by a whole dither cycle that stays within four codes of the code
where the decisions change sign.

![lock transient at ss](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

The lock transient is made by `make plots` (doc/plots.py) from a loop bench
run folder at ss, and the tuning curves by `make tuning` (doc/tuning.py).
Both were made on the schematic matrix in the previous round and are not
yet redrawn from the extracted one.

Block figures from their own benches (schematic):

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| dcell | share of the delay that follows the bias, band 0 | 69 % | 55 % | 81 % |
| model fit | largest code step at a lock point, share of T | 1/138 | 1/166 | 1/118 |
| dcell | code 63 to code 0 delay ratio, band 0 | 1.41 | 1.31 | 1.49 |
| dac | settling after a one-code step (ns) | 14.0 | 15.8 | 12.4 |
| drawn unit | extracted to schematic delay ratio, band 0 code 8 | 1.157 | 1.180 | 1.127 |
| pd | trim step, worst (ps) | 2.74 | 3.73 | 2.00 |
| pd | trim range below / above code 32 (ps) | 89.6 / 73.3 | 120.3 / 93.6 | 65.5 / 56.9 |
| pd | aperture offset at code 32, swap 0 (ps) | 20.3 | 46.8 | 7.3 |

The dcell and dac figures come from their benches on the cell and the first
supply feed-forward of the previous round, the drawn unit's ratio from `make
cell-ratio` on the first drawn unit, and the pd figures from the pd bench
rerun at every corner. The rx, div8, obuf and hcheck figures of the first
landing were made with the first-cut cell and are not repeated here.

## Layout

The delay matrix is the one drawn block. `layout/matrix.py` draws one unit
(a dcell, its tap wiring and its chain resistor, 39.74 x 25 um), arrays it
4 x 10 with a column of four dummy cells, strings the 39 rppd resistors up
each column and wraps each column head to the next column's row-0 tap. Every
tap without a wrap carries a matching comb, so all 40 taps see the same
wiring within 0.9%. The matrix is 457.0 x 124.0 um (56,668 um2), clean in
DRC and LVS, and its own configuration, `signoff/matrix.toml`, judges the
phase spacing of the matrix alone on the extracted netlist.

| Figure (extracted, `spacing` bench, matrix alone, span of tap (0, 9) 2 ns) | tt | ss | ff |
|---|---|---|---|
| DNL of the 32 phase taps (LSB = span / 32, at most 0.5) | 0.086 | 0.077 | 0.092 |
| INL (LSB) | 0.133 | 0.115 | 0.159 |

These come from `spacing` bench runs of this round on the final layout.
The run of `signoff run signoff/matrix.toml` of this round read the same
DNL (0.0772 to 0.0917 LSB) and passed DRC, LVS, its row and its layout
fault.

![drawn matrix](doc/layout_matrix.png)

![drawn unit](doc/layout_unit.png)

The PNGs are written by `make layout-png` (`layout/png.py`).

Every figure names the run that made it and whether it comes from the
schematic, an extracted layout or the model. Rows that are not met yet, and
every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

## Use

Two commands do all set-up on a fresh machine and then run:

| Command | What it does |
|---|---|
| `make setup loop` | installs what the project uses, then runs the closed loop at the typical corner and prints lock, power and the transistor slew |
| `make setup test` | installs, builds the logic and the layout, runs the project's own tests and then `signoff run` on `signoff/matrix.toml` and `signoff/tidal_taps.toml`, and prints the pending list (the command that `.ci/run` calls) |

A single bench runs at one corner with `make BENCH CORNER=ss` (for example
`make dcell CORNER=ff`). `make loop CORNER=ss` runs the loop at another
corner.

The project needs the `signoff` command, which judges every row of the
specification at the typical, slow and fast corners. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list. ngspice 45 with OpenVAF's PSP
models of the kit, Verilator, Icarus Verilog, Yosys, KLayout with its Python module, Magic and the IHP SG13G2 kit
under `$PDK_ROOT` come with the machine and are checked by `scripts/setup.sh`,
which installs numpy, pytest and cocotb from PyPI.

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | ngspice decks of each block and the specification benches, and the loop bench script |
| `rtl/` | the logic in SystemVerilog |
| `cosim/` | build of the logic for ngspice's d_cosim |
| `measure/` | waveform measurements used by the benches |
| `model/` | the edge-by-edge model of the loop, its fits and its cocotb harness |
| `layout/` | the klayout.db script of the drawn matrix, its checks and the finger-merging tool for its extracted netlist |
| `tests/` | the project's own tests, logic testbenches, hand-made inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations of the loop and of the drawn matrix, their locked limits and the pending list |
| `doc/` | design review, CPU table, design failures, crossings, plots and their generators |
