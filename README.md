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

The figures below come from the clean-clone `.ci/run` of commit a99424c, which holds the circuit as it stands. In every run the fine line and its decoder are simulated from their extracted layout, and every other block from its schematic with estimated wire loads and junction areas. The nominal benches merge the extracted line's parallel fingers into one device each, which gives the same delays at 38 to 54 % less CPU time, and the mismatch benches keep every finger, because each finger draws its own mismatch (design notes, Fingers of the extracted line). The coarse line and tap mux are not drawn in this circuit: each coarse node carries 7.9 fF of estimated wire, scaled from the extracted fine node by finger count, and the tap bus 18 fF. The model rows come from the real-number model fitted in the same run. Margins are the distance to the limit at the worst corner.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | margin |
|---|---|---|---|---|---|---|
| pad edges missed at 200 MHz, codes 0, 7, 56, 63 | 0 | 0 | 0 | 0 | 0 | met |
| fine step, nominal (ps) | 1.5 to 12 | 6.31 | 10.19 | 10.47 | 4.11 | 1.53 ps (ss_cold) |
| worst fine DNL, mean of edges, 20 mismatch samples (LSB) | 0.6 | 0.36 | 0.42 | 0.49 | 0.33 | met on the CI run's samples only (datasheet, Open items) |
| boundary step from in to fine line output, smallest, nominal (LSB) | at least 0.2 | 1.27 | 1.01 | 0.41 | 1.54 | 0.21 LSB (ss_cold) at the fine line's output |
| boundary step from in to fine line output, largest, nominal (LSB) | at most 1.8 | 1.31 | 1.06 | 0.68 | 1.60 | 0.20 LSB (ff_cold) |
| largest A-to-B lag at t0 and t1 (LSB) | | 0.51 | 0.27 | 0.43 | 0.49 | |
| rise minus fall at the pad, worst code (ps) | 80 | 45.4 | 28.0 | 47.9 | 49.7 | 30.3 ps (ff_cold) |
| core power at 200 MHz (mW) | 0.6 at tt | 0.584 | 0.454 | 0.450 | 0.745 | 0.016 mW (tt) |
| I/O power at 200 MHz, 5 pF (mW) | reported | 15.6 | 12.7 | 18.4 | 18.9 | |
| ring period P0 (ns) | | 3.30 | 5.28 | 5.24 | 2.18 | |
| ring period P7 (ns) | | 3.39 | 5.43 | 5.39 | 2.24 | |
| ring step against direct step (%) | 5 | 1.69 | 1.22 | 0.69 | 1.63 | 3.31 % (tt) |
| ring start (ns) | 10 | 4.9 | 7.9 | 7.8 | 3.3 | 2.1 ns (ss_hot) |
| pad below 90 % through self-test and exit (ns) | 0 | 0 | 0 | 0 | 0 | met |
| first edge after 200 ns idle against a settled edge, codes 0, 56, 63 (LSB) | 0.5 | 0.171 | 0.459 | 0.173 | 0.049 | 0.041 LSB (ss_hot) |
| spread of the settled edges (LSB) | 0.1 | 0.000007 | 0.000015 | 0.0000005 | 0.000002 | met |
| co-simulated count against window/(4P) (counts) | 1 | 0.54 | 0.71 | 0.75 | 0.47 | 0.25 counts (ss_cold) |
| co-simulation, pad below 90 % while parked (ns) | 0 | 0 | 0 | 0 | 0 | met |
| co-simulation, failed sequence checks | 0 | 0 | 0 | 0 | 0 | met |
| smallest step of the 64-code sweep (ps) | at least 0 | 6.00 | | | | 6.00 ps |
| model against the transistors, worst code and edge (LSB) | 0.5 at tt | 0.207 | | | | 0.29 LSB |
| model's INL over 64 codes (LSB, stretch) | 1 | 0.11 | 0.16 | 0.51 | 0.29 | 0.49 LSB (ss_cold) |
| fine-step sigma, 20 mismatch samples (ps, stretch) | 0.5 | 0.47 | 0.89 | 1.00 | 0.27 | met at tt, where it is judged |

