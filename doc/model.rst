Real-number model
=================

The model in ``model/anchron_model.sv`` stands in for the transistors wherever a record is too long for ngspice: the self-test logic's bench and the 64-code INL at every corner. It is a SystemVerilog module on real numbers with a timescale of 1 ps / 1 fs, and it runs in Icarus (``iverilog -g2012``). Its parameters are fitted at each corner from short runs of the transistor blocks, with the fine line extracted, and the 64-code sweep holds the model against the whole circuit at tt.

Ports and bench variables
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - name
     - kind
     - function
   * - ``in``
     - input
     - the core signal (the pin)
   * - ``code[5:0]``
     - input
     - delay code, coarse tap in bits 5 to 3 and fine code in bits 2 to 0
   * - ``pin_en``, ``ring_en``, ``park_b``
     - input
     - mode pins as on the cell
   * - ``pad``
     - output
     - follows ``in`` by the delay of the code while ``park_b`` is high, and is high while ``park_b`` is low
   * - ``ring_clk``
     - output
     - rests high while ``ring_en`` is low, and toggles while ``ring_en`` is high and ``pin_en`` low
   * - ``ring_p0_ns``, ``ring_p7_ns``
     - real
     - ring period at fine codes 0 and 7, set from the parameter file at time 0; a bench may assign them at any time
   * - ``ring_edges``
     - integer
     - 1 normally; 3 gives a three-edge ring, at a third of the period
   * - ``ring_stopped``
     - reg
     - 1 stops the ring, and ``ring_clk`` holds its level

Every pin edge is scheduled with the delay of the code it enters under, as a transport delay, so no edge is lost and a code change leaves edges in flight alone. A pin edge while ``pin_en`` is low is blocked, as in the cell. The ring clock's first edge (falling) comes ``ring_start_ns`` after ``ring_en`` rises, and the period at fine code k is P0 + (P7 - P0) k / 7. With ``ring_en`` and ``pin_en`` both high, which is no mode of the cell, ``ring_clk`` is unknown. A coarse code change while the ring runs prints a warning, because on the cell it can leave three edges in the loop.

Delay of a code
---------------

For each edge of the pin, the delay of code 8t + f (tap t, fine code f) is

    D = L + (C\ :sub:`1` + ... + C\ :sub:`t`) + B\ :sub:`t` + sum over stages j < f of (S\ :sub:`j` - F\ :sub:`j`)

