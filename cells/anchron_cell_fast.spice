* Anchron fast tristate inverter
.subckt anchron_cell_fast in out en en_b vdd vss
* enable pair at the rails, 4x the input pair: static, so its width costs no switched load
XMPE p1 en_b vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=4
XMNE n1 en vss vss sg13_lv_nmos w=3.2u l=0.13u ng=4
* input pair on the output; four fingers share drains to cut the node's junction load
XMPI out in p1 vdd sg13_lv_pmos w=1.4u l=0.13u ng=4
XMNI out in n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=4
.ends anchron_cell_fast
