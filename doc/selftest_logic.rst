Self-test logic
===============

The self-test logic sits beside the analog block on sg13g2_stdcell and owns its control pins: the code, pin_en, ring_en and park_b. In normal mode it passes the code register through, holds pin_en and park_b high and ring_en low, so the analog block behaves as if the pins were static. On a start request it closes the ring, counts the ring at fine codes 0 and 7 against the reference clock, and reports both ring periods and the fine step (P7 - P0)/14. The RTL is in ``rtl/`` with ``anchron_selftest`` as its top.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - meaning
   * - ref_clk
     - in
     - reference clock, 50 MHz in the product
   * - rst_n
     - in
     - reset, active low, asserted asynchronously (see Reset)
   * - start
     - in
     - starts a self-test when high at a ref_clk edge in normal mode
   * - code_write, code_request
     - in
     - loads the 6-bit code register
   * - ring_clk
     - in
     - the analog block's ring output
   * - code
     - out
     - c5..c0 of the analog block
   * - pin_en, ring_en, park_b
     - out
     - the analog block's mode pins

start, code_write and code_request must be synchronous to ref_clk. The results are listed under Results.

Normal mode
-----------

A write (``code_write`` with ``code_request``) loads the code register, and the code appears on the ``code`` pins one ref_clk cycle later. Codes must still change only while the pin has been still for longer than the latency (about 2 ns), as the architecture requires. Nothing else moves in normal mode.

Self-test sequence
------------------

Each step below starts on a ref_clk edge. The waits keep every coarse code change away from edges in the line, because a tap moved across a travelling edge leaves three edges circulating.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - state
     - what happens
     - pins on entry
   * - S_PARK
     - the pin is blocked and the pad parked high, then two cycles pass
     - pin_en and park_b low
   * - S_CODE
     - coarse 7 and fine 0 are set, then two cycles pass
     - code 56
   * - S_DISCARD_P0
     - the ring runs and DISCARD divided cycles are dropped
     - ring_en high
   * - S_COUNT_P0, S_CHECK_P0
     - divided cycles are counted over WINDOW ref_clk cycles, and the count is judged
     -
   * - S_DISCARD_P7
     - fine 7 is set with the ring running, then DISCARD divided cycles are dropped
     - code 63
   * - S_COUNT_P7, S_CHECK_P7
     - the second count, judged the same way
     -
   * - S_STOP
     - the ring stops, then two cycles pass
     - ring_en low
   * - S_RESTORE
     - the code register comes back, with any request made during the test
     - code
   * - S_UNPARK
     - the pin is enabled, then two cycles pass before the pad is released
     - pin_en high
   * - S_DIVIDE_P0 to S_DIVIDE_STEP
     - the divider computes P0, P7 and the step, in normal mode
     - park_b high

Only the fine code moves while the ring runs. Fast and slow cells share input and output, so that change cannot add edges. A count that is zero, overflows or lies outside the plausible range sends the sequence to S_RESTART, which stops the ring for two cycles and starts again from S_CODE. A second bad count sets ``error`` and leaves through S_STOP, without a division. A code request during the test is held in the code register and is applied in S_RESTORE.

The pad stays parked from S_PARK until two cycles after pin_en rises. It parks high, so the pin should be held high while the test runs (see the design review, case 10).

Counting
--------

Two toggle flops (``anchron_ring_divider``) divide ring_clk by four, and a 16-bit Gray counter counts the divided cycles. Both are held in reset while ring_en is low. ring_clk rests high then, and starts a few ns after ring_en rises, so the release never meets a clock edge. The Gray value crosses into the ref_clk domain through a two-stage synchroniser. There it is converted to binary, and the increment of each cycle is added to the count, which saturates above 65535 and then reads as an overflow. Each count is thus the number of divided cycles in exactly WINDOW ref_clk cycles, N = WINDOW × T_ref / (4 P). If the discard does not finish within WINDOW cycles (a stopped ring), the count starts anyway and comes out zero.

The period in units of 1/16 ps is 4 × WINDOW × T_ref / N, rounded to nearest by a restoring divider of one bit a cycle. The step is (P7 - P0)/14 from those periods, rounded the same way. The divider is started only on good counts and also refuses a zero denominator, so it never divides by zero.

A count is known to one divided cycle, so each period is known to 4P²/(WINDOW × T_ref), and the step to the sum of both over 14, plus half a report unit (1/32 ps). At the product's window and at ss_hot (P0 5.78 ns, P7 5.93 ns) that is 0.15 ps, or 1.4 % of the 10.7 ps step. The 1 % of the counter_report row applies to the periods, whose resolution is about 0.015 %. The step's error depends on where the ring's edges fall against the window, and the bench sees 0.83 % at its ss_hot case.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - parameter
     - product
     - meaning
   * - WINDOW
     - 8192
     - ref_clk cycles in each count
   * - DISCARD
     - 64
     - divided cycles dropped before each count
   * - REF_PERIOD_PS
     - 20000
     - ref_clk period (50 MHz)
   * - PERIOD_MIN_PS
     - 2200
     - shortest plausible ring period
   * - PERIOD_MAX_PS
     - 6300
     - longest plausible ring period
   * - COUNT_BITS
     - 16
     - width of the Gray counter and of the reported counts
   * - PERIOD_BITS
     - 20
     - width of the reported periods and step

