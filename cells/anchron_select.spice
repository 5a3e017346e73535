* Anchron input select
.subckt anchron_select pin fb pin_en ring_en out ring_clk vdd vss
* pin gate
* 1.6 um pairs, the stacked nmos as wide as the pmos to balance the NAND's rise and fall
XMP1 n1 pin vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
XMP2 n1 pin_en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
XMN1 n1 pin s1 vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMN2 s1 pin_en vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* ring gate
XMP3 n2 fb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
XMP4 n2 ring_en vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2
XMN3 n2 fb s2 vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMN4 s2 ring_en vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2

* output gate
* 4 um: drives the splitter's gate and inverter (about 6 um of gate) with a sharp edge,
* so both chains start alike
XMP5 out n1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
XMP6 out n2 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2
XMN5 out n1 s3 vss sg13_lv_nmos w=4.0u l=0.13u ng=2
XMN6 s3 n2 vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2

* ring clock buffer
* The first inverter is minimum size so that the divider adds almost no load to n2.
XMP7 c1 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN7 c1 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP8 ring_clk c1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMN8 ring_clk c1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1

* 5 um local wires, 30 um to the divider
Cwn1 n1 vss 1f
Cwn2 n2 vss 1f
Cwclk ring_clk vss 6f
.ends anchron_select