The core power row covers the delay cell alone. The self-test logic also draws from vdd, on ref_clk in every mode, and is not included.

Every die has its own mismatch, and each pad edge is delayed on its own. The project's own rows therefore hold the fine step and the DNL of each edge alone on every one of the fine bench's 20 samples, and the boundary steps on every one of ten samples of a short boundary bench (codes 0, 7, 8, 15 and 16: the 7 to 8 step and the nominal circuit's smallest step, 15 to 16). Each cell gives the range of the samples, then their mean and sigma.

| figure, every sample | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| fine step (ps) | 1.5 to 12 | 5.64 to 7.84 (6.22, 0.47) | 8.89 to 13.04 (10.04, 0.89) | 9.01 to 13.61 (10.32, 1.00) | 3.74 to 5.00 (4.06, 0.27) |
| fine DNL, mean of edges (LSB) | 0.6 | 0.09 to 0.36 (0.24, 0.08) | 0.12 to 0.42 (0.28, 0.10) | 0.12 to 0.49 (0.31, 0.11) | 0.06 to 0.32 (0.21, 0.07) |
| fine DNL, single edge (LSB) | 0.6 | 0.23 to 0.61 (0.43, 0.11) | 0.23 to 0.70 (0.50, 0.14) | 0.30 to 0.87 (0.57, 0.16) | 0.20 to 0.50 (0.37, 0.09) |
| boundary step from in to fine line output, smallest mean (LSB) | at least 0.2 | 0.29 to 2.08 (1.05, 0.58) | -0.06 to 2.05 (0.81, 0.69) | -0.74 to 1.94 (0.30, 0.82) | 0.61 to 2.12 (1.30, 0.48) |
| boundary step from in to fine line output, largest mean (LSB) | at most 1.8 | 0.40 to 2.52 (1.49, 0.60) | 0.03 to 2.50 (1.27, 0.68) | -0.44 to 2.03 (0.83, 0.75) | 0.82 to 2.64 (1.75, 0.54) |
| boundary step from in to fine line output, smallest single edge (LSB) | at least 0 | -0.12 to 1.62 (0.63, 0.51) | -0.70 to 1.76 (0.44, 0.68) | -1.47 to 1.60 (-0.20, 0.92) | 0.17 to 1.82 (1.02, 0.45) |

The boundary rows are measured from in to the fine line's output. The level shifter and driver add a delay that grows with the fine code and falls back at each boundary, so at the pad every boundary step is smaller than these figures, most at ss_cold (whole-cell runs outside the repository, fine line extracted, 5 pF on the pad).

Five of these rows are unmet and stand in `signoff/pending` with their figures: the fine step exceeds 12 ps on one sample at ss_hot and at ss_cold, the single-edge DNL exceeds 0.6 LSB on 1, 6 and 8 of 20 samples at tt, ss_hot and ss_cold, and the boundary steps leave the window of 0.2 to 1.8 LSB, and go negative for single edges, on some samples at every corner. The design notes (Boundary step under mismatch) give the budget by part with runs that isolate each part, and three recorded attempts. Resizing the tap path cut its share of the 7 to 8 step's sigma at ss_cold from 15.5 to 4.2 ps, and balancing the line cells for each edge made the nominal single-edge steps agree. What remains is the fine line's own mismatch, about 0.6 LSB of boundary sigma at ss_cold, which would need about eleven times the line's input-pair area and so more than the core power row allows. The cure is a calibrated mode (a fine range longer than one coarse step and a per-pin trim table), which is not built.

The specification judges the fine DNL on schematic transistors, and the sign-off configuration on the extracted line. The fine bench's 20 samples at ss_cold with `--schematic` gave a worst DNL of 0.665 LSB (one sample over 0.6) and a worst single-edge DNL of 1.06 LSB, with a nominal step of 7.93 ps, because that schematic carries none of the drawn wire and each multi-finger device draws one sample of the kit's size-independent L and W errors. On the extracted line the CI run's 20 samples stay at 0.49 LSB, but other draws of samples also exceed 0.6 LSB on some dies at ss_cold (20 samples of another draw, run outside the repository with the extracted line loaded as at the top level). This also stands in `signoff/pending`.

The sweep puts the path from pin to pad at 2.37 ns for code 0 at tt, with a mean step of 6.57 ps over the 63 steps, and the model's worst error is 1.36 ps, at code 17. The sweep and the model's pin-mode fit now run at a 10 ps step (see the design notes). The fine, boundary and sweep figures are read from settled edges. The idle bench reads the first edge after 200 ns of idle low and high against settled edges, at codes 0, 56 and 63. The fine-step sigma row is judged at tt, and its figures at the other corners are the standard deviation of the same run's 20 samples there.

The self-test logic is synthesisable SystemVerilog in `rtl/`, described in `doc/selftest_logic.rst`. Its `logic` command bench synthesises it and runs a self-checking testbench around the real-number model and a reset test in Icarus. In the same run it printed 0 failed checks (logic_bench), 0 outputs unknown after reset on the RTL and on the synthesised netlist (logic_reset), and 0.0072 % as the largest error of a reported ring period (counter_report, limit 1 %). Its plausible period range, 1.95 to 6.3 ns, holds the fastest P0 above (2.18 ns at ff_cold) and the slowest P7 below (5.43 ns at ss_hot), and its lower bound stays above a third of the slowest period (1.81 ns). The lower bound was 2.2 ns until the resized line took P0 at ff_cold below it, which a review of the resized cells found. Its `flow` command bench takes the logic through the stock ORFS flow to detailed routing, timed at the slow and fast Liberty corners with a 5 % derate and the ring clock at 2.0 ns, below the fastest ring period: 1.503 ns of setup slack, 0.112 ns of hold slack and 0 route violations. Its `cosim` command bench runs the same RTL in Icarus inside ngspice (d_cosim) around the whole transistor circuit at the four corners, with a reset during a count and then a complete self-test on a 16-cycle window of a 160 MHz ref_clk. In the same run every count lay within 0.76 counts of the window over four ring periods measured in the same run (cosim_count, limit 1), the pad never left 90 % of vddio while parked (cosim_pad_parked) and none of its sequence checks failed (cosim_sequence). The model is described in `doc/model.rst` and the whole cell in `doc/datasheet.rst`.

The fine line and its decoder are drawn by `layout/anchron_fine.tcl` (pictured in `doc/anchron_fine_layout.png`, 149.2 by 23.9 um), and every bench simulates the extracted line. Its own configuration, `signoff/anchron_fine.toml`, runs DRC, LVS and extraction, the fine step of the extracted line alone at the four corners (driven by 40 ps edges and loaded by 30 fF), and the planted layout fault. In the CI run of a99424c it gave a fine step of 6.28 ps at tt, 10.17 at ss_hot, 10.49 at ss_cold and 4.09 at ff_cold for the line alone on its extracted layout, DRC and LVS passed, and the layout fault was caught (SIGNOFF PASS). Each extracted stage node carries 13.7 fF of wiring, against the 1.6 fF estimate of the first cut, so the line cells were resized for the extracted load (see the design notes). That configuration cannot include the locked limits, because they set the kind to models, so its corners and its fine-step row are copies of the locked ones.

Four faults are planted, each a patch applied to a copy, and the CI run of a99424c caught every one: the line cells, the coarse line's dummy cell included, without their keepers (idle_error), tap 4 of the tap mux at one finger against four and six (boundary_step_max; with the earlier two-finger taps, on a patched copy at tt, the model bench moved tap 4's boundary offset from -0.24 to 119.6 ps), a self-test exit that raises park_b before pin_en (logic_bench), and a dropped contact in the fine line's layout (LVS).

