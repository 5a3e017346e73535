Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. Each row gives the failing case, its severity, the fix and the run that covers it. Cases 10 and 11 came from a second reading of the plan, and cases 12 to 17 from a review of the first-cut schematic, which simulated it outside CI at the locked and crossing corners, with another mismatch draw, idle benches and a ten-stage cell chain. Cases 18 and 19 came from a reviewer who had no part in the new line cell and tried to break it at the corners and at mode changes. Cases R10 to R16 came from a review of the complete circuit with the fine line drawn, which simulated it outside CI on a copy with signoff's own mismatch draws, pseudo-random data and a raised coarse wire estimate. Cases 23 to 25 came from a reviewer who had no part in the resized taps, line cells and coarse load and tried to break them at the corners and at mode changes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The select ends in one NAND2, so chain B either stops in ring mode or starts a gate after chain A. The 7 to 8 and 15 to 16 boundary steps land near -0.2 and 2.5 LSB.
     - high
     - A splitter (transmission gate for A, inverter for B) and five untapped head stages. The lag at t0 and t1 must stay under 0.2 LSB.
     - boundary bench at all four corners (lag printed); ring bench
   * - DR2
     - Each final driver device was fed from one shifter side, so one was switched off by the slow shifter edge. Both conduct together and rise minus fall exceeds 80 ps at ss_cold and at the sf and fs crossings.
     - high
     - Break-before-make driver. Each output device is switched off by the fast falling edge of its own shifter side.
     - pin bench (final-gate overlap); driver block bench at sf and fs, -40 C and 125 C
   * - DR3
     - Self-test changed the coarse code while edges were in the line, leaving three edges in the ring and a step a third of the real one.
     - high
     - Separate pin_en and ring_en. Block the pin, wait, set coarse 7, wait, close the ring. Only the fine code changes while the ring runs.
     - ring bench, entering from code 0 with the pin toggling; logic bench, three-edge cases
   * - DR4
     - The level shifter followed the ring in self-test and put a sub-GHz clock on the pad.
     - medium
     - The shifter's first gate is a NAND2 with park_b, which parks the pad.
     - ring bench with shifter, driver and 5 pF
   * - DR5
     - The pin bench measured codes 0 and 63 only, while codes 7 and 56 pair the tap chains and fine parity differently.
     - medium
     - Pin bench at codes 0, 7, 56 and 63, reporting the worst.
     - pin bench; 64-code sweep at tt
   * - DR6
     - A 12-bit counter wraps at ff_cold, and a stopped ring divides by zero.
     - medium
     - 16-bit counters, flags for zero, overflow and implausible counts.
     - logic bench, cases dr6_fastest, dr6_three_edge_fastest, dr6_overflow and dr6_zero_count
   * - DR7
     - A window of 2^10 reference cycles moves the reported step by 4 % at ss_hot.
     - medium
     - A window of 2^13 cycles of 50 MHz.
     - logic bench, cases dr7_tt, dr7_ss_hot, dr7_ss_cold and dr7_ff_cold
   * - DR8
     - The coarse to fine ratio drifts when the slow cell is not a scaled fast cell or the nodes are loaded differently. The boundary step moves about 8 LSB per relative change of Tslow/Tfast - 1.
     - medium
     - The slow cell is the fast cell with every width scaled by one factor. Each coarse stage is a fine stage at code 0.
     - boundary bench at all corners
   * - DR9
     - The plan had no CI time budget.
     - medium
     - A CI time table from measured runs, a lean sweep, faults aimed at short benches.
     - CI time table in the README
   * - 10
     - Parking forces the pad high, so a pin idling low goes high for the whole self-test. On exit, raising pin_en and park_b together drops a high pad until the level crosses both lines.
     - medium
     - The pad parks high, and self-test starts with the pin held high. On exit pin_en rises two ref_clk cycles before park_b.
     - ring bench (pad held high from ring enable to the end of exit, row pad_parked); logic bench, order checks at every exit
   * - 11
     - The planned 1.0 to 4.0 ns plausibility window accepts a three-edge ring at ss_hot and rejects a good slow ring.
     - medium
     - Set the bounds from the ring's fastest P0 and slowest P7 with margin, and keep the lower bound above a third of the slowest period. On the schematic (ring bench, all four corners) P0 is 2.13 ns at ff_cold and P7 is 5.30 ns at ss_cold, so a third of the slowest period is 1.77 ns.
     - ring bench prints P0 and P7 at every corner; logic bench, cases plausible_range, range_* and beyond_*
   * - 12
     - The delay depended on the input's history. At code 36 an edge after 200 ns of idle reached the pad 20.5 ps late at tt and 51.5 ps late at ss_hot (3.6 and 5.5 LSB). Each line stage's disabled cell kept floating inner nodes between its enable and input pairs, which shared charge with the output and leaked while the line idled. The tap mux taps, with the enable pair on the output, kept a floating inner node too.
     - high
     - A weak always-on device (0.15/0.5 um) across each enable device of both line cells, and a cure in the tap mux that puts no always-on path on the bus. Project row idle_error, at most 0.5 LSB at every corner.
     - idle bench at every corner, codes 0 and 56; a 5 us idle run (``make idle-long``); planted fault that removes the keepers from the line cells
   * - 13
     - The fine, boundary and sweep benches measured only the second period of the input, which hid case 12.
     - medium
     - The locked rows keep their settled measurement, and the idle bench measures the first edge after an idle of each sense.
     - idle bench
   * - 14
     - The coarse step was 9.4 to 10.4 fine steps against 7.2 to 8.8, so both boundary rows failed. The slow cell's fingers were 8/9 as wide as the fast cell's, and the narrow fingers moved the slow-to-fast ratio by 13 % between ff_cold and ss_cold.
     - high
     - Slow and fast cells of equal fingers, so the ratio is a finger count (nine and ten on the final cells, sized for the extracted line), couplers at a tenth of a fast cell, and the splitter's inverter sized for no lag at ss.
     - boundary bench at all four corners
   * - 15
     - Fine DNL under mismatch reached 0.85 LSB (12 of 80 runs outside 0.6).
     - high
     - Input pairs at L = 0.15 um, because the kit's size-independent 2 nm sigma on L dominates the step's mismatch. A smaller coarse-to-fine ratio (case 14) helps as well.
     - fine bench, 20 samples at every corner
   * - 16
     - Extraction moves the coarse-to-fine ratio. 1 fF more on an extracted fine node of about 20 fF moves it by 5 %.
     - high
     - The fine line was drawn and extracted before the coarse line was frozen. Its stage node carried 13.7 fF of wiring, far above the estimate, and loading the coarse nodes alike left the fine step over 12 ps at ss_cold, so the cells went to ten and nine fingers with the coarse nodes at their estimated load. The boundary rows are met with the fine line extracted, and the ratio spreads by about 15 % over the corners.
     - boundary bench with the layout of anchron_fine, four corners
   * - 17
     - The input buffer, select, splitter and both decoders had no reason beside their sizes.
     - low
     - Reasons added.
     - reading the netlists
   * - 18
     - With the seven-finger slow cell and the keepers, the ring bench found no operating point at ss_cold (singular matrix at a fine-line cell's inner node), so the ring rows had no value there. Removing the keepers or giving the slow cell eight fingers converged it.
     - high
     - A 1 Tohm shunt on every node beside KLU. With the ten- and nine-finger cells the pin and idle benches then failed at ss_cold and the ring at tt needed the transient fallback, with the singular matrix at model-internal nodes, so the whole-circuit benches now start the iteration from each block output's logic level (nodesets) and keep KLU and the shunt. With the input low every node is driven, so the circuit has one operating point and no second state is hidden by the start.
     - pin, idle and ring benches at all four corners
   * - 19
     - The keepers restore a disabled cell's inner nodes in nanoseconds, because the 6x enable pair gives those nodes a large capacitance. In a ten-stage chain at ss_hot an edge after 5 to 200 ns of idle came out 1.2 to 1.6 ps late and one after a 1 ns pulse 7.5 ps early. Through the front end, coarse line and fine line at ss_hot that was +3.4 to +4.1 ps after 200 ns (0.41 LSB) and -17 to -18 ps after a 1 ns pulse (1.8 LSB), with the eight- and seven-finger cells.
     - medium
     - Not fixed yet. Stronger keepers shorten the recovery but raise the coarse-to-fine ratio, which the boundary rows have no room for at ff_cold. The idle bench measures 200 ns idles only.
     - idle bench (200 ns); the pattern row of the pending list
   * - 20
     - A co-simulation of the self-test controller around the transistor circuit at the product's window would take hours. Two counts of 2^13 cycles of a 50 MHz ref_clk are about 330 us of ring, and the ring bench simulates 250 ns of the whole circuit in about 11 min of CPU at ss_cold, so one corner would need about 240 hours.
     - medium
     - The discard count and the window length are parameters of the logic (64 and 2^13 in the product). The co-simulation runs two discards and a 16-cycle window on a 160 MHz ref_clk (735 ns of whole circuit, 620 to 1133 s of CPU a corner in a signoff sim run) and checks each count against window/(4P) within one count, and the step's accuracy stays with the counter_report and ring_step rows. At its rate of about 1.2 s of CPU per simulated ns at tt, the product's window would take about 110 hours a corner.
     - cosim bench at the four corners (rows cosim_count, cosim_pad_parked and cosim_sequence); logic bench at the product's window
   * - 21
     - The planted fault that must move a model figure cannot go into the fine line. Every bench simulates the extracted line, so a patch to its schematic moves nothing.
     - medium
     - The fault goes into a schematic block: tap 4's input pair in the tap mux at one finger. With the earlier taps of two fingers, on a patched copy at tt the boundary bench gave boundary steps of -16.6 and 18.8 LSB, and the model bench's fit moved tap 4's boundary offset from -0.24 to 119.6 ps (every other parameter by at most 1.1 ps).
     - fault tap_half_width, aimed at boundary_step_max
   * - 22
     - A reset during self-test that restores the code and pins at once can cut an edge in flight in the coarse line, which can leave three edges in the loop.
     - medium
     - On reset ring_en falls at once, the code and pin_en follow two ref_clk cycles later, and park_b two cycles after that. The code, pin_en and park_b freeze from the moment the asynchronous reset arrives until the sequence reacts.
     - logic bench, a reset in every state of the sequence with the order of ring_en, code, pin_en and park_b checked; the planted fault logic_park_before_pin
   * - R10
     - The boundary rows rested on the coarse line's wire estimate, 0.6 fF a node against the drawn fine node's 13.7 fF. With 3 fF a coarse node the largest boundary step at ff_cold went from 1.64 to 2.20 LSB.
     - high
     - The coarse nodes carry the wire of a drawn node (0.72 fF a finger, 7.9 fF), and the coarse-to-fine ratio is set by a one-finger dummy load cell in place of the nine-finger slow cell, so the coarse node is lighter by design. Drawing and extracting the coarse line and tap mux is still to come.
     - boundary bench at the four corners; the drawn coarse line in the pending list
   * - R11
     - The coarse boundary was not monotonic on many dies. Ten samples at ss_cold put the 7 to 8 step, mean of both edges, at -0.87 to 2.17 LSB (sigma 1.09), and -2.4 to 6.2 LSB for single edges. Most of it was the tap path: 0.4/0.13 um nmos in series onto a slow bus.
     - high
     - A mismatch budget by part with isolation runs, taps sized for matching (sigma of the 7 to 8 step 0.50 LSB in the next draw), and rows on every sample. The fine line's seven steps are now the larger part, and a boundary sigma near 0.27 LSB would need about eleven times the line's input-pair area, beyond the core power row. The per-die rows stay unmet untrimmed, and the cure is a calibrated mode.
     - boundary_mc bench, ten samples at the four corners (rows boundary_sampled_min, boundary_sampled_max, boundary_sampled_edge)
   * - R12
     - The fine step exceeded 12 ps on 6 of 20 samples at ss_cold and 2 of 20 at ss_hot, while the locked row judged only the nominal 11.21 ps.
     - high
     - A row on every sample. The balanced line cells lower the nominal step at ss_cold to 10.48 ps (extracted line). Its sigma of about 1 ps still puts the largest of 20 samples over 12 ps.
     - fine bench, 20 samples at the four corners (row fine_step_sampled)
   * - R13
     - The DNL row averages the two edges, but each pad edge is delayed on its own. The worst single-edge DNL of the same samples was 0.84 to 1.09 LSB, because a slow cell added 13.2 ps to a rising output and 9.6 ps to a falling one at ss_cold.
     - high
     - Line cells with 0.55 um pmos fingers, so both edges get the same extra delay (nominal single-edge steps 10.59 and 10.36 ps at ss_cold), and a row on the worst single-edge DNL of every sample.
     - fine bench, 20 samples at the four corners (row fine_dnl_edge)
   * - R14
     - The first edge 1.7 ns after a fine code change came out 5 to 8 ps early at tt, and no figure bounded the settling after a code change.
     - medium
     - A settle bench outside CI (``make settle``) measures the time from a code change to the first edge within 0.1 LSB and 0.05 ps of that code's settled delay, and the datasheet states it.
     - ``make settle``, outside CI
   * - R15
     - The sweep and the model's block runs used a 20 ps time step, which moved delays by as much as the model-match figure.
     - medium
     - Both run at 10 ps, which holds their figures within 0.19 ps and 0.015 LSB of a 5 ps run at the worst codes (smallest step 5.55 ps, model error 0.201 LSB at tt). The sweep then takes about 2850 s of CPU against 1665 s.
     - sweep bench; the runs at 20, 10 and 5 ps in the design notes
   * - R16
     - Data-dependent delay grows fast below the product's shortest pulse: at 1.25 ns per bit an edge after a single bit came out 32 ps early at ss_hot.
     - medium
     - A pattern bench outside CI (``make pattern``) runs a pseudo-random pattern at 2.5 ns per bit through the whole circuit at the four corners and reports each edge's delay against its preceding pulse, and the datasheet states the spread and the minimum pulse width.
     - ``make pattern``, outside CI
   * - 23
     - With the resized line the ring's fastest period fell to 2.18 ns (P0 at ff_cold, ring bench), below the self-test logic's plausible lower bound of 2.2 ns. A good die then counts 18,806 divided cycles in the product's window against a highest plausible count of 18,618, restarts once and sets the error flag.
     - high
     - The lower bound is 1.95 ns, 10 % below the fastest P0 and above a third of the slowest period (5.43 ns at ss_hot, a third 1.81 ns). The logic testbench takes its ring periods from the resized ring bench.
     - logic bench (case plausible_range); cosim bench at ff_cold
   * - 24
     - An edge after a short pulse comes out early: at ss_hot and code 63, -9.5 ps after a 1.5 ns low pulse and -183 ps after a 1.0 ns one, where the pad swings to only 0.71 V of 3.0 V. The datasheet gave no minimum pulse width.
     - medium
     - The datasheet states the minimum pulse width at the pad, from the pattern bench.
     - ``make pattern``, outside CI
   * - 25
     - The idle bench measured codes 0 and 56 only, both at fine code 0. At code 63 the disabled cells are the fast cells with their larger enable pair, and the first edge after 200 ns idle low came out 4.79 ps late at ss_hot (0.458 LSB, limit 0.5) against 0.300 LSB at codes 0 and 56.
     - medium
     - Code 63 is added to the idle bench. If it passes 0.5 LSB on the drawn coarse line, the fast cell's keepers are scaled with its enable pair.
     - idle bench at the four corners
   * - 26
     - Documents gave fine-line-output boundary steps as pad figures, a DNL margin resting on one mismatch draw, no scope for core power, and old model defaults as the present fit.
     - medium
     - Each statement names its scope.
     - no run
