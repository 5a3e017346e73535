Design notes
============

Each entry is a failure met while designing, with its cause and fix. Figures are from schematic runs at tt unless a corner is named.

Fast cell too slow
  The first tristate cell, with its enable pair on the output and one finger, gave a fast-cell delay of 109 ps at tt and 174 ps at ss_hot, where the step limit needs under about 96 ps. We moved the input pair to the output, made the static enable pair four times wider at the rails and used four fingers. That gave 50 ps at tt and 82 ps at ss_hot.

Step stuck near 5.7 ps
  With input fingers of 0.16 to 0.2 um the devices sat in the kit's narrow-width region, and the step stopped following the slow factor. The rising and falling steps were 3:1 apart. Doubling the widths fixed it. The slow factor is now exactly 8/9, so every finger stays on the 10 nm grid.

First fine step long
  The tap mux drove the fine line straight from eight small tap inverters onto a 40 um bus, an edge of 200 to 260 ps. The first fine stage then stepped 0.31 LSB long, and its mismatch scatter was 2.5 times that of the other steps. We added a two-inverter output buffer of fast-cell strength beside the fine line.

Coarse step too long
  Each tap carried a whole fast-cell input and 4 fF of wire, which made the coarse step 82 ps. The tap inverters now sit beside their taps with a third of a fast cell's input, and the long wire moved to the mux bus.

Charge sharing in the mux
  With the enable pair at the rails, disabled taps shared charge onto the mux node as earlier taps switched, and the delay from the selected tap varied by 60 ps across codes. The mux taps now have their input pair at the rails and the enable pair on the output.

Couplers too weak
  After the fast cell doubled, minimum-size couplers were an eighth of it. The A-to-B lag grew to 3 to 4 ps and the coarse steps alternated. The couplers went to a quarter of the fast cell.

Driver overlap and skew
  Plain inverter chains of three and two stages let the output devices overlap by up to 71 ps, and the driver's rise minus fall reached 115 ps at ss_hot. Chains of three and four stages, skewed for fast turn-off, and a 320 um output pmos removed the overlap. Single wide fingers on the output devices gave a 770 ps pad edge from gate resistance, so they use 4 um fingers.

Shifter skew
  Skewing the shifter's NAND input pair moved its rise minus fall to 270 ps at ss_cold. The input pair stays a plain 2:1 inverter load, and the park nmos and the second-side inverter carry the skew.

Bench pitfalls
  ngspice caps its time step at the print step, so ``tran 2p 27n`` ran the pin bench at 4 minutes a code. ``tran 20p`` took 1.25 minutes. In a control loop ``$code.txt`` reads as a variable named ``code.txt``, and ``{$code}`` is needed. The first edge after the operating point is 48 ps late at the pad, so each delay is measured after a settled period.

Operating point lost at ss_cold
  At ss_cold the pin and ring benches found no operating point. Gmin and source stepping failed, and the transient fallback stopped with a time step too small. At ss_hot three boundary codes and the ring bench only reached an operating point through the transient fallback. Removing blocks one at a time at ss_cold showed that the coarse line alone caused it. Each coarse stage carries a disabled slow cell as a load dummy, whose inner nodes between the enable and input pairs are held only by off devices. We take it that ngspice's default sparse solver cannot pivot on such nodes, because both cures below act on exactly that. A shunt of 1 Tohm from every node (``rshunt``) cured ss_cold, but a whole ``signoff run`` with it still needed the fallback at ss_hot. The KLU solver, with the circuit unchanged, converged directly at every corner in the next whole run. Every simulation now uses KLU, which also halved the run time of the fine bench at tt (15 s against 27 s, while it still measured one period).

Fine step read from the first edge
  Changing the solver moved the fine step at ss_cold from 11.22 to 10.24 ps in the whole ``signoff run``, with the circuit unchanged. The fine, boundary and sweep benches measured the first edges after the operating point, and those edges still carry whatever charge the operating point left on the floating inner nodes of the disabled slow cells, which the solver settles differently. From the second period on, those nodes hold the levels of the previous edge, and a third period gives the same delays as the second within 0.05 ps (fine bench at tt). The three benches now measure the second period. In the fine bench (``signoff sim``, schematic) this moved the step at tt from 5.99 to 5.72 ps, and at ss_cold from 10.24 to 9.62 ps. The pin and ring benches already measured after a warm-up period (see Bench pitfalls).

Delay after an idle
  On the first cut an edge after 200 ns of idle reached the pad 20.5 ps late at tt and 51.5 ps late at ss_hot. A line stage's disabled cell has inner nodes between its enable and input pairs that no device holds. They shared charge with the stage output on every edge and leaked to another level while the line idled, so the delay depended on how long the input had been still. The benches read the second period and never saw it. Each line cell now has a weak always-on device (0.15/0.5 um) across each enable device, which holds those nodes at the rails. A disabled cell then acts as a very weak inverter beside the enabled one.

Coarse step too many fine steps
  The coarse step was 9.3 to 10.4 fine steps, against 7.2 to 8.8 for the boundary rows. With the slow cell at 8/9 of the fast cell's width, the fine step came out near a tenth of the fast-cell delay rather than an eighth, and the ratio moved by 13 % from ss_cold to ff_cold. Slowing the slow cell to 0.86 of the width centred the ratio at tt but left the spread, and the fine step reached 11.9 ps at ss_cold (boundary circuit at codes 0, 7, 8 and 16, schematic, runs outside the repository). The spread came from the two finger widths, whose thresholds differ and move apart at low overdrive. Cells of eight and seven equal fingers cut the spread to 5 %, with the ratio set by the finger count. Quarter-size couplers then put the ratio at 8.4 to 8.8, so they went to a tenth of a fast cell. The A-to-B lag they had held was moved into the splitter, whose inverter led the transmission gate by 2 to 3 ps at ss and was sized down.