The crossings of the specification's ranges (sf and fs at -40 C and 125 C, ff at 125 C with 1.08 V) are run outside CI by `make crossings` into `doc/crossings.rst`, now on the present cells. Every printed crossing figure meets its limit. The idle bench at fs_hot still stops with a time step too small at the instant it switches to its long idle step, so that corner has no idle figure, and it stands in `signoff/pending`.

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
| `make pattern` | PRBS7 through the whole circuit at 2.5 ns per bit, codes 36 and 0 at the four corners, and shorter bits at ss_hot, outside CI, into `doc/pattern.rst` |
| `make settle` | fine and coarse code changes between 200 MHz bursts at ss_hot, at several gaps before the first edge, outside CI, into `doc/settle.rst` |
| `make logic` | synthesises the self-test logic, then runs its testbench and reset test in Icarus and prints the logic figures |
| `make flow` | runs the self-test logic through the ORFS flow to routing in `build/flow` and prints its slack and route violations |
| `make sim BENCH=cosim CORNER=tt` | the self-test logic in Icarus inside ngspice around the whole circuit at one corner |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `anchron` |
| `benches/` | the sign-off decks (fine, boundary, boundary_mc, pin, ring, idle, cosim), the pattern and settle decks outside CI with their configuration `benches/pattern.toml`, the block decks in `benches/blocks/`, the self-test logic's testbenches in `benches/logic/` and the co-simulation's top in `benches/cosim/` |
| `rtl/` | the self-test logic, SystemVerilog |
| `flow/` | the ORFS design files of the self-test logic: configuration, SDC and the flow's hooks |
| `model/` | the real-number model of the cell |
| `anchron/` | measurement scripts: the post scripts of the decks, the command that runs the nominal decks with the fine line's fingers merged, the sweep command, the logic, flow and co-simulation bench commands, the crossing table and the pattern and settle pages |
| `layout/` | the Magic script that draws the fine line and decoder |
| `signoff/` | the locked limits, the configurations and the pending list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots and their script, the design review table, the design notes, the crossing table, the self-test logic and the layout picture with its script |

