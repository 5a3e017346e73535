# Anchron

Anchron is a 6-bit output-edge deskew cell for the 3.3 V octal-SPI and PWM pins of a microcontroller on IHP SG13G2. It delays each edge of one core signal by a code and drives it onto a pad with 5 pF of load. The upper three code bits pick one of eight taps of a coarse line, and the lower three set how many stages of a Vernier fine line use their slow cell, so each fine code adds Tslow minus Tfast. The coarse and fine lines are built from the same tristate-inverter stage, so eight fine steps track one coarse step over corners. For self-test a NAND closes both lines into a ring, whose period at fine codes 0 and 7 gives the step.

```
        50 ohm              pin_en   ring_en
 in ──/\/\──►[inbuf]──►[select: 3 x NAND2]◄─────────────────────┐ fine_out
                                  │                              │
                       [splitter: TG to A, inverter to B]        │
                                  ▼                              │
        [coarse line: antiphase chains A and B, cross-coupled,   │
         five head stages, taps t0..t7 in phase]                 │
                                  ▼                              │
        c5..c3 ─►[tap mux: eight tristate taps, output buffer]   │
        c2..c0 ─►[fine line: 8 x (fast || slow), thermometer] ───┤
                                  ▼                              └─► ring_clk ─► divide-by-4
        park_b ─►[level shifter: NAND2, cross-coupled sg13_hv]
                                  ▼
                 [break-before-make driver, sg13_hv] ──► pad (5 pF)
```

## Results

The figures below come from one `signoff run signoff/anchron.toml` over the four corners of the locked limits (the ring at ff_cold from the clean-clone `.ci/run`; cells left blank had not finished when this page was written). In that run the pin and idle benches found no operating point at ss_cold, so their rows have no value there and stand in `signoff/pending`, with the fine line and its decoder simulated from their extracted layout and every other block from its schematic, with estimated wire loads and junction areas. The sweep row is its `sweep` bench at tt. The two model rows are newer: the model error comes from `signoff sim signoff/anchron.toml sweep --corner tt` and the model's INL from `signoff sim signoff/anchron.toml model` at the four corners, on the same design with the fine line extracted. Margins are the distance to the limit at the worst corner.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | margin |
|---|---|---|---|---|---|---|
| pad edges missed at 200 MHz, codes 0, 7, 56, 63 | 0 | 0 | 0 | no value | 0 | open at ss_cold |
| fine step (ps) | 1.5 to 12 | 6.53 | 10.63 | 10.97 | 4.21 | 1.03 ps (ss_cold) |
| worst fine DNL, 20 mismatch samples (LSB) | 0.6 | 0.52 | 0.59 | 0.61 | 0.43 | missed by 0.008 (ss_cold, 1 of 80 runs) |
| boundary step, smallest (LSB) | at least 0.2 | 1.08 | 0.74 | 0.42 | 1.42 | 0.22 LSB (ss_cold) |
| boundary step, largest (LSB) | at most 1.8 | 1.41 | 1.10 | 0.70 | 1.79 | 0.014 LSB (ff_cold) |
| largest A-to-B lag at t0 and t1 (LSB) | | 1.00 | 0.90 | 0.69 | 1.25 | |
| rise minus fall at the pad, worst code (ps) | 80 | 13.2 | 41.0 | no value | 29.2 | 39.0 ps (ss_hot); open at ss_cold |
| core power at 200 MHz (mW) | 0.6 at tt | 0.552 | 0.426 | | 0.715 | 0.048 mW (tt) |
| I/O power at 200 MHz, 5 pF (mW) | reported | 15.6 | 12.7 | | 18.9 | |
| ring period P0 (ns) | | 3.59 | 5.78 | 5.80 | 2.35 | |
| ring period P7 (ns) | | 3.68 | 5.93 | 5.96 | 2.41 | |
| ring step against direct step (%) | 5 | 0.68 | 0.63 | 0.31 | 0.75 | 4.25 % (ff_cold) |
| ring start (ns) | 10 | 5.4 | 8.7 | 8.7 | 3.5 | 1.3 ns (ss_cold) |
| pad below 90 % through self-test and exit (ns) | 0 | 0 | 0 | 0 | 0 | met |
| first edge after 200 ns idle against a settled edge (LSB) | 0.5 | 0.064 | 0.347 | no value | | 0.15 LSB (ss_hot); open at ss_cold |
| spread of the settled edges (LSB) | 0.1 | 0.000004 | 0.00002 | | | met |
| smallest step of the 64-code sweep (ps) | at least 0 | 6.28 | | | | 6.28 ps |
| model against the transistors, worst code and edge (LSB) | 0.5 at tt | 0.175 | | | | 0.33 LSB (tt) |
| model's INL over 64 codes (LSB, stretch) | 1 | 0.17 | 0.41 | 0.58 | 0.64 | 0.36 LSB (ff_cold) |

The fine step's mismatch sigma is 0.45 ps at tt, 0.86 ps at ss_hot, 0.96 ps at ss_cold and 0.25 ps at ff_cold (stretch limit 0.5 ps). The idle figures come from `signoff sim signoff/anchron.toml idle --corner tt,ss_hot` on the same design. The sweep puts the path from pin to pad at 2.51 ns for code 0 at tt, with a mean step of 6.88 ps over the 63 steps. The fine, boundary and sweep figures are read from settled edges. The idle bench reads the first edge after 200 ns of idle low and high against settled edges, at codes 0 and 56. The real-number model and its fit are described in `doc/model.rst`. Its worst error against the 64-code sweep at tt is 1.2 ps on the falling edge of code 17 (0.175 of the sweep's 6.89 ps mean step), and 0.10 LSB for the mean of both edges. The sweep in that run put the smallest step at 6.18 ps. The fine DNL misses its limit in one run of 80, and stands in `signoff/pending` with its attempts and cause, which CI prints with the rest of the open rows and the parts not yet built.

