* Anchron chain splitter
.subckt anchron_splitter in a_out b_out vdd vss
* chain A: always-on transmission gate
* 1.0/2.0 um: about the resistance of the chain B inverter, with the pmos doubled for
* the weaker hole mobility
XMNT a_out vdd in vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPT a_out vss in vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* chain B: inverter
* sized down until its delay equals the gate's at the slow corners; at 2.8/1.6 um chain B
* led chain A by 2 to 3 ps at ss
XMP b_out in vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
XMN b_out in vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2
.ends anchron_splitter