## CI time

The clean-clone `.ci/run` of commit a99424c, with an empty HOME and no other job on the machine's eight cores, took 62 minutes from start to its last line: 43.5 minutes for the spec rows of `signoff/anchron.toml`, 16.3 minutes for its three planted faults, which sign-off runs side by side on two cores each, and about 1.5 minutes for `signoff/anchron_fine.toml`. The clean-clone run of 599b52f, which changes documents alone, gave the same figures in 74 minutes (55.4 for the spec rows, 16.9 for the faults) on the same machine, whose speed differed between the two runs (the fine bench summed 85 and 119 minutes of run time). Wall time of each run of a99424c, one ngspice thread a run, with the KLU solver (from the run folders' file times):

| bench | runs in CI | wall time | sum of run times |
|---|---|---|---|
| fine | 80 (20 mismatch samples at four corners) and 4 nominal, one transient a run | up to 1.3 min | 85 min |
| boundary_mc | 40 (10 mismatch samples at four corners), one transient a run | up to 2.5 min | 77 min |
| cosim | 4 | up to 18.3 min (ff_cold) | 55 min |
| idle | 4, and 4 more under the planted keeper fault | up to 9.3 min | 37 min, and 32 min under the fault |
| ring | 4 | up to 7.2 min | 27 min |
| boundary | 4, and 4 more under the planted tap fault | up to 6.3 min | 19 min, and 21 min under the fault |
| model | 4, block runs, fit and the model in Icarus | up to 4.0 min | 15 min |
| sweep | 1 (tt), with its own block runs and fit, at a 10 ps step | 10.6 min in five processes (1854 s of CPU) | |
| pin | 4 | up to 1.7 min | 6.5 min |
| flow | 1 | 7.8 min on two cores | |
| logic | 1, and 1 more under the planted logic fault | 1.0 min | |

The nominal benches simulate the fine line with its parallel fingers merged (design notes, Fingers of the extracted line), which cut their CPU time by 38 to 54 % in the runs of that note, and the mismatch benches keep every finger. Before that, the clean-clone run of 6a2f3bd took 94 minutes beside other jobs, and CI stopped the run of 8465b8a, with the same benches, at its limit of 7200 s, in the planted faults. The run is still about twice the 30 minutes that the project aims at. The mismatch runs set most of the CPU, the co-simulation at ff_cold (the fastest ring and so the most edges in its fixed window) is the longest single run, and the keeper fault's four idle runs on two cores set the faults' time. The `minutes` of the sweep is 30 and of the co-simulation 60.
