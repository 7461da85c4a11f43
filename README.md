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

All figures are from transistor simulations of the schematics (no layout
yet) at 500 MHz unless the row says otherwise. "sign-off run" is `signoff run
signoff/tidal_taps.toml` of this landing (the run that CI repeats); the block
figures come from each block's own bench at the named corner.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| Lowest lock frequency | ≤ 250 MHz | 150.7 | 152.2 | 159.9 | bands bench, sign-off run | met |
| Highest lock frequency | ≥ 500 MHz | 559.1 | 532.7 | 593.2 | bands bench, sign-off run | met |
| Least band overlap | ≥ 10 % | 55.9 | 42.1 | 62.4 | bands bench, sign-off run | met |
| Closed loop locks at 500 MHz | locked | 1 | 1 | 1 | loop bench, two-run substitute (see below), sign-off run | met |
| Power, near lock | ≤ 12 mW | 7.36 | 6.89 | 8.04 | loop bench, transistor run, last 4 updates; the row holds at tt | met |
| Static phase error after trim | ≤ 16 ps | | | | trim loop not built | pending |
| Phase DNL / INL, mismatch, ss | ≤ 0.5 / 1.0 LSB | | | | phases bench not built | pending |
| Supply-ripple jitter | ≤ 25 ps pp | | | | ripple bench not built | pending |
| Random jitter (estimate) | ≤ 3 ps rms | | | | model not built | pending |
| Lock time, start cases | ≤ 4,000 cycles, 0 failures | | | | model not built | pending |
| Outputs unknown after reset | 0 | 0 | | | reset test in Icarus | met |

The loop bench judges lock by the specification's two runs, because the whole
transistor loop to a held lock would take about 87 minutes a corner
(doc/cpu.rst). The transistor run holds every block on transistors with the
logic in d_cosim. It starts from a preset code below lock and runs 64
reference cycles after the preset loads. At every corner it shows 8 reference
cycles in every update and the code rising from the preset while the error of
tap (0, 9) falls, by 10.8 ps an update at tt (codes 15 to 21), 7.5 ps at ss
(12 to 18) and 13.4 ps at ff (21 to 27). The settling run closes the same
logic around a delay line and bias fitted to the transistors at the same
corner, declares lock 20 updates after reset at every corner, and holds it
with the code dithering by one code. Its line comes from span runs with a
40 ps step limit, whose timing error is about one code step (doc/cpu.rst).

![lock transient at tt](doc/lock_transient.png)

The plot is made by `make plots` (doc/plots.py, which needs matplotlib) from
the tt folder of the sign-off run.

Block figures from their own benches (schematic):

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| dcell | delay at band 0, code 0 / band 7, code 63 (ps) | 191.6 / 807.2 | 200.3 / 795.1 | 182.5 / 760.9 |
| dcell | code 63 to code 0 delay ratio, least over bands | 1.58 | 1.43 | 1.67 |
| dac | settling after a one-code step (ns), power (uW) | 12.4, 393 | 14.5, 449 | 10.9, 388 |
| interp | A-to-B delay over D | 1.023 | 1.009 | not run |
| taps | nominal DNL / INL (LSB), no mismatch | 0.075 / 0.103 | 0.136 / 0.132 | 0.084 / 0.094 |
| pd | trim step, worst (ps) | 2.74 | 3.73 | 2.00 |
| pd | trim range below / above code 32 (ps) | 89.6 / 73.3 | 120.3 / 93.6 | 65.5 / 56.9 |
| pd | aperture offset at code 32, swap 0 (ps) | 20.3 | 46.8 | 7.3 |
| rx | duty error at 500 MHz (%) | 0.02 | 0.06 | 0.04 |
| div8 | division ratio at 250 and 500 MHz | 8 | 8 | 8 |
| obuf | 20 to 80 % edge at the lane inputs (ps) | 73.9 | 101.6 | 54.6 |
| hcheck | pattern at one and two periods | 240, 204 | 240, 204 | 240, 204 |

The pd figures at ss and ff come from the previous version of the pd deck,
which differed from the kept one in the load on one flip-flop pin.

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