The plausible range comes from the ring bench with the fine line extracted. With the present cells its fastest P0 is 2.18 ns (ff_cold) and its slowest P7 5.43 ns (ss_hot, ``signoff sim`` of the ring bench at each corner), so the upper bound of 6.3 ns leaves 16 % above the slowest P7 and the lower bound of 1.95 ns 10 % below the fastest P0. The lower bound must stay above a third of the slowest period (1.81 ns), so that a ring with three edges, which runs three times faster, is always caught. The lower bound was 2.2 ns until the taps and line cells were resized, which took P0 at ff_cold from 2.39 to 2.18 ns, so that a good die would have been flagged. In the co-simulation with the transistor ring (16 cycles of a 160 MHz ref_clk) the bounds are 4 and 12 counts, with the slowest P7 at 4.6 counts and the fastest P0 at 11.5.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - output
     - bits
     - meaning
   * - busy
     - 1
     - a self-test is running or its result is being computed
   * - valid
     - 1
     - P0, P7 and the step hold the last self-test's result
   * - error
     - 1
     - a bad count came again after the restart, so nothing is reported
   * - restarted
     - 1
     - the ring was restarted once
   * - flag_zero, flag_overflow, flag_implausible
     - 1 each
     - what the bad counts were (zero, over 65535, outside the plausible range)
   * - count_p0, count_p7
     - 16
     - the last counts, 65535 for an overflow
   * - period_p0, period_p7
     - 20
     - ring periods in units of 1/16 ps (57,440 is 3.59 ns)
   * - step
     - 20, signed
     - (P7 - P0)/14 in units of 1/16 ps (103 is 6.44 ps)

A start request clears every result. The flags keep the first attempt's cause after a successful restart.

Reset
-----

rst_n is asserted asynchronously and released on ref_clk. A reset must not cut an edge in flight, so it unwinds the sequence in steps. ring_en falls at once. The code (to 0) and pin_en follow two to three ref_clk cycles after the assertion, depending on where in the cycle it falls, and park_b rises two cycles after them. Until then the code, pin_en and park_b hold their values, even if the sequence would have moved them. A pulse shorter than a cycle is caught all the same. Every reset passes through S_ABORT, whatever the state, which also makes the state known after a reset from power-up. Hold rst_n low for at least five ref_clk cycles from power-up, so that every output is known.

Synthesis
---------

``python3 -m anchron.logic`` synthesises the RTL with Yosys (read_slang) on the typical sg13g2_stdcell library and fails on a latch, a Yosys warning, an unmapped cell or a ``check`` problem. The stock flop mapping picks sg13g2_dfrbpq_1 everywhere. The divide-by-four is mapped on its own with that cell excluded, so that its two flops are sg13g2_dfrbp_1 like the ring bench's divider. The netlist has about 1,850 cells (30,700 um² of cell area, 323 flops), and the reported results and the divider hold about half of the flops.

Verification
------------

``python3 -m anchron.logic`` (``make logic``) runs the self-checking testbench ``benches/logic/anchron_selftest_tb.sv`` around the real-number model at the product's window and discard. It runs the reset test ``benches/logic/anchron_selftest_reset_tb.sv`` on the RTL and on the synthesised netlist. For the netlist run, the kit's cell models are copied into the run folder without their timing blocks, because Icarus leaves the reset input of the kit's flops floating otherwise. The bench sets the model's ring periods, edges and stop flag itself, so its figures do not depend on the model's fit.

