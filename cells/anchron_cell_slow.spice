* Anchron slow tristate inverter
.subckt anchron_cell_slow in out en en_b vdd vss
* the fast cell with nine of its ten fingers in every device
XMPE p1 en_b vdd vdd sg13_lv_pmos w=29.7u l=0.15u ng=9
XMNE n1 en vss vss sg13_lv_nmos w=16.2u l=0.15u ng=9
* keepers as in the fast cell, not scaled: they are already at minimum width
XMPK p1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNK n1 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMPI out in p1 vdd sg13_lv_pmos w=4.95u l=0.15u ng=9
XMNI out in n1 vss sg13_lv_nmos w=2.7u l=0.15u ng=9
.ends anchron_cell_slow
