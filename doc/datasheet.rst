Anchron datasheet
=================

Anchron is a 6-bit output-edge deskew cell for the 3.3 V octal-SPI and PWM pins of a microcontroller on IHP SG13G2. It delays every edge of one core signal by a static code and drives it onto a pad with 5 pF of load. The upper three code bits (c5 to c3) pick one of eight taps of a coarse line. The lower three (c2 to c0) set how many stages of an eight-stage Vernier fine line use their slow cell, so each fine code adds the difference between a slow and a fast cell. Both lines are built from the same tristate-inverter stage, which keeps one coarse step close to eight fine steps over the corners. The fine step is untrimmed. For self-test a NAND closes both lines into a ring, and the self-test logic derives the fine step from the ring's period at fine codes 0 and 7.

As an example, the 64-code sweep at tt (CI run, see Results) puts the delay from in to pad at 2.374 ns for code 0 and 2.788 ns for code 63, a mean step of 6.57 ps.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - port
     - direction
     - domain
     - function
   * - in
     - input
     - core
     - the core signal to be delayed
   * - c5, c4, c3
     - input
     - core
     - coarse tap, c5 the most significant bit
   * - c2, c1, c0
     - input
     - core
     - fine code, thermometer-decoded in the cell
   * - pin_en
     - input
     - core
     - high passes in to the lines, low blocks it
   * - ring_en
     - input
     - core
     - high closes the coarse and fine lines into a ring
   * - park_b
     - input
     - core
     - low parks the pad high
   * - ring_clk
     - output
     - core
     - the ring's clock for the self-test logic's divide-by-four, which rests high while ring_en is low
   * - pad
     - output
     - I/O
     - follows in, not inverted, delayed by the code
   * - vdd, vss
     - supply
     - core
     - core supply, sg13_lv devices
   * - vddio, vssio
     - supply
     - I/O
     - I/O supply, sg13_hv devices of the level shifter and driver

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - mode
     - pin_en
     - ring_en
     - park_b
     - pad
   * - normal
     - high
     - low
     - high
     - follows in
   * - self-test ring
     - low
     - high
     - low
     - held high

The self-test logic owns these mode pins and the code, and it moves them in the order given under Self-test. No power-up state is given. Before vdd is up the level shifter's state and the pad are undefined.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - condition
     - min
     - typ
     - max
     - unit
   * - core supply, vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - I/O supply, vddio
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - -40
     - 25
     - 125
     - C
   * - load on pad
     -
     - 5
     -
     - pF
   * - source impedance driving in
     -
     - 50
     -
     - ohm
   * - rate of in, square wave, as verified
     -
     -
     - 200
     - MHz

The code pins are static. A code may change only while in has been still for longer than the delay from in to pad, which reached 4.48 ns at code 63 and ss_hot (falling edge) in the model fitted in the CI run of a99424c. A coarse code that moves while an edge travels in the coarse line can cut that edge in two.

A fine code change needs 6 to 8 ns before the first rising edge meets 0.1 LSB. The table gives the error of the first edge of each sense after a change, against the settled edge with the same history, at ss_hot for the worst change (code 7 to 0). A negative error is an early edge.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - change to first edge (ns)
     - rising (ps)
     - falling (ps)
   * - 1
     - -29.4
     - -1.2
   * - 2
     - -13.6
     - 0.0
   * - 3
     - -7.3
     - 0.0
   * - 4
     - -3.8
     - 0.0
   * - 6
     - -1.1
     - 0.0
   * - 8
     - -0.3
     - 0.0

A coarse change alone (0 to 56) moved no edge by more than 0.01 ps, even 1 ns after the change. Rising edges after a fine change come within 0.1 LSB (1.05 ps) 6 ns after the change for most changes, and 8 ns after it for 7 to 0, whose error at 6 ns is 1.05 ps, just over the line. The error is still 0.11 ps 10 ns after the change and below 0.05 ps from about 13 ns. The tail decays with a time constant of about 1.5 ns (from the errors at 4, 6 and 8 ns), close to the 1.4 ns with which the keeper of a newly disabled line cell restores its inner node at ss_hot (found on the cells before the last resize). We therefore read it as the keepers' recovery rather than the decoder's enable buffers, and stronger enable buffers were not tried. (``make settle`` on the present cells, ss_hot, fine line extracted, other blocks schematic, ``doc/settle.rst``.)

