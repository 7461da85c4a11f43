# tidal-taps

tidal-taps is a 32-phase delay-locked loop in IHP SG13G2 for the receive clock
of a four-lane serial receiver. It takes a 250 to 500 MHz forwarded clock and
gives the phase-picking CDR of every lane 32 evenly spaced phases, 62.5 ps
apart at 500 MHz. The core is a two-dimensional delay matrix of
current-starved cells, four rows a quarter cell apart and eight columns of
T/8, whose crossing errors are averaged by an rppd resistor chain. A
sense-amplifier bang-bang detector compares phase 0 with the tap one period
later, and SystemVerilog logic steers a 6-bit bias DAC and eight capacitor
bands until that tap lies exactly one period behind, with band search,
offset trim, lock and loss-of-lock detection and an APB register block. It
runs from 1.2 V ±5% over -40 to 125 °C. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

```
clk_in -50R-> rx --clk_rx--> interp --rin[3:0]--> matrix 4 x 10 --t[39:0]--> obuf x 40 --> phase[31:0] --> lanes
                 |                                  ^   ^                     |    |                      |
                 +--> div8 --clk_div--+             |   |          phase 0 ---+    +-- fb (tap 0,9)       +--> hcheck
                                      v             |   |                     v    v                              |
       APB <--> logic (pclk | clk_div) --code, band--> dac --vcp, vcn     pd <-- swap, trim                       |
                    ^     ^                                                   |                                   |
                    |     +------------------------------ dec ----------------+                                   |
                    +------------------------------------------------ pattern[7:0] -------------------------------+
```

## Results

Every figure below is from the sign-off run of this round, `.ci/run` in a
fresh clone of commit 9dd14a5 with an empty HOME, unless the row names
another run. The matrix is drawn, and every bench that holds it simulates
its extracted netlist (marked extracted). The other analog blocks are
simulated from their schematics with estimated wire loads. Model figures
come from the edge model fitted at run time to that corner's transistor
benches. All analog figures are at 500 MHz unless the row says otherwise.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest lock frequency, band 7 code 55 | ≤ 250 MHz | 203.8 | 172.2 | 213.6 | bands bench, extracted | met |
| Highest lock frequency, band 0 code 8 | ≥ 500 MHz | 514.9 | 428.3 | 548.9 | bands bench, extracted | pending (ss, and 125 °C on every process) |
| Least band overlap | ≥ 10 % | 62.2 | 54.0 | 69.1 | bands bench, extracted | met |
| Highest lock frequency, ff at 125 °C and 1.26 V | ≥ 500 MHz | | | 404.3 | bands bench, extracted | pending |
| Least band overlap, ff at 125 °C and 1.26 V | ≥ 10 % | | | 74.6 | bands bench, extracted | met |
| Highest lock frequency, ss at -40 °C and 1.14 V | ≥ 500 MHz | | 501.7 | | bands bench, extracted | met |
| Least band overlap, ss at -40 °C and 1.14 V | ≥ 10 % | | 50.2 | | bands bench, extracted | met |
| Lowest lock frequency, ff at -40 °C and 1.14 V | ≤ 250 MHz | | | 240.3 | bands bench, extracted | met |
| Failed starts of 1536 presets and the band-edge auto starts | 0 | 0 | 515 | 0 | model bench, extracted | pending (ss) |
| Lock time from reset, worst case | ≤ 4,000 cycles | 1868 | no lock | 1932 | model bench, extracted | pending (ss) |
| Random jitter at the last tap (estimate) | ≤ 3 ps rms | 0.59 | 0.62 | 0.93 | model bench, extracted | met |
| Phase DNL / INL, nominal | ≤ 0.5 / 1.0 LSB | 0.254 / 0.254 | no lock | 0.220 / 0.216 | phases bench, extracted | pending (ss) |
| Phase DNL / INL, 16 mismatch samples, worst | ≤ 0.5 / 1.0 LSB | | no lock | | phases bench, extracted | pending (ss) |
| Supply-ripple jitter, 20 mV pp at 10 MHz | ≤ 25 ps pp | 35.6 | no lock | 8.2 | ripple bench, extracted | pending |
| Closed loop locks | locked | 1 | no lock | 1 | loop bench, both parts, extracted | met at tt, pending (ss) |
| Static phase error after trim | ≤ 16 ps | 2.2 | no lock | 5.0 | loop bench, transistor part, extracted | pending (ss) |
| Model against transistors, slew | ≤ 20 % | 3.25 | no lock | 5.44 | loop bench, transistor part and model, extracted | pending (ss) |
| Power in lock, analog deck | ≤ 12 mW | 12.73 | | | loop bench, transistor part, extracted | pending |
| Logic bench failures / cases | 0 / ≥ 10 | 0 / 43 | | | logic bench (RTL and model, no corner) | met |
| Outputs unknown after reset | 0 | 0 | | | reset test in Icarus | met |
| Routing violations of the logic | 0 | 0 | | | flow bench (stock OpenROAD flow) | met |
| Setup / hold slack of the logic, slow corner, 5% derate | ≥ 0 ns | 2.438 / 0.249 | | | flow bench | met |
| Setup / hold slack of the logic, fast corner, 5% derate | ≥ 0 ns | 6.029 / 0.098 | | | flow bench | met |
| Bring-up code failures / cases | 0 / ≥ 6 | 0 / 14 | | | bringup bench (C code, RTL and model, no corner) | met |
| Phase DNL of the matrix alone, span 2 ns | ≤ 0.5 LSB | 0.086 | 0.077 | 0.092 | spacing bench, extracted, matrix configuration | met |

