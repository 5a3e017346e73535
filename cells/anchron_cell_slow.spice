* Anchron slow tristate inverter
.subckt anchron_cell_slow in out en en_b vdd vss
* the fast cell at 0.80 of its width, same L and fingers
XMPE p1 en_b vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4
XMNE n1 en vss vss sg13_lv_nmos w=2.56u l=0.13u ng=4
XMPI out in p1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=4
XMNI out in n1 vss sg13_lv_nmos w=0.64u l=0.13u ng=4
.ends anchron_cell_slow
