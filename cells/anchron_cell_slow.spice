* Anchron slow tristate inverter
.subckt anchron_cell_slow in out en en_b vdd vss
* the fast cell at 8/9 of its width, same L and fingers; the ratio keeps every finger on the 10 nm grid
XMPE p1 en_b vdd vdd sg13_lv_pmos w=10.24u l=0.13u ng=4
XMNE n1 en vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4
* keepers as in the fast cell, not scaled: they are already at minimum width
XMPK p1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNK n1 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMPI out in p1 vdd sg13_lv_pmos w=2.56u l=0.13u ng=4
XMNI out in n1 vss sg13_lv_nmos w=1.6u l=0.13u ng=4
.ends anchron_cell_slow
