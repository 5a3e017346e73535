Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. Each row gives the failing case, its severity, the fix and the run that covers it. Cases 10 and 11 came from a second reading of the plan.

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
     - ring bench, entering from code 0 with the pin toggling; the logic bench (not built)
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
     - logic bench (not built)
   * - DR7
     - A window of 2^10 reference cycles moves the reported step by 4 % at ss_hot.
     - medium
     - A window of 2^13 cycles of 50 MHz.
     - logic bench (not built)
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
     - ring bench (pad held high from ring enable to the end of exit, row pad_parked); the logic (not built)
   * - 11
     - The planned 1.0 to 4.0 ns plausibility window accepts a three-edge ring at ss_hot and rejects a good slow ring.
     - medium
     - Set the bounds from the ring's fastest P0 and slowest P7 with margin, and keep the lower bound above a third of the slowest period. On the schematic (ring bench, all four corners) P0 is 2.13 ns at ff_cold and P7 is 5.30 ns at ss_cold, so a third of the slowest period is 1.77 ns.
     - ring bench prints P0 and P7 at every corner; the logic bench (not built)
