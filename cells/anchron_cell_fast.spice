* Anchron fast tristate inverter
.subckt anchron_cell_fast in out en en_b vdd vss
* enable pair at the rails, 4x the input pair: static, so its width costs no switched load
XMPE p1 en_b vdd vdd sg13_lv_pmos w=11.52u l=0.13u ng=4
XMNE n1 en vss vss sg13_lv_nmos w=7.2u l=0.13u ng=4
* Weak always-on devices across the enable pair hold a disabled cell's inner nodes at the
* rails. Left floating, those nodes share charge with the output and leak while the line
* idles, so an edge after a pause comes out late. A disabled cell is then a very weak
* inverter in parallel with the enabled one, which the step sizing absorbs.
XMPK p1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNK n1 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* input pair on the output; four fingers share drains to cut the node's junction load
* fingers of 0.4 um and more keep clear of the narrow-width region, where the step stops tracking the width ratio
XMPI out in p1 vdd sg13_lv_pmos w=2.88u l=0.13u ng=4
XMNI out in n1 vss sg13_lv_nmos w=1.8u l=0.13u ng=4
.ends anchron_cell_fast