Monitors in the testbench check the order of the pins on every change: ring_en rises only with the pin blocked, the pad parked and coarse 7, fine 0 set two cycles before, only fine 7 is set while the ring runs, no code changes within two cycles of the ring stopping, pin_en rises two cycles after the ring stopped and park_b two cycles after pin_en, and the pad never falls while the pin is high. Each case checks the results.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - cases
     - what they show
   * - normal_mode
     - the code passes through and the pad follows the pin
   * - plausible_range
     - the bounds keep their margins to the ring's fastest P0, slowest P7 and a third of it
   * - dr7_tt, dr7_ss_hot, dr7_ss_cold, dr7_ff_cold
     - each corner's ring periods: periods within 1 %, step within 1 % of (P7 - P0)/14
   * - range_fast_edge to range_slow_edge
     - five periods across the range: counts within one, periods within 1 %, step within its resolution
   * - beyond_fast_edge, beyond_fast_1p00ns, beyond_slow_edge, beyond_slow_p7_only
     - periods 1 to 3 % outside the range on both sides, and the old plan's 1.0 ns: restart, then error
   * - ring_stopped, ring_stops_at_fine7, dr6_zero_count
     - zero counts, no division
   * - three_edge_slowest, dr6_three_edge_fastest
     - three edges at 5.43 and 2.18 ns: caught as implausible, the count does not wrap
   * - three_edge_cleared_by_restart, three_edge_at_fine7
     - a restart that clears the extra edges gives a good result
   * - dr6_fastest, dr6_overflow
     - the fastest ring counts about 18,800 without wrapping, and a 0.5 ns ring overflows and is flagged
   * - code_change_during_selftest
     - requests are held and the last one is applied before pin_en rises
   * - reset_idle to reset_divide_step, reset_short_pulse, reset_late_in_cycle, reset_abort
     - a reset in every state, a 3 ns pulse, one 0.1 ns before an edge and one during an abort
   * - after_resets
     - a full self-test after them

The run of ``signoff sim signoff/anchron.toml logic`` printed 0 failed checks in 45 cases, 0 unknown outputs after reset and 0.0113 % as the largest period error (limit 1 %). The step errors of the DR7 cases were +0.14 % (tt), -0.83 % (ss_hot), -0.47 % (ss_cold) and +0.63 % (ff_cold). The command took 41 s of CPU, of which the testbench takes about 35 s.

The planted fault ``tests/faults/logic_park_before_pin.patch`` raises park_b one cycle before pin_en at the exit, and the bench then reports 31 failed checks.

Co-simulation with the transistors
---------------------------------

``python3 -m anchron.cosim`` (the ``cosim`` bench, at every corner) runs the RTL in Icarus inside ngspice, through XSPICE's d_cosim, around the whole transistor circuit of ``benches/cosim.sp``. The top ``benches/cosim/anchron_cosim_top.sv`` takes ref_clk, rst_n, start, code_write and ring_clk from the circuit through bridges at vdd/2 and drives the code, pin_en, ring_en and park_b back with 50 ps edges. At the product's window a count would need 164 us of ring, so the bench runs a window of 16 cycles and two discards on a 160 MHz ref_clk. At this window the plausible bounds are 4 and 12 counts, which hold the slowest P7 (4.58 counts at ss_hot) and the fastest P0 (11.47 counts at ff_cold) of the CI run of a99424c. The step itself is below one count here and is left to the logic and ring benches.

The bench writes code 21 in normal mode, toggles the pin, starts a self-test and resets the controller 53 to 72 ns into its count at fine code 0. After the reset it writes code 21 again, toggles the pin and starts a second self-test, which runs to its exit, and then toggles the pin once more. The pin is held high through both self-tests. From the controller's printed states and the recorded waveforms it checks:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - what it holds
   * - count_error
     - each count of the second self-test against 16 T / (4 P), with P the ring period at that fine code measured on ring_clk in the same run (row cosim_count, at most one count)
   * - pad_low_ns
     - time the pad spends below 90 % of vddio from park_b falling to the pin's first edge after park_b rises, in both self-tests (row cosim_pad_parked, 0)
   * - failures
     - failed checks (row cosim_sequence, 0): the reset falls inside a count, the second self-test ends without a flag or restart, ring_en falls within 1 ns of the reset and of the last count's end, the ring's last edge comes before the code and pin_en move, park_b rises at least a cycle after pin_en, the code reads 21 before the first self-test, 0 after the reset and 21 after the exit, and every pin edge in normal mode reaches the pad

The clean-clone CI run of commit a99424c gave the figures below at the four corners, fine line extracted with its parallel fingers merged and every other block from its schematic:

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - limit
   * - P0, P7 (ns)
     - 3.314, 3.404
     - 5.308, 5.455
     - 5.258, 5.409
     - 2.180, 2.238
     -
   * - counts P0, P7
     - 7, 7
     - 4, 4
     - 4, 4
     - 11, 11
     -
   * - count_error
     - 0.54
     - 0.71
     - 0.75
     - 0.47
     - 1
   * - pad_low_ns
     - 0
     - 0
     - 0
     - 0
     - 0
   * - failures
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU (s)
     - 768
     - 555
     - 636
     - 1043
     -

The periods are 0.1 to 0.5 % longer than those of the ring bench in the same run (3.302 and 3.391 ns at tt). XSPICE lowers the transient's truncation tolerance trtol from 7 to 1 once an A device is present, and the bench keeps that with a 200 ps largest step. On the ring bench's deck alone at tt, with the cells before the last resize, those settings put P0 at 3.668 ns (ngspice outside the repository), against 3.648 ns at the ring bench's own 10 ps step with trtol 7 (CI run of 2205693). With trtol 7 and a 200 ps step the ring came out 9 % slow and the slow corners' counts fell below the plausible bound (see the design notes).

