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
