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

RESULTS_TABLE

Every figure names the run that made it and whether it comes from the
schematic (transistors, no layout yet), a behavioural stand-in fitted to the
transistors, or the model. Rows that are not met yet, and every part of the
specification that is not built yet, are listed in `signoff/pending`, which CI
prints.

## Use

Two commands do all set-up on a fresh machine and then run:

| Command | What it does |
|---|---|
| `make setup loop` | installs what the project uses, then runs the closed loop at the typical corner and prints lock, power and the transistor slew |
| `make setup test` | installs, builds the logic, runs the project's own tests and then `signoff run signoff/tidal_taps.toml`, and prints the pending list (the command that `.ci/run` calls) |

A single bench runs at one corner with `make BENCH CORNER=ss` (for example
`make dcell CORNER=ff`). `make loop CORNER=ss` runs the loop at another
corner.

The project needs the `signoff` command, which judges every row of the
specification at the typical, slow and fast corners. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list. ngspice 45 with OpenVAF's PSP
models of the kit, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit
under `$PDK_ROOT` come with the machine and are checked by `scripts/setup.sh`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | ngspice decks of each block and the specification benches, and the loop bench script |
| `rtl/` | the logic in SystemVerilog |
| `cosim/` | build of the logic for ngspice's d_cosim |
| `measure/` | waveform measurements used by the benches |
| `tests/` | the project's own tests, logic testbenches, hand-made inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, CPU table, design failures |