The shortest pulse on in is 2.5 ns. At that pulse width the delay depends little on the data. With PRBS7 at 2.5 ns per bit, the larger spread of the two senses' delays at code 36 is 0.92 ps at tt (falling edges), 3.92 ps at ss_hot, 1.47 ps at ss_cold and 0.15 ps at ff_cold (0.14, 0.38, 0.14 and 0.04 LSB, rising edges except at tt), and at code 0 it is 0.63, 3.13, 1.07 and 0.11 ps. The early edge is the one after a single bit, because the line cells' keepers and the level shifter have not yet recovered. Shorter pulses are outside the specification and cost more: at ss_hot and code 36 the spread grows to 5.59 ps at 2.0 ns per bit, 12.8 ps at 1.5 ns and 34.1 ps at 1.25 ns (3.3 LSB), and at 1.0 ns per bit 38 of the 64 pad edges do not swing fully. The minimum pulse width is therefore 2.5 ns. (``make pattern`` on the present cells, fine line extracted, other blocks schematic, ``doc/pattern.rst``.)

The sign-off corners combine these ranges as below. The crossings of process and temperature (sf, fs and ff at the ends of the range) were run outside CI and are listed under Open items.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - process
     - vdd (V)
     - vddio (V)
     - temperature (C)
   * - tt
     - tt
     - 1.2
     - 3.3
     - 25
   * - ss_hot
     - ss
     - 1.08
     - 3.0
     - 125
   * - ss_cold
     - ss
     - 1.08
     - 3.6
     - -40
   * - ff_cold
     - ff
     - 1.32
     - 3.6
     - -40

Delay and linearity
-------------------

In normal mode every edge of in reaches the pad after the latency of code 0 plus the coarse steps up to the selected tap plus one fine step for each slow stage. Steps and DNL use the mean of the rising and falling delays of a code. The LSB of a corner is its mean fine step, (D(7) - D(0)) / 7. The INL is taken against the straight line through codes 0 and 63, and the DNL of a code is its step less the mean step of that line, in the same LSB, so the INL is the running sum of the DNL.

.. figure:: datasheet_delay.png

   Delay from in to pad against code. The lines are the real-number model fitted at each corner (CI run). The circles are the 64-code sweep of the transistors at tt (CI run), with the fine line and decoder extracted and every other block from its schematic.

.. figure:: datasheet_linearity.png

   DNL and INL over the 64 codes. The model is shown at each corner (CI run) and the transistors at tt (sweep of the CI run, fine line and decoder extracted, other blocks schematic). The largest steps sit at the coarse boundaries, whose limits are in the boundary rows of the results.

The nominal fine step stays between 4.1 and 10.5 ps over the corners (CI run). The slow corners give the largest step, and ff_cold the smallest.

.. figure:: datasheet_fine_step.png

   Fine step against temperature, at each corner's own supplies. Filled circles are the fine testbench (CI run), in which the extracted fine line and decoder are driven through schematic stages and loaded as at the top level. Open squares are the model's fitted stage delays (CI run). The dashed lines are the specification's limits.

Every die has its own mismatch, so the fine step, its DNL and the coarse boundaries vary from die to die. The Results give each sampled figure as the range of its samples with their mean and sigma beside it. Each pad edge is delayed on its own, so the DNL and the boundary steps are also given for the rising and the falling edge alone, each against the die's mean LSB. On the nominal circuit the two edges' fine steps agree within 3 % at ss_cold, and every coarse boundary lies within 0.07 LSB of the others at tt, ss_hot and ff_cold and within 0.27 LSB at ss_cold. Untrimmed, the fine step exceeds 12 ps on about one die in twenty at the slow corners, the single-edge DNL exceeds 0.6 LSB on about two dies in five at ss_cold, and the coarse boundary is not monotonic on every die (Open items). The design notes give the mismatch budget by part.

The delay must not depend on how long in has been still. The idle testbench settles the cell at 200 MHz, holds in low for 200 ns and high for 200 ns, and compares the first pad edge after each idle with a settled edge of the same sense, at codes 0, 56 and 63.

.. figure:: datasheet_idle.png

   Error of the first edge after 200 ns of idle against a settled edge, worst of codes 0, 56 and 63 and both edges, in each corner's LSB. Transistors (idle testbench of the CI run), fine line and decoder extracted, other blocks schematic.

Self-test
---------