Flow
----

``python3 -m anchron.flow`` (``make flow``) runs the stock ORFS flow in ``$FLOW_HOME`` on ``flow/config.mk`` for the ihp-sg13g2 platform, from the RTL through detailed routing to the final report, which extracts the parasitics. It works in ``$SIGNOFF_DIR`` under signoff and in ``build/flow`` otherwise. The flow repairs and times both Liberty corners of sg13g2_stdcell, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), and the SDC sets a 5 % derate, early and late, on cells and nets.

The command prints the worst setup and hold slack over both corners and the violations left by the detailed router. A hook of the final report (``flow/corner_slack.tcl``) writes ``6_corner_slack.rpt`` with the worst endpoint of each path group at each corner. Setup takes the setup, recovery and max-delay checks, and hold takes the hold and removal checks. The violation count is read from the router's DRC report and must agree with the last count in the router's log. A failed step, a missing report or a line that cannot be read makes the command fail.

Synthesis is ORFS's own, with the slang frontend. Ahead of it, a hook in the canonicalize step (``flow/ring_divider.tcl``) maps the divide-by-four on sg13g2_dfrbp_1, as in the logic bench's netlist and the ring bench: the first flop's Q_N clocks the second flop and feeds back to its own D. The hook names the two flops ``half_reg`` and ``divided_reg`` so that the SDC can find them. Every other flop is sg13g2_dfrbpq_1.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - clock
     - defined on
     - period
   * - ref_clk
     - port ref_clk
     - 20 ns
   * - ring_clk
     - port ring_clk
     - 2.0 ns, against the ring's fastest period of 2.18 ns (ff_cold)
   * - ring_half
     - half_reg/Q_N, ring_clk divided by 2
     - 4.0 ns, created once the clock tree is built
   * - ring_quarter
     - divided_reg/Q, ring_clk divided by 4
     - 8.8 ns, clocks the Gray counter

ref_clk and the ring clocks are asynchronous groups. We timed one routed result of this flow without the groups to see what crosses. The only ring paths into ref_clk end at gray_sync's first stage, and the only ref_clk paths into the ring domain are ring_en into the ring flops' resets, which are released while ring_clk rests. Note that the groups leave the skew between the Gray bits unbounded, which the 8.8 ns of ring_quarter easily covers in a block of this size.

The reset needs the exceptions below. Each is written with its reason in the SDC.

.. list-table::
   :header-rows: 1
   :widths: 32 30 38

   * - exception
     - paths
     - reason
   * - set_max_delay of one ref_clk cycle (ignoring clock latency), no hold check
     - rst_n to the resets of reset_meta and reset_n_status
     - rst_n is released at any time, and these two flops synchronise the release
   * - the same
     - rst_n to the reset of ring_en
     - released while reset_n_status still holds ring_en's D low
   * - false path for the fall through reset_n_status/Q
     - to D of code, pin_en, park_b and ring_en
     - reset_n_status falls only when rst_n clears it, between edges, and either value is safe at the next edge (see Reset). Its rise at the release stays timed.
   * - the same
     - to D of reset_seen_meta
     - first stage of the sequence's own synchroniser of the reset

The clock tree step needed two changes to the stock flow. The tree builder crashes on a generated clock at half_reg/Q_N, so ring_half is created only once the tree is built. ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again and runs the timing repair that the stock step then skips (``SKIP_CTS_REPAIR_TIMING``). The clock group has a name, so that the second reading replaces it. The remaining settings follow the kit's notes on closing: leaf clusters of 8 sinks and buffers every 100 um for the fanout limit of 8, routing tracks on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5), a global-route layer adjustment of 0.3, fill cells without decaps and a hold margin of 0.1 ns. The core is 35 % used, with a placement density of 0.5.

With both corners in one session, the source latency of ring_half (half_reg's clock to Q_N) is taken from the slow corner for max paths and from the fast corner for min paths, at both corners. half_reg's own toggle path, the worst setup path, is therefore timed pessimistically at the fast corner.

A ``make flow`` run with the ring clock at 2.0 ns printed a setup slack of 1.503 ns, a hold slack of 0.112 ns and 0 route violations. Its worst paths were read from the flow's finish report.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - setup slack (ns)
     - hold slack (ns)
     - worst path
   * - slow
     - 1.503
     - 0.187
     - setup: half_reg's toggle in a 2.0 ns ring_clk cycle
   * - fast
     - 1.647
     - 0.112
     - hold: reset_seen_meta to reset_n_state

The flow took 403 s of CPU time on two cores in that run. The cell count and area were not read again after the ring clock changed (2,951 cells, 323 flops and 44,482 um² with the 2.2 ns clock).