with B\ :sub:`0` = 0. The parameters come from a plain text file named by the plusarg ``+anchron_params=PATH``, one ``name value`` a line, which must give each of the 61 parameters exactly once. Without the plusarg the model keeps the values of an earlier circuit, which do not match the present cells, so a bench must always give a parameter file.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameter (``rise`` or ``fall`` is the pin's edge)
     - meaning
   * - ``latency_rise_ps``
     - L, the delay of code 0 from the pin at vdd/2 to the pad at vddio/2, into 5 pF
   * - ``coarse_rise_ps_k``, k = 1 to 7
     - C\ :sub:`k`, arrival at tap k less arrival at tap k - 1
   * - ``boundary_rise_ps_k``, k = 1 to 7
     - B\ :sub:`k`, the tap mux's delay from tap k less its delay from tap 0
   * - ``fast_rise_ps_j``, j = 0 to 6
     - F\ :sub:`j`, delay of fine stage j with its fast cell, after a fast stage
   * - ``slow_rise_ps_j``, j = 0 to 6
     - S\ :sub:`j`, effective delay of fine stage j with its slow cell (see below)
   * - ``ring_p0_ns``, ``ring_p7_ns``, ``ring_start_ns``
     - ring periods at fine codes 0 and 7, and the time from ``ring_en`` to the first ring clock edge

Stage 7 is always fast, so its delay stays in the latency.

A slow stage hands the next stage a slower edge, and that costs the next fast stage about 4 ps at tt (measured at stage 7: 4.1 ps on the pin's rising edge and 3.6 ps on its falling edge). On the extracted line the cost reaches further on one edge, through the coupling between neighbouring stage nodes: at fine code 4 the falling pin edge also comes 0.7 ps and 0.6 ps later through stages 5 and 6. Node-to-node stage delays alone therefore put the model 3 to 5 ps short at every fine code but 0, up to 0.76 LSB at tt. So S\ :sub:`j` is taken as the stage's own slow delay, less what its slow input costs it, plus what its slow edge costs the rest of the line. Summed over the slow stages this gives every fine code, because the costs of the inner stages cancel and only the cost at the first fast stage is left.

Fit from block runs
-------------------

The model bench (``model``, a command bench of ``signoff``, ``python3 -m anchron.model``) and the sweep both run ``anchron.model.fit_corner`` at their corner. It makes two ngspice runs of the cell with every block as at the top level and the fine line extracted, and reads each block's delay between its own nodes.

The pin-mode run feeds the sweep's pin (3.5 ns high, 7.2 ns period, 50 ohm) for one warm-up period at code 0 and eight measured periods at codes 0, 8, 16, 28, 36, 47, 55 and 63, so every tap is selected once. Each code is set 0.3 ns before its period, while the tap mux and the fine line are quiet. Each saved node (taps t0 to t7, ``mux_out``, fine stage nodes n1 to n7, ``fine_out``, pad) must cross its level exactly once for each pin edge, or the run fails. From these crossings:

- the tap arrivals of the selected taps give the coarse steps, and the mux delays the boundary offsets;
- the periods at fine code 0 give the fast delays, those at fine code 7 the slow ones;
- fine code 4 gives the cost of a slow stage on the rest of the line for the inner stages, by the sense of the first fast stage's output edge, and fine code 7 the cost at stage 7 together with the level shifter and driver;
- the latency is the one that fits all settled periods best, and the largest remaining gap is printed as ``fit_residual_ps``.

The fine line's decoder drives the enable pairs of ten- and nine-finger cells from gates near minimum size, so the enables move for a few nanoseconds after a fine code change. The first edge through the line 1.7 ns after a change came out 5 to 8 ps early at tt, and the edge after it was settled. The periods right after a fine code change (codes 28 and 47) therefore serve the taps only.

The pin-mode run and the sweep both take a largest time step of 10 ps, because the sweep holds the model against its own delays, absolute delays included. A 20 ps step put every delay of the path 6 to 11 ps late and moved single steps by up to 0.8 ps (see the design notes, Sweep time step). The ring run keeps its 20 ps step, since its periods do not enter those delays. Both runs simulate the corner's netlist with the extracted line's parallel fingers merged into one device each, which gives the same delays at about half the CPU time (see the design notes, Fingers of the extracted line).

The ring run holds the pin off and the pad parked, sets coarse code 7 and raises ``ring_en``, with the divide-by-four on kit flip-flops loading the ring clock as in the ring bench. P0 is the first period after the start. The fine code then steps to 7 with the ring running, and P7 is the second period after that. The windows are sized from the pin-mode run's path to the line's end, so the ring run follows the pin-mode run.

The ring period is interpolated linearly between fine codes 0 and 7, while the transistors' fine steps are not quite equal. In the sweep at tt, the sum of the rising and falling delays at codes 57 to 62 lies up to 1.0 ps below the straight line from code 56 to 63, which is 0.03 % of the period. The ring itself was not run at inner fine codes.

Figures
-------

The model bench then writes ``anchron_params.txt`` and ``model_delays.csv`` in its run folder, runs the model in Icarus over all 64 codes with both edges (``model/anchron_model_codes.sv``) and prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - ``model.inl_lsb``
     - largest \|INL\| of the model over the 64 codes, with D the mean of both edges, against the straight line through codes 0 and 63, in the corner's LSB (the mean fine step (D(7) - D(0)) / 7)
   * - ``model.fine_step_ps``, ``model.lsb_ps``
     - the model's mean fine step and its mean step over the 64 codes, (D(63) - D(0)) / 63
   * - ``model.latency_ps``, ``model.coarse_step_ps``
     - D(0), and (D(56) - D(0)) / 7
   * - ``model.boundary_offset_ps``
     - the largest boundary offset, mean of both edges
   * - ``model.p0_ns``, ``model.p7_ns``, ``model.ring_start_ns``
     - the fitted ring parameters
   * - ``model.fit_residual_ps``
     - largest gap between the model and the settled periods it was fitted to
   * - ``model.cpu_s``
     - CPU time of the two ngspice runs

The sweep prints ``sweep.model_error_lsb``: the largest difference between the model and the transistors over all 64 codes, each edge compared on its own by absolute delay, in the LSB of the sweep's own mean step, (D(63) - D(0)) / 63. It also prints ``sweep.cpu_s``, the CPU time of all its ngspice and Icarus runs, block runs included.

Results
-------

Every figure below is from ngspice runs with the fine line extracted and every other block from its schematic, with the pin-mode run at its 10 ps step. The model bench's figures come from one ``signoff sim signoff/anchron.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2``, and the model error from ``signoff sim signoff/anchron.toml sweep --corner tt -j 2``, which made its own block runs and fit.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - INL of the model (LSB, stretch limit 1)
     - 0.22
     - 0.44
     - 0.59
     - 0.28
   * - fine step of the model (ps)
     - 6.90
     - 11.29
     - 11.52
     - 4.45
   * - latency, code 0 (ps)
     - 2533
     - 4081
     - 3688
     - 1700
   * - mean coarse step (ps)
     - 54.7
     - 85.9
     - 84.2
     - 36.8
   * - largest boundary offset (ps)
     - -0.19
     - -0.38
     - -0.40
     - -0.38
   * - P0 (ns)
     - 3.662
     - 5.871
     - 5.891
     - 2.419
   * - P7 (ns)
     - 3.758
     - 6.027
     - 6.052
     - 2.479
   * - ring start (ns)
     - 0.173
     - 0.271
     - 0.272
     - 0.122
   * - fit residual (ps)
     - 0.16
     - 0.18
     - 0.14
     - 0.12
   * - CPU time of the block runs (s)
     - 213
     - 230
     - 241
     - 219

In the sweep at tt the model's worst error is 1.37 ps, on the falling edge of code 9, which is 0.201 LSB of the sweep's 6.85 ps mean step (limit 0.5). The worst rising edge is off by 0.47 ps (code 9), and the mean of both edges by 0.92 ps (0.135 LSB). The sweep's own INL, by the same definition as the model's, is 0.18 LSB. The largest errors sit at fine code 1 on the falling edge, where the model is 1.0 to 1.4 ps long at every tap. There the model takes the cost that an inner slow stage has on the stage after it. We take it that stage 0's slow edge costs stage 1 less, because stage 0 follows the tap mux's buffer rather than another slow stage (not simulated separately).

The planted fault ``tests/faults/tap_half_width.patch`` enters tap 4's input pair at one finger. On a patched copy at tt, the boundary bench gave a smallest step of -16.6 LSB and a largest of 18.8 LSB, and the model bench moved tap 4's boundary offset from -0.20 to 113.7 ps on the rising edge and from -0.07 to 125.6 ps on the falling edge, its largest boundary offset from -0.24 to 119.6 ps and its INL from 0.17 to 17.3 LSB. Every other fitted parameter moved by at most 1.1 ps.