The self-test logic sits beside the cell on sg13g2_stdcell and drives its code and mode pins. In normal mode it passes its code register through, holds pin_en and park_b high and ring_en low. A start request runs the sequence below on ref_clk edges. We never move a coarse code while an edge can be in the coarse line, because a tap moved across a travelling edge leaves three edges in the ring and triples the count. The pin should be held high during self-test, because the pad is parked high.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - state
     - action
     - pins on entry
   * - S_PARK
     - blocks the pin and parks the pad, then waits two cycles
     - pin_en and park_b low
   * - S_CODE
     - sets coarse 7 and fine 0, then waits two cycles
     - code 56
   * - S_DISCARD_P0
     - starts the ring and drops DISCARD divided cycles
     - ring_en high
   * - S_COUNT_P0, S_CHECK_P0
     - counts divided cycles over WINDOW ref_clk cycles and checks the count
     -
   * - S_DISCARD_P7
     - sets fine 7 with the ring running and drops DISCARD divided cycles
     - code 63
   * - S_COUNT_P7, S_CHECK_P7
     - the second count, checked the same way
     -
   * - S_STOP
     - stops the ring, then waits two cycles
     - ring_en low
   * - S_RESTORE
     - restores the code register, including any write made during the test
     - code
   * - S_UNPARK
     - enables the pin, then waits two cycles before releasing the pad
     - pin_en high
   * - S_DIVIDE_P0 to S_DIVIDE_STEP
     - computes P0, P7 and the step in normal mode
     - park_b high

A count that is zero, overflows or lies outside the plausible period range (1.95 to 6.3 ns) stops the ring for two cycles and starts again from S_CODE. A second bad count sets ``error`` and leaves through S_STOP without a division. In the product WINDOW is 8192 cycles of a 50 MHz ref_clk and DISCARD is 64. A reset during the test drops ring_en at once. The code (to 0) and pin_en follow two to three ref_clk cycles later, and park_b rises two cycles after them, so no edge in flight is cut. rst_n must be held low for at least five ref_clk cycles from power-up. The page Self-test logic gives the counting, the divider and the timing exceptions. The logic has also been run in Icarus inside ngspice around the whole transistor circuit at the four corners, on a 16-cycle window of a 160 MHz ref_clk with a reset during a count. Every count lay within one of the window over four periods measured in the same run, the pad stayed parked and the exit order held (the page Self-test logic gives the figures).

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - logic port
     - direction
     - function
   * - ref_clk
     - input
     - reference clock, 50 MHz
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released on ref_clk
   * - start
     - input
     - starts a self-test when high at a ref_clk edge in normal mode
   * - code_write, code_request
     - input
     - loads the 6-bit code register, which reaches the code pins one cycle later
   * - ring_clk
     - input
     - the cell's ring clock
   * - code
     - output
     - c5 to c0 of the cell
   * - pin_en, ring_en, park_b
     - output
     - the cell's mode pins

start, code_write and code_request must be synchronous to ref_clk. A start request clears every result register.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - result register
     - bits
     - content
   * - busy
     - 1
     - a self-test or its division is running
   * - valid
     - 1
     - P0, P7 and the step hold the last result
   * - error
     - 1
     - the count was bad again after the restart, and nothing is reported
   * - restarted
     - 1
     - the ring was restarted once
   * - flag_zero, flag_overflow, flag_implausible
     - 1 each
     - cause of the first bad count (zero, over 65535, outside the plausible range)
   * - count_p0, count_p7
     - 16
     - the last counts, 65535 for an overflow
   * - period_p0, period_p7
     - 20
     - ring periods in units of 1/16 ps (57,440 is 3.59 ns)
   * - step
     - 20, signed
     - (P7 - P0)/14 in units of 1/16 ps (103 is 6.44 ps)

A count is known to one divided cycle. At ss_hot that leaves the reported step within about 0.15 ps (1.4 %), while the periods are known to about 0.015 %.

Results
-------

