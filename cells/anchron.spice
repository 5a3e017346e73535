* Anchron deskew cell, top level
.subckt anchron in pad c0 c1 c2 c3 c4 c5 pin_en ring_en park_b ring_clk vdd vss vddio vssio
Xinbuf in pin_buf vdd vss anchron_inbuf
Xselect pin_buf fine_out pin_en ring_en line_in ring_clk vdd vss anchron_select
Xsplitter line_in a_in b_in vdd vss anchron_splitter
Xcoarse a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd vss anchron_coarse
Xtapmux t0 t1 t2 t3 t4 t5 t6 t7 c3 c4 c5 mux_out vdd vss anchron_tapmux
Xfine mux_out fine_out c0 c1 c2 vdd vss anchron_fine
Xls fine_out park_b out_p out_n vdd vss vddio vssio anchron_ls
Xdriver out_p out_n pad vddio vssio anchron_driver

* wires between blocks
* feedback from the fine line back to the select, 40 um
Cw_fb fine_out vss 8f
* line output loaded like a stage node, or the last fine step comes out short
* MOS capacitors as large as a fast and a slow cell's input pairs (19 fingers). Disabled
* cells gave the same load, but their floating output remembered the last idle.
XMLP vdd fine_out vdd vdd sg13_lv_pmos w=7.6u l=0.15u ng=19
XMLN vss fine_out vss vss sg13_lv_nmos w=5.7u l=0.15u ng=19
* level-shifter outputs to the driver, 20 um each
Cw_out_p out_p vssio 4f
Cw_out_n out_n vssio 4f
.ends anchron