The self-test logic is synthesisable SystemVerilog in `rtl/`, described in `doc/selftest_logic.rst`. Its `logic` command bench synthesises it and runs a self-checking testbench around the real-number model and a reset test in Icarus. In `signoff sim signoff/anchron.toml logic` it printed 0 failed checks in 45 cases (logic_bench), 0 outputs unknown after reset on the RTL and on the synthesised netlist (logic_reset), and 0.0105 % as the largest error of a reported ring period (counter_report, limit 1 %). Its `flow` command bench takes the logic through the stock ORFS flow to detailed routing, timed at the slow and fast Liberty corners with a 5 % derate. In `signoff sim signoff/anchron.toml flow` it printed 1.643 ns of setup slack, 0.115 ns of hold slack and 0 route violations.

The fine line and its decoder are drawn by `layout/anchron_fine.tcl` (pictured in `doc/anchron_fine_layout.png`, 149.2 by 22.9 um), and every bench simulates the extracted line. Its own configuration, `signoff/anchron_fine.toml`, runs DRC, LVS and extraction and the planted layout fault. Each extracted stage node carries 13.7 fF of wiring, against the 1.6 fF estimate of the first cut, so the line cells were resized for the extracted load (see the design notes). That configuration cannot include the locked limits, because they set the kind to models, so its corners and its fine-step row are copies, and the locked row is judged in `signoff/anchron.toml` on the same extracted line. Its fine-step row stays open there, because the bench wraps the line in blocks that are not drawn.

The crossings of the specification's ranges (sf and fs at -40 C and 125 C, ff at 125 C) are run outside CI by `make crossings` into `doc/crossings.rst`. The table there is from the eight- and seven-finger cells at L = 0.13 um with the fine line's schematic, where every limit was met. A rerun on the final cells was stopped: its idle runs met the idle row (0.04 LSB at sf_cold), but its boundary runs simulated the fine line's schematic, which has lost its wire estimates, so they are void. The crossing configuration now takes the extracted line.

## Running it

The tools come with the machine: ngspice 45, Icarus Verilog 13, Yosys 0.69 with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. Python 3 with numpy and pytest runs the measurement scripts.

| command | what it does |
|---|---|
| `make setup sweep` | installs the Python packages, then runs the whole circuit at tt over the 64 codes and prints delay against code |
| `make setup check` | the test command: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make model CORNER=ss_hot` | the model's block runs and fit at one corner, the model over the 64 codes, and the fitted parameters |
| `make sim BENCH=pin CORNER=ss_hot` | one bench at one corner while designing |
| `make blocks CORNER=tt` | the block benches of each group |
| `make crossings` | the front-end, fine-line, boundary and idle benches at the five crossing corners, outside CI, into `doc/crossings.rst` |
| `make layout` | draws the fine line and decoder into `build/layout/anchron_fine.gds` (`make layout-png` renews the picture in `doc/`) |
| `make idle-long` | the idle bench with a 5 µs idle at tt, outside CI |
| `make logic` | synthesises the self-test logic, then runs its testbench and reset test in Icarus and prints the logic figures |
| `make flow` | runs the self-test logic through the ORFS flow to routing in `build/flow` and prints its slack and route violations |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `anchron` |
| `benches/` | the sign-off decks (fine, boundary, pin, ring, idle), the block decks in `benches/blocks/` and the self-test logic's testbenches in `benches/logic/` |
| `rtl/` | the self-test logic, SystemVerilog |
| `flow/` | the ORFS design files of the self-test logic: configuration, SDC and the flow's hooks |
| `model/` | the real-number model of the cell |
| `anchron/` | measurement scripts: the post scripts of the decks, the sweep command, the logic and flow bench commands and the crossing table |
| `layout/` | the Magic script that draws the fine line and decoder |
| `signoff/` | the locked limits, the configurations and the pending list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes, the crossing table, the self-test logic and the layout picture with its script |

## CI time

Measured with `signoff sim` on this machine, one ngspice thread a run, with the KLU solver. With the fine line extracted each fine run takes about 100 s of CPU, so the mismatch runs dominate.

| bench | runs in CI | CPU time of one run |
|---|---|---|
| fine | 80 (20 mismatch samples at four corners) and 4 nominal | about 100 s, fine line extracted |
| anchron_fine configuration | DRC, LVS, extraction, 4 corners of the fine bench, one fault | 2.9 min wall on three cores |
| boundary | 4, and 4 more under the planted tap fault | about 8 min (ss_cold), fine line extracted |
| pin | 4 | about 2 min |
| ring | 4 | about 5 min (ss_cold) |
| idle | 4, and 4 more under the planted keeper fault | about 7 min |
| sweep | 1 (tt) | 4 processes, about 10 min wall |
| logic | 1, and 1 more under the planted logic fault | 35 s (synthesis, testbench, reset tests), one process |
| flow | 1 | 3.8 min wall, 6.4 min of CPU on two cores (detailed routing 2.5 min) |

The last whole `.ci/run` on a clean clone before these changes took 13.1 minutes on 8 cores. The extracted line, the idle bench and its fault raise that to an estimated 45 to 50 minutes, over the 30 minutes the project aims at. The `minutes` of the sweep is set to 30.
