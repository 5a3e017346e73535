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

Every figure below is from a schematic simulation (no layout is extracted yet, and the model is not built). Each names the `signoff sim` bench and corner that made it. The tap mux gained its output buffer after these tt runs, so they will move when the benches run again.

| figure | value | limit | run |
|---|---|---|---|
| pad edges missed at 200 MHz, code 63 | 0 | 0 | pin, tt |
| rise minus fall at the pad, code 63 | 24 ps | 80 ps | pin, tt |
| core power at 200 MHz, code 63 | 0.385 mW | 0.6 mW | pin, tt |
| I/O power at 200 MHz, code 63 | 15.6 mW | reported | pin, tt |
| latency, pin to pad, code 63 | 2.75 ns | | pin, tt |
| fine step | 6.39 ps | 1.5 to 12 ps | fine, tt |
| fine step | 10.49 ps | 1.5 to 12 ps | fine, ss_hot |
| fine step | 4.12 ps | 1.5 to 12 ps | fine, ff_cold |
| worst fine DNL, 20 mismatch samples | 1.15 LSB | 0.6 LSB | fine, tt (before the tap-mux buffer) |
| boundary step, smallest and largest | 2.10 and 2.18 LSB | 0.2 to 1.8 LSB | boundary, tt |
| A-to-B lag at t0 and t1 | 1.34 ps (0.2 LSB) | | boundary, tt |
| ring periods P0 and P7 | 3.20 and 3.28 ns | | ring, tt |
| ring step against direct step | 0.48 % | 5 % | ring, tt |
| ring start | 4.8 ns | 10 ns | ring, tt |
| pad below 90 % during self-test and exit | 0 ns | 0 | ring, tt |
| smallest step of the 64-code sweep | 5.49 ps | at least 0 | sweep, tt |

Open rows and parts not yet built are listed in `signoff/pending`, which CI prints.

## Running it

The tools come with the machine: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. Python 3 with numpy and pytest runs the measurement scripts.

| command | what it does |
|---|---|
| `make setup sweep` | installs the Python packages, then runs the whole circuit at tt over the 64 codes and prints delay against code |
| `make setup check` | the test command: the measurement tests, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=pin CORNER=ss_hot` | one bench at one corner while designing |
| `make blocks CORNER=tt` | the block benches of each group |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `anchron` |
| `benches/` | the sign-off decks (fine, boundary, pin, ring) and the block decks in `benches/blocks/` |
| `anchron/` | measurement scripts: the post scripts of the decks and the sweep command |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design notes |

## CI time

Measured with `signoff sim` at tt on this machine, one ngspice thread a run.

| bench | runs in CI | CPU time of one run |
|---|---|---|
| fine | 80 (20 mismatch samples at four corners) and 4 nominal | 27 s |
| boundary | 4 | 6.1 min |
| pin | 4 | 5 min (1.25 min a code) |
| ring | 4 | 8.8 min |
| sweep | 1 (tt) | 28.6 min in four processes, 7.5 min wall |

That is about 140 CPU-minutes, or roughly 20 to 25 minutes on 8 cores. The slow corners run longer than tt, which was not measured yet.
