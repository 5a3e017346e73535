* Anchron chain splitter
.subckt anchron_splitter in a_out b_out vdd vss
* chain A: always-on transmission gate
* 1.0/2.0 um: about the resistance of the chain B inverter, with the pmos doubled for
* the weaker hole mobility
XMNT a_out vdd in vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMPT a_out vss in vdd sg13_lv_pmos w=2.0u l=0.13u ng=1

* chain B: inverter
* sized so that the steps into chain A and chain B taps come out equal: at 2.0/1.1 um
* the 7 to 8 step exceeded the 15 to 16 step by 0.7 LSB at tt, at 2.6/1.45 um it fell
* 0.84 LSB short
XMP b_out in vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=2
XMN b_out in vss vss sg13_lv_nmos w=1.25u l=0.13u ng=2
.ends anchron_splitter