The figures below come from the clean-clone ``.ci/run`` of commit a99424c, whose circuit is the one described here: one ``signoff run`` of ``signoff/anchron.toml`` over the four corners, which ended SIGNOFF OPEN with only the rows of the pending list unmet, and whose planted faults were all caught. In every transistor run the fine line and its decoder are simulated from their extracted layout and every other block from its schematic, with estimated wire loads and junction areas. The nominal testbenches merge the extracted line's parallel fingers into one device each, which gives the same delays, and the mismatch testbenches keep every finger, because each finger draws its own mismatch. The model's rows come from the real-number model, fitted from block runs at the same corner. Margins are the distance to the limit at the worst corner, and a blank cell is a corner at which the row does not apply.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 24

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - margin
   * - pad edges missed at 200 MHz, codes 0, 7, 56, 63
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - fine step, nominal (ps)
     - 1.5 to 12
     - 6.31
     - 10.19
     - 10.47
     - 4.11
     - 1.53 ps (ss_cold)
   * - worst fine DNL, mean of edges, 20 mismatch samples (LSB)
     - 0.6
     - 0.36
     - 0.42
     - 0.49
     - 0.33
     - met on the CI run's samples only (Open items)
   * - boundary step from in to fine line output, smallest, nominal (LSB)
     - at least 0.2
     - 1.27
     - 1.01
     - 0.41
     - 1.54
     - 0.21 LSB (ss_cold) at the fine line's output
   * - boundary step from in to fine line output, largest, nominal (LSB)
     - at most 1.8
     - 1.31
     - 1.06
     - 0.68
     - 1.60
     - 0.20 LSB (ff_cold)
   * - largest A-to-B lag at t0 and t1 (LSB)
     -
     - 0.51
     - 0.27
     - 0.43
     - 0.49
     -
   * - rise minus fall at the pad, worst code (ps)
     - 80
     - 45.4
     - 28.0
     - 47.9
     - 49.7
     - 30.3 ps (ff_cold)
   * - core power at 200 MHz (mW)
     - 0.6 at tt
     - 0.584
     - 0.454
     - 0.450
     - 0.745
     - 0.016 mW (tt)
   * - I/O power at 200 MHz, 5 pF (mW)
     - reported
     - 15.6
     - 12.7
     - 18.4
     - 18.9
     -
   * - ring period P0 (ns)
     -
     - 3.30
     - 5.28
     - 5.24
     - 2.18
     -
   * - ring period P7 (ns)
     -
     - 3.39
     - 5.43
     - 5.39
     - 2.24
     -
   * - ring step against direct step (%)
     - 5
     - 1.69
     - 1.22
     - 0.69
     - 1.63
     - 3.31 % (tt)
   * - ring start (ns)
     - 10
     - 4.9
     - 7.9
     - 7.8
     - 3.3
     - 2.1 ns (ss_hot)
   * - pad below 90 % through self-test and exit (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - first edge after 200 ns idle against a settled edge, codes 0, 56, 63 (LSB)
     - 0.5
     - 0.171
     - 0.459
     - 0.173
     - 0.049
     - 0.041 LSB (ss_hot)
   * - spread of the settled edges (LSB)
     - 0.1
     - 0.000007
     - 0.000015
     - 0.0000005
     - 0.000002
     - met
   * - co-simulated count against window/(4P) (counts)
     - 1
     - 0.54
     - 0.71
     - 0.75
     - 0.47
     - 0.25 counts (ss_cold)
   * - co-simulation, pad below 90 % while parked (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - co-simulation, failed sequence checks
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - smallest step of the 64-code sweep (ps)
     - at least 0
     - 6.00
     -
     -
     -
     - 6.00 ps
   * - model against the transistors, worst code and edge (LSB)
     - 0.5 at tt
     - 0.207
     -
     -
     -
     - 0.29 LSB
   * - model's INL over 64 codes (LSB, stretch)
     - 1
     - 0.11
     - 0.16
     - 0.51
     - 0.29
     - 0.49 LSB (ss_cold)
   * - fine-step sigma, 20 mismatch samples (ps, stretch)
     - 0.5
     - 0.47
     - 0.89
     - 1.00
     - 0.27
     - met at tt, where it is judged

The core power row covers the delay cell alone. The self-test logic also draws from vdd, on ref_clk in every mode, and is not included.

Every sampled figure is given as the range of its samples, with their mean and sigma in parentheses. The boundary rows use a short bench at codes 0, 7, 8, 15 and 16 (the 7 to 8 step and the nominal circuit's smallest step, 15 to 16), with ten samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 24 10 16 16 17 17

   * - figure, every sample
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - fine step (ps)
     - 1.5 to 12
     - 5.64 to 7.84 (6.22, 0.47)
     - 8.89 to 13.04 (10.04, 0.89)
     - 9.01 to 13.61 (10.32, 1.00)
     - 3.74 to 5.00 (4.06, 0.27)
   * - fine DNL, mean of edges (LSB)
     - 0.6
     - 0.09 to 0.36 (0.24, 0.08)
     - 0.12 to 0.42 (0.28, 0.10)
     - 0.12 to 0.49 (0.31, 0.11)
     - 0.06 to 0.32 (0.21, 0.07)
   * - fine DNL, single edge (LSB)
     - 0.6
     - 0.23 to 0.61 (0.43, 0.11)
     - 0.23 to 0.70 (0.50, 0.14)
     - 0.30 to 0.87 (0.57, 0.16)
     - 0.20 to 0.50 (0.37, 0.09)
   * - boundary step from in to fine line output, smallest mean (LSB)
     - at least 0.2
     - 0.29 to 2.08 (1.05, 0.58)
     - -0.06 to 2.05 (0.81, 0.69)
     - -0.74 to 1.94 (0.30, 0.82)
     - 0.61 to 2.12 (1.30, 0.48)
   * - boundary step from in to fine line output, largest mean (LSB)
     - at most 1.8
     - 0.40 to 2.52 (1.49, 0.60)
     - 0.03 to 2.50 (1.27, 0.68)
     - -0.44 to 2.03 (0.83, 0.75)
     - 0.82 to 2.64 (1.75, 0.54)
   * - boundary step from in to fine line output, smallest single edge (LSB)
     - at least 0
     - -0.12 to 1.62 (0.63, 0.51)
     - -0.70 to 1.76 (0.44, 0.68)
     - -1.47 to 1.60 (-0.20, 0.92)
     - 0.17 to 1.82 (1.02, 0.45)

The boundary rows are measured from in to the fine line's output. The level shifter and driver add a delay that grows with the fine code and falls back at each boundary, so at the pad every boundary step is smaller than these figures, most at ss_cold (whole-cell runs outside the repository, fine line extracted, 5 pF on the pad).

The fine-step sigma row is judged at tt. Its figures at the other corners are the standard deviation of the same run's 20 samples there. The model's INL uses the LSB and line defined under Delay and linearity. The model's worst error against the sweep is 1.36 ps, at code 17.

Open items
----------

The stretch row for the fine step's mismatch sigma (0.5 ps) is met at tt (0.47 ps), where it is judged, and its figures at the other corners are 0.89 ps at ss_hot, 1.00 ps at ss_cold and 0.27 ps at ff_cold (CI run). Stretch rows gate no release.

The items below are still open, and no release is cut while they are.

- The fine step exceeds 12 ps on one of 20 mismatch samples at ss_hot (13.04 ps) and at ss_cold (13.61 ps).
- The single-edge fine DNL exceeds 0.6 LSB on 1, 6 and 8 of 20 samples at tt, ss_hot and ss_cold (worst 0.87 LSB at ss_cold).
- The coarse boundary steps leave the window of 0.2 to 1.8 LSB on some of ten mismatch samples at every corner, and single-edge steps go negative, so the delay of one edge is not monotonic on every die. The fine line's own mismatch sets most of it, and the cure is a calibrated mode with a per-pin trim table.
- On schematic transistors, as the specification judges it, the fine DNL reaches 0.665 LSB on one of 20 samples at ss_cold. On the extracted line the CI run's 20 samples stay at 0.49 LSB, and other draws of samples exceed 0.6 LSB on some dies at ss_cold (20 samples of another draw, run outside the repository with the extracted line loaded as at the top level), so the row is unmet on either view.
- The coarse line and the tap mux are schematics with estimated wire loads, and the boundary rows must hold again once they are drawn.
- The A-to-B lag of the coarse line at t0 and t1 reaches 0.51 LSB (tt), against the design's aim of 0.2 LSB. Every boundary step of the nominal circuit stays within 0.07 LSB of the others at tt, ss_hot and ff_cold and within 0.27 LSB at ss_cold.
- The idle testbench at the fs_hot crossing stops with a time step too small, so that crossing has no idle figure.
- Below the minimum pulse width of 2.5 ns the delay depends on the data (3.3 LSB of spread at 1.25 ns per bit, ss_hot).

Layout
------

The fine line and its decoder are drawn by a Magic script from the PDK's device generators, with the slow and fast cells interleaved and abutted. Every other block is a schematic with estimated wire loads. The coarse line's nodes carry the wire of a drawn fine node scaled by their finger count (7.9 fF), and the tap bus 18 fF for the length of a drawn coarse line.

.. figure:: anchron_fine_layout.png

   Fine line and decoder, 149.2 by 23.9 um, drawn by ``layout/anchron_fine.tcl`` and pictured from its GDS by ``make layout-png``. This is the layout that every run above extracts.

The delay, linearity, fine-step and idle plots are generated by ``doc/datasheet_plots.py`` (``make datasheet-plots RUN=...``) from the run folder of the clean-clone CI run of commit a99424c, the run that gives the Results.
