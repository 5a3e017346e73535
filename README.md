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

Every figure below is from a schematic simulation, with estimated wire loads and junction areas, run before the fine line was drawn. The model is not built. The corner columns come from one `signoff run signoff/anchron.toml` over the four corners of the locked limits, run by `.ci/run` on a clean clone, and the sweep row from its `sweep` bench at tt.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pad edges missed at 200 MHz, codes 0, 7, 56, 63 | 0 | 0 | 0 | 0 | 0 |
| fine step (ps) | 1.5 to 12 | 5.72 | 9.30 | 9.62 | 3.76 |
| worst fine DNL, 20 mismatch samples (LSB) | 0.6 | 0.78 | 0.77 | 0.77 | 0.85 |
| boundary step, smallest (LSB) | at least 0.2 | 2.98 | 2.55 | 2.32 | 3.34 |
| boundary step, largest (LSB) | at most 1.8 | 3.06 | 2.65 | 2.42 | 3.43 |
| largest A-to-B lag at t0 and t1 (ps) | | 1.68 | 3.71 | 4.35 | 1.08 |
| rise minus fall at the pad, worst code (ps) | 80 | 1.6 | 63.3 | 32.9 | 20.4 |
| core power at 200 MHz (mW) | 0.6 at tt | 0.390 | 0.299 | 0.290 | 0.507 |
| I/O power at 200 MHz, 5 pF (mW) | reported | 15.6 | 12.7 | 18.4 | 18.9 |
| ring period P0 (ns) | | 3.20 | 5.07 | 5.16 | 2.13 |
| ring period P7 (ns) | | 3.28 | 5.21 | 5.30 | 2.19 |
| ring step against direct step (%) | 5 | 0.39 | 0.46 | 0.03 | 0.42 |
| ring start (ns) | 10 | 4.8 | 7.6 | 7.7 | 3.2 |
| pad below 90 % through self-test and exit (ns) | 0 | 0 | 0 | 0 | 0 |
| smallest step of the 64-code sweep (ps) | at least 0 | 4.72 | | | |

The fine step's mismatch sigma is 0.50 ps at tt (stretch limit 0.5 ps). The sweep puts the whole path from pin to pad at 2.29 ns for code 0 at tt. The fine, boundary and sweep figures are read from the second period of the input, because the first edges after the operating point still carry its charge on floating inner nodes (see the design notes). The fine DNL and the largest boundary step miss their limits at every corner, and both stand in `signoff/pending` with their causes, which CI prints with the rest of the open rows and the parts not yet built.

The fine line and its decoder are now drawn (`layout/anchron_fine.tcl`, pictured in `doc/anchron_fine_layout.png`, 97.1 by 23.8 um), and every bench simulates the extracted line from here on. Its own configuration, `signoff/anchron_fine.toml`, passes DRC, LVS and extraction. One `signoff run signoff/anchron_fine.toml` puts the fine step on the extracted line at 6.51 ps (tt), 11.00 ps (ss_hot), 11.57 ps (ss_cold) and 4.07 ps (ff_cold). At tt, one `signoff sim signoff/anchron.toml fine --corner tt` on the extracted line gives a worst DNL of 0.45 LSB over 20 samples and a step sigma of 0.28 ps, and the same bench on the schematic, with its wire estimates removed, gives a step of 5.08 ps. Each stage node carries about 8.4 fF of extracted wiring, against the 1.6 fF that was estimated, and this is where the larger step comes from.

## Running it

The tools come with the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. Python 3 with numpy and pytest runs the measurement scripts.

| command | what it does |
|---|---|
| `make setup sweep` | installs the Python packages, then runs the whole circuit at tt over the 64 codes and prints delay against code |
| `make setup check` | the test command: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=pin CORNER=ss_hot` | one bench at one corner while designing |
| `make blocks CORNER=tt` | the block benches of each group |
| `make crossings` | the front-end, fine-line and boundary benches at the five crossing corners, outside CI, into `doc/crossings.rst` |
| `make layout` | draws the fine line and decoder into `build/layout/anchron_fine.gds` (`make layout-png` renews the picture in `doc/`) |
| `make idle-long` | the idle bench with a 5 µs idle at tt, outside CI |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `anchron` |
| `benches/` | the sign-off decks (fine, boundary, pin, ring) and the block decks in `benches/blocks/` |
| `anchron/` | measurement scripts: the post scripts of the decks, the sweep command and the crossing table |
| `benches/` | the sign-off decks (fine, boundary, pin, ring, idle) and the block decks in `benches/blocks/` |
| `anchron/` | measurement scripts: the post scripts of the decks and the sweep command |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | the design review table, the design notes and the table of the crossing corners |
| `anchron/` | measurement scripts: the post scripts of the decks and the sweep command |
| `layout/` | the Magic script that draws the fine line and decoder |
| `signoff/` | the locked limits, the configurations and the pending list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the design notes and the layout picture with its script |

## CI time

Measured with `signoff sim` on this machine, one ngspice thread a run, with the KLU solver.

| bench | runs in CI | CPU time of one run |
|---|---|---|
| fine | 80 (20 mismatch samples at four corners) and 4 nominal | 30 s (tt) on the schematic, 59 s with the line extracted |
| anchron_fine configuration | DRC, LVS, extraction, 4 corners of the fine bench, one fault | 2.0 min wall on two cores |
| boundary | 4 | 5.3 min (ss_cold) |
| pin | 4 | 1.5 min (ss_cold) |
| ring | 4 | 3.6 min (ss_hot) |
| idle | 4 | 7.2 min (tt), 6.9 min (ss_hot) |
| sweep | 1 (tt) | 17.3 min in four processes, 4.5 min wall |

A whole `.ci/run` on a clean clone took 13.1 minutes on 8 cores (100 CPU-minutes), before the fine line was drawn. The extracted line adds about 40 CPU-minutes to the fine bench alone, and the other benches were not timed again. The `minutes` of the sweep is set to 15, three times its measured wall time.