Fine DNL set by L
  Widening every line device by 30 % left the DNL sigma at 0.19 LSB (fine bench at ff_cold, schematic, 20 samples), because the kit gives L a sigma of 2 nm whatever the device's size, and at L = 0.13 um that term is larger than the threshold and current-factor terms together. Input pairs at L = 0.15 um brought it to 0.15 LSB. They cost 18 % of speed, which a 6x enable pair (from 4x) takes back, so the fine step at ss_cold stayed near 10.3 ps.

Rise minus fall after the cell change
  With the new line cells the pad's rise minus fall reached 75 ps at ss_hot (pin bench, schematic), where the pin's rising edge is slow in the core path and again in the shifter and driver. The first inverter of the tap mux's output buffer sees the slow bus edge, so its threshold is a strong trim for the whole path. Moving it up (1.4/0.5 um in place of 1.0/0.7 um) gave 11 ps at ss_hot but -32 ps at tt and -41 ps at ff_cold, so it sits between at 1.3/0.55 um.

Idle history in the tap mux
  With the enable pair on the output, the selected tap's inner nodes stopped a threshold short of the rail after each bus edge and leaked during an idle (0.8 to 0.95 V and 0.38 to 0.24 V over 200 ns at tt). The first edge after an idle came out 1.77 ps late at tt and 3.78 ps at ss_hot (idle bench, schematic, before the line cells were resized). Each enable device now has a 0.3/0.13 um device of the other type beside it, so the enable is a transmission gate and the inner nodes follow the bus to the rail. Leakage through the added devices then moved the disabled taps' nodes during an idle (0.99 ps at code 56, ss_hot), so disabled taps get 0.15/0.5 um keepers, on only while the tap is off. The error fell to 0.008 ps at tt and 0.25 ps at ss_hot, and the latency grew by 29 and 55 ps.

Idle bench time step
  The first edge after an idle takes another sequence of time steps than the edges inside a burst. At a 20 ps maximum step it scattered by up to 0.75 ps (0.13 LSB at tt), gear integration was worse (2.3 ps), and at 10 ps it stayed under 0.01 ps. The idle bench runs at 10 ps and lets the step grow only in the middle of each idle, which ngspice allows because it reads its largest step anew on each resume. That halved its CPU time and moved no figure by more than 1e-8 ps. The last edge before a pause has no follower in flight when the latency exceeds half a period, and it differs from a settled edge by 0.3 ps at code 56, so the reference edges are taken from inside the burst.

Extracted fine node heavier than estimated
  The drawn stage node carries 13.7 fF of wiring (ten- and nine-finger cells, 149 um line), against the 1.6 fF estimate. Of that, about 2.4 fF couples to each neighbouring stage node, which switches the other way. With the eight- and seven-finger cells the fine step on the extracted line came out 13.85 ps at ss_cold, over the 12 ps limit, and the coarse step only 6.1 to 7.1 fine steps (boundary bench, fine line extracted, no mismatch). Loading the coarse nodes like the extracted fine node would have held the ratio but kept the step over the limit. We went to cells of ten and nine fingers instead, whose smaller step ratio brings the step to 11.1 ps at ss_cold and the coarse step back to 7.4 to 8.8 fine steps, with the coarse nodes left at their estimated load. The ratio then spreads by 15 % over the corners, because the fine nodes carry much more wire than the coarse ones. A narrower layout with shorter stage nodes is the real cure.

