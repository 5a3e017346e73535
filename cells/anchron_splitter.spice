* Anchron chain splitter
.subckt anchron_splitter in a_out b_out vdd vss
* chain A: always-on transmission gate
XMNT a_out vdd in vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPT a_out vss in vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* chain B: inverter
XMP b_out in vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
XMN b_out in vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
.ends anchron_splitter