The logic rows and the bring-up rows have one column because they simulate
no analog corner. The flow times its own slow and fast Liberty corners.

Once extracted, the line no longer reaches 500 MHz at ss. Every tap carries
about 38 fF of wiring with its matching comb and every mid node about 21 fF,
against 10 fF of schematic estimates, and the off band plates load band 0.
The dac's reference also slows every process when hot, and fast silicon at
125 °C and 1.26 V is the slowest point found (404.3 MHz); tt and ss reach
only 424.5 and 437.3 MHz there (bands bench runs outside CI), so 500 MHz is
out of reach when hot on every process. Every 500 MHz bench therefore
finds no lock point at ss, none exists at 125 °C on any process, and those
rows stand in `signoff/pending` with the range rows. The same wiring raises
the analog deck's power at tt to 12.73 mW, of which the matrix takes 6.16 mW against
its 3.5 mW line (the loop bench prints every block's own supply beside
power_mw). power_mw is the analog deck alone: the
logic in d_cosim draws nothing there, and the flow's power report gives the
routed logic 7.07 mW at the typical corner with OpenSTA's default activity,
far over its 0.3 mW line in the power split (pending `logic_power`).

The whole transistor loop with the logic in d_cosim was run once to a held
lock at tt (`make loop-full CORNER=tt`, outside CI). From a preset four
codes below lock it met the lock rule, trimmed the detector offset, took
gain shift 2 at update 68 and held the lock flag from update 85 through
update 100 (810 reference cycles), with +4.4 ps of mean error at tap (0, 9)
and 12.69 mW (extracted matrix, run and CPU time in
[doc/cpu.rst](doc/cpu.rst)). That run was made on commit ea3d8be and has not
been repeated with this round's logic, band-step rule, loop deck and dac.

![lock transient at tt, whole transistor loop](doc/lock_transient.png)

![tuning curves from the model bench fits on the extracted matrix](doc/tuning_curves.png)

The lock transient is drawn by `make plot-lock` from the `make loop-full`
run folder, the tuning curves by `make tuning` from model bench runs of
this round on the extracted matrix (`make model-runs`), and the jitter by
source in the datasheet by `make plot-jitter` from the same model runs.

Each block's shortest bench was run once at the crossings of the
specification's ranges (slow and cold, fast and hot at low supply, and the
passives against the transistors); the dcell, dac and bands benches ran
there again with the present dac. The range misses 500 MHz at three of the
four crossings and reaches 501.7 MHz slow and cold, and the other misses
are listed in
[doc/crossings.rst](doc/crossings.rst) and in `signoff/pending`.

## Use

Two commands do all set-up on a fresh machine and then run:

| Command | What it does |
|---|---|
| `make setup loop` | installs what the project uses, then runs the closed loop at the typical corner and prints lock, power and the transistor slew |
| `make setup test` | installs, builds the logic and the layout, runs the project's own tests and then `signoff run` on `signoff/matrix.toml` and `signoff/tidal_taps.toml`, and prints the pending list (the command that `.ci/run` calls) |

A single bench runs at one corner with `make BENCH CORNER=ss` (for example
`make dcell CORNER=ff`), and `make loop CORNER=ss` runs the loop at another
corner. `make flow` takes the logic through the stock OpenROAD flow,
`make bringup` runs the C bring-up code under cocotb, `make loop-full`
runs the whole transistor loop to a held lock (about 2.6 hours on one
core), and `make -k crossings` runs every block bench at the crossings.

The project needs the `signoff` command, which judges every row of the
specification at the typical, slow and fast corners. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which CI
prints. ngspice 45 with OpenVAF's PSP models of the kit, Verilator, Icarus
Verilog, Yosys, OpenROAD with its flow scripts, KLayout with its Python
module, Magic, gcc and the IHP SG13G2 kit under `$PDK_ROOT` come with the
machine and are checked by `scripts/setup.sh`, which installs numpy,
pytest, cocotb, matplotlib and docutils from PyPI and gcc from Debian.

## Documents

| Document | Contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | pins, operation, register map, bring-up sequence, every row at tt, ss and ff, area and power by block, plots |
| [doc/design_review.rst](doc/design_review.rst) | the findings of the design reviews with their fixes and the tests that cover them |
| [doc/failures.rst](doc/failures.rst) | design failures met on the way, with cause and fix |
| [doc/crossings.rst](doc/crossings.rst) | every block bench at the crossings of the specification's ranges |
| [doc/cpu.rst](doc/cpu.rst) | CPU time of every bench and of the whole sign-off run |

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | ngspice decks of each block and the specification benches, the loop, model, bringup and crossing configurations |
| `rtl/` | the logic in SystemVerilog and its register description |
| `flow/` | the logic through the stock OpenROAD flow, its constraints and report reader |
| `firmware/` | the C bring-up code, its access layer and the generated register header |
| `cosim/` | build of the logic for ngspice's d_cosim |
| `measure/` | waveform measurements used by the benches |
| `model/` | the edge-by-edge model of the loop, its fits and its cocotb harnesses |
| `layout/` | the klayout.db script of the drawn matrix, its checks and the finger-merging tool for its extracted netlist |
| `tests/` | the project's own tests, logic testbenches, hand-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the loop and of the drawn matrix, their locked limits and the pending list |
| `doc/` | datasheet, design review, CPU table, design failures, crossings, plots and their generators |