Ring operating point at ss_cold
  With the seven-finger slow cell, the ring bench found no operating point at ss_cold ("singular matrix" at a fine-line cell's inner node), while the same cells without the keepers, or with eight fingers in the slow cell, converged. With ring_en low every node is driven, so this is numerical. A 1 Tohm shunt on every node (``rshunt``), beside KLU, converges it. The ring windows also had to grow, because the slower line left only five ring periods at ss_cold in a 35 ns window.

Layout details
  The generator's 0.15/0.5 um always-on device with one gate contact breaks M1.b by itself, so it is drawn with ``gate_to_polycont 0.30``. Joining each inner contact of the enable device only to the matching contact of the input device left every finger pair a separate device for LVS, so a metal2 bar joins them. The generator labels only some contacts of a multi-finger device, so contact positions are taken from the first two contacts and the pitch. The contact roles are counted from the keeper's end, so a cell with an odd finger count keeps its keeper on an inner node.

Fine DNL on the extracted line
  With the cells of ten and nine fingers and the fine line extracted, one of 80 mismatch runs misses the DNL row (0.608 LSB at ss_cold, sample 11; worst 0.52 at tt, 0.59 at ss_hot, 0.43 at ff_cold, from the sign-off configuration's fine bench). The nominal runs already show -0.18 to -0.20 LSB on the last step at every corner, against under 0.1 on the schematic. The fine bench loads the line's output with the level shifter alone, while the top level adds the 8 fF feedback wire and the select's gate, so the last stage drives a lighter node than the stages before it, whose drawn nodes now carry 13.7 fF. The bench's output load must follow the top level, and the last stage's load should match a stage node in the layout.

Operating point of the resized line
  With the ten- and nine-finger cells and the extracted fine line, the clean-clone ``.ci/run`` found no operating point at ss_cold in the pin and idle benches (gmin and source stepping failed, then the transient fallback stopped with a time step too small), and the ring bench at tt converged only through the transient fallback, which the tool notes warn can leave latches unsettled. The ring bench at ss_cold converged with KLU and a 1 Tohm shunt. The failure followed the code and the solver, not a block: at ss_cold only code 0 failed in the pin bench (codes 7, 56 and 63 converged by gmin stepping), and each block alone, and every whole circuit with one block group left out, converged at code 0. No node lacks a DC path (every node of every cell and of the extracted line was checked for a source or drain connection), and with the input low every node is driven, so the circuit has one operating point. ngspice reported the singular matrix at nodes inside the device models (the noise node of a fine-line nmos, the source and gate nodes of the driver's devices) or at a disabled cell's inner node, and which of KLU, the default solver, with or without the 1 Tohm shunt, failed changed from case to case: in 48 operating points (pin bench at codes 0 and 56 and the ring bench, four corners, four solver settings, runs outside the repository) each setting failed or needed the transient fallback somewhere. We take it that Newton's iteration from all nodes at 0 V through some sixty inverting stages of high gain, in models without voltage limiting, steps into regions where a model gives no usable derivative. The cure is a start, not a new solver: the pin, idle and ring benches set each block's output to its logic level for a low input (``.nodeset``), which holds at t = 0, and the solver then finds the same operating point from there. With KLU and the shunt kept, all twelve whole-circuit cases of that matrix converged by gmin or source stepping, and the pin bench at ss_cold gave its rows again (rise minus fall 15.8 ps, no missed edge, schematic of the other blocks with the fine line extracted, ``signoff sim``).

Last fine step short
  With the fine bench loading the line's output as the top level does (level shifter, 8 fF feedback wire, the select's ring gate), the last step was still 0.11 to 0.12 LSB short at every corner (fine line extracted, no mismatch), against 0.18 to 0.20 with the shifter alone. An inner stage node carries 16.5 fF of drawn wire and coupling and the gates of the next stage's fast and slow cells, while the output node carries 8.5 fF of drawn wire and no such gates. Stage 7 is always fast, so the last step is stage 6's, and we take it that stage 7's delay follows the slope stage 6 hands it more strongly on a light load (not simulated separately).
  A disabled fast and slow cell on the line's output, in the top level, brought the last step to 0.04 (tt) and 0.06 LSB (ss_cold) short, but the whole ``signoff run`` then put the idle error at ss_hot at 0.498 LSB, against 0.347 before: the first falling edge after an idle high came out 4.6 to 5.6 ps late instead of 2.5 to 3.4. The disabled cells' common output is driven only through their keepers, so it settles to a rail during an idle and stays between the rails at 200 MHz, and the line's output sees a different charge on the first edge. Plain MOS capacitors of the same gate area (pmos 7.6/0.15 um and nmos 5.7/0.15 um, source and drain on their rails) keep the gate load without a node of their own: the last step is 0.03 (tt) and 0.05 LSB (ss_cold) short, the fine step is 6.71 and 11.21 ps, and the idle error at ss_hot is 0.343 LSB (fine and idle benches through ``signoff sim``, fine line extracted, runs outside the repository).

Clock tree crash on the ring divider
  With ring_half defined at half_reg/Q_N, where the first divider flop drives the second flop's clock and its own D, the ORFS clock tree step ended in a segmentation fault right after it skipped ring_clk (one sink). Defining ring_half at divided_reg's clock pin crashed it too. ring_quarter at divided_reg/Q built normally. The SDC now creates ring_half only when ``::clock_tree_built`` is set, and the flow's post-tree hook sets it, reads the SDC again and runs the timing repair. Before the tree only divided_reg's own toggle path is untimed.

Clock groups read twice
  On the second reading of the SDC after the tree, the first, unnamed clock group (without ring_half) stayed beside the new one, and in that session ring_en into divided_reg's reset was timed as a recovery path from ref_clk to ring_half. The repair inserted 4 buffers and upsized 12 cells on ring_en and still reported -0.9 ns. The same design loaded afresh showed no such path. The group is now named ``ring_crossing``, so the second reading replaces it, and the repair sees no crossing.

Detailed routing time
  At a core use of 45 % and a placement density of 0.65 the detailed router started with 914 violations, mostly Metal2 spacing and shorts at pin access, and needed 231 s on two cores, although global routing used 12 % of the resources. At 35 % and 0.5 it started with 858 and took 142 s, and at 30 % and 0.4 it took 123 s. The flow uses 35 % and 0.5 (runs of the flow differing only in these settings, tracks and layer adjustment as in the kit's notes).

Reset moved pins too early
  A reset in the stop or restore state let the normal exit restore the code or raise pin_en 7 to 27 ns after the reset, before the sequence saw the synchronised reset two cycles later. The code, pin_en and park_b now freeze from the moment the asynchronous reset arrives until the sequence reacts (logic bench, reset in every state).

State unknown after reset at gate level
  The state register had no reset. The RTL reset test passed only because an unknown state falls into the case default, while on the Yosys netlist every output stayed unknown after reset. A pending reset now drives the state to the abort state whatever its value, and park_b rises from the hold bit there (reset test on the RTL and on the netlist).

Icarus and the kit's flops
  Icarus drives the delayed signals of ``$setuphold`` but not of ``$recrem``, so the kit flop's delayed reset floats in simulation. The logic bench writes a copy of the cell models into its run folder without specify blocks, with each delayed signal tied to its pin.

Reset at time 0 in the testbench
  A reset set by a declaration's initialiser gives no falling edge at time 0, so asynchronous clears never fire. The reset test drives rst_n from X to 0 at 1 ps.

Window length and the step's resolution
  Each count is known to one divided cycle, and the report unit adds up to 1/32 ps, so the step (P7 - P0)/14 from a window of 2^13 ref_clk cycles can be off by up to 1.4 % at ss_hot and about 1.3 % at ss_cold, about three times the design review's estimate for DR7. The logic bench's four corner-like cases gave -0.83 % to +0.63 %. The period row (counter_report) is not at risk, with a resolution of about 0.015 %. A window of 2^14 cycles would about halve the step's error at twice the test time, and the product keeps 2^13.

Fine code change settles slowly
  The fine decoder drives the enables of the ten- and nine-finger cells from near-minimum gates, so the enables take a few ns to settle. In the model's block run, the first edge 1.7 ns after a fine code change came out 5 to 8 ps early at tt, while the next edge was settled. The pin-mode block run now uses the period after a fine code change for the taps only, and the ring run leaves out the period after the fine switch. Codes are static in normal mode, so this costs nothing in use.

Stage delays of the fine line are not independent
  A slow stage's slower output edge costs the following fast stage about 4 ps at tt (4.1 ps rising, 3.6 ps falling at stage 7), and on the falling edge another 0.6 to 0.7 ps in the next two stages, which we take to be coupling between neighbouring extracted nodes. Summing node-to-node fast and slow delays left the model 3 to 5 ps short at every fine code but 0 (up to 0.76 LSB at tt). Each slow delay in the model is now an effective value: the stage's own slow delay, less what its slow input cost it, plus what it costs the rest of the line, measured at fine codes 4 and 7. The model error in the sweep then fell to 0.175 LSB at tt (sweep bench, fine line extracted, before the line output's MOS capacitors).

Fine code 1 left at about 1 ps
  The falling edge at fine code 1 stays 0.8 to 1.2 ps long against the model at every tap. We take it that slow stage 0, which follows the tap mux's buffer, costs stage 1 less than an inner stage does; this was not simulated separately.

Idle bench at fs_hot
  At the fs_hot crossing the idle bench stopped with a time step too small at 268.5 ns (261.0 ns once the fine steps ended 2.5 periods after a burst), the instant it resumes with the long idle step while the input is still, both with the disabled load cells and with the MOS capacitors on the line's output (``make crossings``). The Newton iteration fails on the branch current of an ideal source: of Vc2 (code bit 2, held at 0 V), and of the vddio supply once every code line was driven through 1 kohm in a copy of the run (code 0 and 56, 401 s of CPU). The cause is not found yet, so that crossing has no idle figure and stands in the pending list. The four sign-off corners and the other four crossings run through the same switch.

Co-simulated ring 9 % slow
  The co-simulation bench first set ngspice's xtrtol to 7, so that the transistors kept the step control of the other whole-circuit benches, and a 200 ps largest step for its long quiet stretches. Its ring periods then came out 8 to 9 % long (P0 3.95 ns at tt against 3.65 ns on the ring bench), and at ss_hot and ss_cold the P0 count fell below the plausible bound, so the self-test restarted and ended with its error flag. Runs of the ring bench's deck alone at tt (ngspice, fine line extracted, outside the repository) gave the cause: with trtol 7 a 200 ps largest step made P0 8.8 % long and a 50 ps step 3.5 % long, so the time step and not the truncation estimate sets the accuracy there. XSPICE's own trtol of 1 with a 200 ps step put P0 0.5 % long at a third of the CPU time of the 10 ps step, and the bench now keeps it. A 20 ps step with trtol 7 made the ring bench stop with a time step too small at the fine code's switch (node vc2#branch, 131.3 ns).

d_cosim output delay
  d_cosim delays every output event by 1 ns unless told otherwise, so ring_en fell 1.03 ns after the reset. The bench sets a 100 ps delay.

Controller's prints in d_cosim
  Icarus refused a $strobe of the state's name (a method call), and the states were printed before the flags of the same edge had settled. The co-simulation top prints 1 ps after each state change instead.

Fine bench run time
  Each code of the fine benches parsed the netlist again (about 2 s), because alterparam needs a reset, and spent 100 iterations on a plain Newton operating point that failed at every code and corner before gmin stepping took over. The codes are now set with alter on their sources and the benches skip the Newton attempt (noopiter). Every figure at the four nominal corners and of two ss_cold mismatch samples came out unchanged (signoff sim, fine line extracted), and a run takes 12 to 18 % less CPU. The delays are limited by the time step: at tt a 5 ps step moves every delay by about -0.6 ps but the fine step by 0.1 %, and a 20 ps step moves the delays by 1.7 to 2.9 ps, so the 10 ps step stays.

A stop on time moves the edge it lands in
  ``stop when time > T`` makes T a breakpoint, and the steps after it restart short and at first order. Put at 9.2 ns in the boundary bench, inside a measured edge, it moved every falling delay by 0.05 ps at tt (ngspice run of the boundary deck, fine line extracted). The boundary bench now counts edges with stops on node voltages, which add no breakpoint, and stops on time only where the circuit rests or after the last measured crossing.

Pause and resume are not exact
  A pause and resume change node voltages by about 1e-12 V, which grows to microvolts over the following steps. Eight pauses on the pad moved the settled delays of code 56 at ss_cold by 0.011 ps in the pin bench (signoff sim, fine line extracted). The pin bench now pauses once, after its last measured crossing, and the boundary bench only while the circuit rests before an input edge (at most 0.002 ps).

Step limit of the pin bench
  A 40 ps largest step in place of 20 ps moved the pad delay at tt by 20 ps (ngspice run of the pin deck at code 0), so the step limit and not the error control sets the accuracy there. The 20 ps limit stays through every edge, and the step may grow only after the last pad edge, as in the boundary, ring and idle benches while their circuit rests.

Ring start after long steps
  Long steps leave the line nodes ringing by a few microvolts, and the run needs about 2 ns of 10 ps steps to come back to the all-fine solution. Resuming the fine steps 0.8 ns before ring enable moved the ring's start by 0.09 ps at tt (ngspice runs of the ring deck, fine line extracted). The ring bench now resumes them 6.3 ns before ring enable, and every figure then agrees with the all-10-ps run within 2e-4 ps at the four corners (signoff sim), at about 30 % less CPU. The idle bench ends its fine steps 2.5 periods after a burst and resumes them 1.5 periods before the next, half a period beyond the window in which its step is checked, with no figure moving by more than 1e-7 ps.

Sweep time step
  The sweep and the model's pin-mode run took a largest step of 20 ps. With it the sweep at tt gave a smallest step of 5.59 ps (code 32 to 33) and a model error of 0.334 LSB (2.30 ps on the falling edge of code 33), while that edge at fine code 1 came out 1.0 to 1.3 ps long at every other tap. We ran the worst codes of that run again from its own decks with only the step changed, each step with its own pin-mode run and fit (ngspice at tt, fine line extracted, other blocks schematic): codes 0, 1, 8, 9, 15 to 17, 25, 32, 33, 57 and 63 at 10 ps, and codes 0, 1, 9, 15, 16, 31 to 33, 47, 48 and 63 at 5 ps. The 20 ps column is from ``signoff sim signoff/anchron.toml sweep --corner tt -j 2``, and the 10 ps column from the same command at 10 ps (below), which gave exactly the figures of the separate runs at their codes.

  .. list-table::
     :header-rows: 1
     :widths: 46 18 18 18

     * - figure at tt
       - 20 ps
       - 10 ps
       - 5 ps
     * - step from code 15 to 16 (ps)
       - 6.13
       - 5.55
       - 5.46
     * - step from code 31 to 32 (ps)
       - 6.46
       - 5.88
       - 5.78
     * - step from code 32 to 33 (ps)
       - 5.59
       - 6.40
       - 6.39
     * - step from code 47 to 48 (ps)
       - 6.63
       - 6.18
       - 5.99
     * - model error, falling edge of code 33 (LSB)
       - 0.334
       - 0.149
       - 0.152
     * - model error, falling edge of code 9 (LSB)
       - 0.182
       - 0.201
       - 0.190
     * - model error, falling edge of code 1 (LSB)
       - 0.173
       - 0.177
       - 0.191
     * - mean step, (D(63) - D(0)) / 63 (ps)
       - 6.892
       - 6.847
       - 6.836
     * - delay of code 0 (ps)
       - 2540.6
       - 2533.1
       - 2531.3
     * - fit residual (ps)
       - 0.68
       - 0.16
       - 0.14

  From 20 to 10 ps single steps moved by up to 0.81 ps and the model error at code 33 by 0.19 LSB, so the 20 ps step, and not the circuit, made code 33 odd. At 10 and 5 ps its falling edge sits among the other fine code 1 edges. From 10 to 5 ps no step of those codes moved by more than 0.19 ps and no model error by more than 0.015 LSB. The 20 ps step also put every delay of the sweep 6.3 to 11.3 ps late, and it put the fit's latency 6 to 8 ps late, which is why the fit must run at the sweep's step.
  The sweep and the pin-mode run now share a 10 ps step, and the ring run keeps 20 ps. The whole sweep at 10 ps (``signoff sim signoff/anchron.toml sweep --corner tt -j 2`` with ``ANCHRON_PROCESSES=2``) gives a smallest step of 5.55 ps (code 15 to 16, a coarse boundary) and a model error of 0.201 LSB (1.37 ps, falling edge of code 9). The whole run took 2855 s of CPU against 1665 s at 20 ps. The code decks now go four codes at a time to the same processes as the block runs, so no process stands idle after the fit, and the sweep's wall time in two processes (``ANCHRON_PROCESSES=2`` in both runs) stayed at 25 minutes. The model bench's block runs take 213 to 241 s of CPU against 126 to 166 s, and its INL moved from 0.59 to 0.28 LSB at ff_cold and from 0.18 to 0.22 LSB at tt (``signoff sim signoff/anchron.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2`` at both steps).

Boundary step under mismatch
  The nominal boundary rows held, but mismatch did not. Ten samples at ss_cold (``signoff sim signoff/anchron.toml boundary_mc --corner ss_cold``, fine line extracted, coarse line and tap mux schematic, before the changes below) put the 7 to 8 step, mean of both edges, at -0.87 to 2.17 LSB with a sigma of 1.09 LSB. Taken edge by edge the sigma was 2.49 LSB for the pin's rising edge and 1.10 LSB for its falling edge, and four of the ten samples had a single-edge step below zero.

  The step across a boundary is C - (s0 + ... + s6), where C is the tap-to-tap step (a coarse stage, the two taps' inverters and enables) and s_k the fine steps, so its variance is the sum of the parts. We isolated each part by switching the kit's mismatch off (``mm_ok = 0``) on every device outside it, in a copy of the cells, with eight samples at ss_cold each (``--schematic``, so the fine line here is its schematic), on the circuit before the changes below and on the present one. Sigma of the 7 to 8 step in ps:

  .. list-table::
     :header-rows: 1
     :widths: 28 24 24 24

     * - part with mismatch
       - mean of edges
       - rising pin edge
       - falling pin edge
     * - tap path, before
       - 15.5
       - 27.5
       - 8.6
     * - tap path, now
       - 4.2
       - 7.0
       - 4.1
     * - fine line, before and now
       - 5.0
       - 6.9
       - 5.3 and 5.5
     * - coarse line, before
       - 2.6
       - 3.8
       - 3.0
     * - coarse line, now
       - 2.4
       - 3.3
       - 3.1

  Together that is 16.5 ps before and 7.0 ps now for the mean of both edges, 0.66 LSB of the present 10.55 ps step at ss_cold.

  The Pelgrom law for delay (the reference on Vernier converters, section 3) gives the same order. Taking the current's sensitivity as gm/Id times the threshold error, with gm/Id at full gate drive from the kit's models (3.2 /V at ss_cold, 2.0 at tt, 2.5 at ss_hot, 1.55 at ff_cold) and the kit's constants (A_VT 3.9 and 2.2 mV um, A_beta 0.5 and 0.33 % um, 2 nm on L and 4 nm on W), a tap's 0.4/0.13 um nmos has a 6.2 % current error and its 0.8/0.13 um pmos 2.9 %. The rising pin edge drives the bus low through two such nmos in series, onto a bus that is slow because eight taps' drains hang on it, which is why that edge spread most. A line cell's 3.0/0.15 um nmos and 5.5/0.15 um pmos give 2.4 and 1.6 %. The fine line's part is seven times the fine step's sigma (0.72 ps in that run, 0.99 to 1.0 ps on the extracted line), so it alone is about 0.6 LSB at ss_cold.

  Three attempts followed, each measured on ten samples at ss_cold (same bench, fine line extracted).

  1. Taps sized for matching: six nmos fingers and four pmos fingers of 0.4 and 0.6 um, with enables to match, the bus wire raised to 18 fF for the length of a drawn coarse line, and the coarse nodes given the wiring of a drawn node (below). The 7 to 8 step's sigma fell to 0.50 LSB (0.74 rising, 0.85 falling), with a smallest single-edge step of -1.42 LSB.
  2. Line cells balanced for each edge (below) and the splitter retrimmed. The nominal single-edge steps now agree within 0.2 LSB, but this sample draw gave a sigma of 0.80 LSB (0.94 rising, 1.25 falling), because the fine step's own sigma came out 0.99 ps against 0.52 ps in the draw of attempt 1 (the redrawn line changes every sample's numbers). The tap path's share was unchanged.
  3. The taps' pmos path widened to 3.6 um for rise against fall (below), and the dummy cell narrowed. In the clean-clone CI run of 336b813 the 7 to 8 step's sigma at ss_cold was 0.77 LSB (0.96 rising, 1.19 falling), with a fine-step sigma of 0.99 ps, and the smallest single-edge step of the ten samples -1.47 LSB.

  The tap path now adds about 4 ps to the step's sigma, against 15.5 before, and the fine line's seven steps are the larger part. A boundary sigma near 0.27 LSB, which the window of 0.2 to 1.8 LSB needs at three sigma, would need the fine step's sigma near 0.3 ps, about eleven times the input-pair area of today's cells. The line's gates are most of the core power, which is at 0.584 mW of its 0.6 mW at tt, so the per-die boundary rows stay unmet untrimmed. The cure is a calibrated mode with a fine range longer than a coarse step and a per-pin trim table.

Tap path sized for matching
  With the taps' devices at four to six fingers the pad's falling edge came out 97 ps behind its rising edge at tt (pin bench, limit 80 ps), because the bus now fell much faster than it rose. A pmos path 1.5 times the nmos path (3.6/4.0 um) brought it to 46 ps at tt, 28 ps at ss_hot, 48 ps at ss_cold and 50 ps at ff_cold (signoff sim of the pin bench). Lowering the output buffer's threshold instead (1.0/0.7 um) gave 68 ps at tt and ss_hot.

Line cells balanced for each edge
  A slow cell adds a ninth of its edge's delay, and the line cell's pull-up was the slower one. At ss_cold a slow cell added 13.2 ps to a rising output and 9.6 ps to a falling one, and since stages alternate edges, each edge's fine steps alternated between those values (fine bench, 20 samples: worst single-edge DNL 1.09 LSB against 0.58 LSB for the mean). The coarse line, built from the same cell, alternated the same way, so the single-edge step at 15 to 16 was -0.03 LSB on the nominal circuit at ss_cold. Pmos fingers of 0.55 um in place of 0.4 um (input and enable alike, in both cells and in the drawn line) balance the two edges: the nominal single-edge steps are 10.59 and 10.36 ps at ss_cold, the fine step fell from 11.21 to 10.48 ps, and the worst single-edge DNL of 20 samples from 1.09 to 0.87 LSB (fine bench at ss_cold, extracted line). The layout script takes the new widths, and DRC and LVS of the fine line pass.

Coarse node against fine node
  A coarse stage must be about an eighth faster than a fine stage at code 0, because the coarse step is eight fine steps and a fine step is a ninth of a fine stage. The coarse nodes had carried 1 fF of estimated wire against the fine line's drawn 13.7 fF, so the ratio rested on that difference. The coarse nodes now carry the wire of a drawn node (0.72 fF for each finger on the node, 13.7 fF over the fine node's 19), and the ratio is set by their load cell instead: a disabled dummy cell of one finger in place of a nine-finger slow cell. With five fingers every boundary step came out near 3 LSB, with two 1.4 to 2.2 LSB and with one 0.3 to 1.7 LSB (boundary_mc bench, tt, ss_cold, ff_cold). After the changes to the taps and the line cells the boundaries sat at 1.72 to 1.78 LSB at ff_cold, so the dummy's fingers were narrowed to two thirds (0.36/0.2 um).

Steps into chain A and chain B taps
  With the balanced cells the step into a chain B tap (7 to 8) exceeded the step into a chain A tap (15 to 16) by 0.70 LSB at tt and 0.58 LSB at ss_cold, because chain B started late. The splitter's inverter at 2.6/1.45 um reversed it (0.84 LSB the other way at tt), and 2.25/1.25 um brings the two within 0.04 LSB at tt (boundary_mc bench). In the CI run of the present cells every boundary of the full bench lies within 0.07 LSB of the others at tt, ss_hot and ff_cold and within 0.28 LSB at ss_cold.

Fine DNL on the schematic against the extracted line
  The specification judges the fine DNL on schematic transistors, while the sign-off configuration simulates the fine line from its extracted layout. The fine bench's 20 samples at ss_cold with ``--schematic`` (``signoff sim signoff/anchron.toml fine --corner ss_cold --schematic``, present cells) gave a worst DNL of 0.665 LSB (sample 4, one of 20 outside 0.6), a worst single-edge DNL of 1.06 LSB, a nominal step of 7.93 ps and a step sigma of 0.49 ps. The same bench on the extracted line gives a nominal step of 10.48 ps and, in the draw of attempt 2 above, a worst DNL of 0.49 LSB. Two things differ. With the layout key set, the line's schematic carries no wire at all, so its nodes are lighter by the 13.7 fF of drawn wire and its LSB is a quarter smaller, while each device's mismatch stays the same in ps. And a schematic device of ten fingers draws one sample of the kit's size-independent 2 nm on L and 4 nm on W, where the extracted line has a device for each finger whose draws average out. The schematic line is therefore not the circuit that is built, but its DNL row is missed there at ss_cold, and the pending list says so.

Pattern bench time step
  The pattern bench measures all 64 edges of a PRBS7 period, each with another history, so its step stays at 10 ps throughout. At 5 ps the worst spread at ss_hot moved by 0.004 ps (rising) and 0.011 ps (falling) and the delays themselves by 1.1 ps (code 36, ``signoff sim`` with ``--at step=5p``, fine line extracted, other blocks schematic), so the 10 ps step stays. The LSB comes from two short runs of the same deck at codes 0 and 7, which stop after the 200 MHz periods ahead of the pattern.

Parameters for ``--at``
  ``signoff sim --at gap=...`` stopped with "the deck of bench settle never uses {gap}" while the gap was used only inside another parameter's expression. The settle bench now writes the gap into each source line. signoff also names a run's folder after the number it read, so ``--at code=36`` runs in ``tt_code_36.0``, and the page generator finds the folder by corner and parameter name.

First edge after a fine code change
  On the cells before the last resize, the first edge after a change of the fine code came out early at ss_hot, whichever way the code moved: 12.9 to 15.2 ps when it came 1 ns after the change, 5.4 to 7.7 ps at 2 ns and 2.4 to 3.3 ps at 3 ns, while the falling edge 2.5 ns after it was within 0.14 ps of its settled delay (settle bench, ``signoff sim``, fine line extracted, other blocks schematic, segments of 40 ns). Coarse changes alone (0 to 56) were settled at the first edge. The decoder outputs settle within 0.6 ns, but each enable line carries about 40 um of enable gate and 15 to 23 fF of wire behind its 0.84/0.42 um buffer, so s reaches 90 % of its swing 1.1 to 1.7 ns after the change and sb, which follows it, 1.9 to 2.6 ns after it. As the enable devices of the newly disabled cells turn off, their gate swing pushes each inner node whose input device is off 60 to 70 mV beyond its rail, and only the 0.15/0.5 um keeper pulls it back, with a time constant of about 1.2 ns (inner nodes probed in a copy of the run). The first edge through the line shares that charge with the stage nodes and comes out early, and it takes the charge up, so the edges after it are settled. Four times wider enable buffers (3.36/1.68 um) moved the error at 1 ns to 6.7 to 7.7 ps, and 0.15/0.13 um keepers with the old buffers to 0.6 to 4.4 ps. Both together brought the first edge at 1 ns within 0.07 ps, but the fine step at ss_hot fell from 11.18 to 9.83 ps, because a disabled cell with a stronger keeper is a stronger inverter beside the enabled one. With the wider buffers, 0.15/0.25 um keepers gave 1.25 to 1.56 ps at a step of 10.70 ps, and 0.15/0.2 um keepers 0.49 to 0.71 ps (under 0.07 LSB) at a step of 10.47 ps (runs outside the repository on copies of the extracted fine line, keepers changed in the fine line only). The last pair brings the settling to about 1 ns, at the cost of a fine step 6 % shorter and a coarse-to-fine ratio 7 % higher unless the coarse line's keepers follow. None of these moved the core power at tt in the pin bench by more than 0.0005 mW (0.5576 mW). The cells are unchanged, and the settle page gives the wait after a code change, since codes are static in normal mode.

Ring faster than the plausible range
  The resized taps and line cells took the ring's P0 at ff_cold from 2.39 to 2.18 ns (ring bench, signoff sim), below the self-test logic's lower bound of 2.2 ns. A good die would have counted 18,806 divided cycles in the product's window against at most 18,618, restarted once and set the error flag. The lower bound is now 1.95 ns, above a third of the slowest period (5.43 ns at ss_hot), the logic testbench takes its periods from the present ring bench, and the flow times ring_clk at 2.0 ns instead of 2.2 ns (setup slack 1.503 ns, hold 0.112 ns, ``make flow``).

Fine codes in one run
  The fine bench runs its eight codes in one transient from one operating point, with f0..f2 stepped through the decoder while the input rests. Two effects set its schedule. First, a rise that follows a fall by 2.65 ns, as in the measured period of a run from the code's own operating point, comes out earlier than a rise after a rest: by 0.21 and 0.37 ps at codes 0 and 7 at tt, and by 0.35 and 0.65 ps at ss_cold, while the falls do not depend on the gap. An edge leaves the inner nodes of the disabled cells past the rail, and their keepers take a few ns to restore them. With 1.5/0.13 um keepers in a copy of the netlist the difference was gone. So each code gets a warm-up period and then the measured one, 4 ns apart as before.

  Second, a code change kicks the inner node of each newly disabled fast cell past vdd through the overlap capacitance of its enable device (78 mV at ss_hot), and the keeper restores it with a time constant of about 1.4 ns at ss_hot and 0.75 ns at ss_cold. The enables themselves are within 1 mV of the rail 4 ns after a change. We measured the settling as the first edge after a code change against the first edge after a long rest at the same code. Rises were within 0.05 ps 5 ns after a one-step change at ss_cold (6 ns for 7 to 0), and at ss_hot about 7.7 ns after (0.17 ps left at 6 ns, 0.5 ps for 7 to 0). Falls settled within 2 ns. We take it that an input period resets the kicked nodes, because the measured delays after a warm-up period agree with the former bench within 0.016 ps at ss_hot when the warm-up starts 0.5 ns after the change, and within 0.006 ps at 2.5 ns. The bench sets each code 9 ns before its warm-up period, where even a first edge has settled. The wait runs at long steps and costs about 0.5 % of the run.

  The step is 10 ps from 50 ps before the warm-up falling edge and each measured edge to that edge's fout crossing. Long steps through the warm-up rise and through the rests moved no delay by more than 0.006 ps, but through the warm-up falling edge they moved the measured rises by up to 0.16 ps (tt). The deck checks the largest step of each 10 ps window.

  On the cells before the last resize, every delay agreed with the former bench within 0.006 ps at the four corners and within 0.002 ps in the four ss_cold mismatch samples of ``signoff sim --samples 4``, the fine step within 0.0007 ps and the DNL within 0.0005 LSB (fine line extracted). A run takes 44 to 72 s of CPU against 81 to 100 s (both decks run side by side at each corner on a loaded machine), 25 to 45 % less, with 30 to 48 % fewer Newton iterations. The saving is smallest at the ss corners, where the warm-up falling edge and the measured pair, whose edges overlap in the line, still need 5 ns of 10 ps steps per code against 7.5 ns before.

Short boundary bench
  The short boundary bench (boundary_mc) measures codes 0, 7 and 8 and one boundary pair, set by its parameters low and high, on the boundary bench's circuit in one transient. It follows the fine bench's schedule, with the warm-up and measured periods 6 ns apart as in the boundary bench. A change of the coarse bits alone (8 to 16) settled completely within 2 ns at ss_hot, and the changes that also step the fine code (7 to 8, 55 to 56) left 0.25 and 0.16 ps on the first rise after 6 ns and 0.02 ps after 9 ns, so the 9 ns wait of the fine bench holds for both decoders. Its delays agree with the boundary bench within 0.002 ps at the four corners (nominal, fine line extracted), and a run takes 72 to 114 s of CPU on a loaded machine.

  In its first version the stop for the measured fall was armed while out_n had not yet followed a warm-up fine_out edge that came 0.56 ns before the wake-up (ss_cold). The stop fired at once, the measured period ran at long steps, and the delays of codes 0, 7 and 8 came out 88 to 173 ps long. Both benches now wait for out_n before they arm that stop, and a window with a step over 10 ps ends the run with an error.

Fingers of the extracted line
  Magic extracts every finger of the fine line as a device of its own, 702 devices where the schematic has one multi-finger device per position, and the devices' model evaluation took 93 % of the CPU time of a whole-path run (ngspice's rusage, boundary deck at code 8, tt). The nominal benches therefore run on a copy of the corner's netlist in which the fingers that share all four nets, model, length and width are one device with m set to their count and their mean areas (``anchron/fingers.py``), 158 devices in all. Merging them into ng instead took 80 ps off the path delay, because the kit's device counts the junctions' gate edge of one finger only: four fingers gave 0.80 fF at the drain and one device with ng=4 gave 0.62 fF, while m=4 gave the same 0.80 fF. With m, the boundary deck at code 8 (tt, ngspice outside the repository) gave the same delays to 1 fs in 17.4 s of CPU against 36.8 s. In ``signoff sim`` at tt every figure of the model and boundary benches came out as before and the pin bench's within 1e-5 mW, the sweep gave 6.005 ps as its smallest step and 0.207 LSB of model error, and the model's block runs took 158 s of CPU against 345 s. The co-simulation moved slightly (count error 0.543 against 0.530 counts, P0 3.314 against 3.320 ns at tt), because its 200 ps step is set by the truncation error, which ngspice estimates device by device. Its CPU time at tt fell from 1322 to 820 s. The mismatch benches (fine, boundary_mc) keep every finger, because each finger draws its own mismatch and a merged device would draw one. For them the netlist stays as sign-off writes it.

Model's ring run at ss_cold
  In the clean-clone CI run of 336b813 the model's ring block run at ss_cold found no operating point: gmin and source stepping failed, and the transient that followed stopped with a time step too small at the pad. At tt the same run needed the transient operating point after all three steppings failed. The cause was the deck's code pins. Pins c1 and c2 hung on c0 through 0 V sources, as the ring bench's c1, c2, c4 and c5 did. Each pin on its own source to ground, as in the model's pin-mode run, let dynamic gmin stepping converge at once. In ngspice runs of the ring deck at tt (outside the repository, fine line extracted with its fingers merged), neither the pad's state, the tap, pin_en, the divider flops nor a 1 Gohm rshunt made the operating point converge, while the separate sources did. Every code pin of the model's ring deck and of the ring bench now has its own source. With that, ``signoff sim signoff/anchron.toml model --corner ss_cold`` gave an INL of 0.508 LSB, and at tt every model figure stayed as before.

Co-simulation time-out at ff_cold
  In one clean-clone CI run the co-simulation at ff_cold was stopped by sign-off's 30-minute watchdog before it printed, while ss_hot and ss_cold finished in about 20 minutes. The window is a fixed number of reference clock cycles, and at ff_cold the ring runs fastest (2.18 ns at P0), so that corner has the most ring edges and time steps. Other simulations ran beside CI on the same cores, which stretched its wall time. The watchdog is now 60 minutes; the bench itself is unchanged.
