* Anchron fast tristate inverter
.subckt anchron_cell_fast in out en en_b vdd vss
* enable pair at the rails, 6x the input pair: static, so its width costs no switched load,
* and it takes back most of the speed the longer input pair costs. Its L follows the input
* pair's, so both share one finger pitch in the layout.
XMPE p1 en_b vdd vdd sg13_lv_pmos w=33.0u l=0.15u ng=10
XMNE n1 en vss vss sg13_lv_nmos w=18.0u l=0.15u ng=10
* Weak always-on devices across the enable pair hold a disabled cell's inner nodes at the
* rails. Left floating, those nodes share charge with the output and leak while the line
* idles, so an edge after a pause comes out late. A disabled cell is then a very weak
* inverter in parallel with the enabled one, which the step sizing absorbs.
XMPK p1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNK n1 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* input pair on the output, ten fingers of 0.55 and 0.3 um
* The pmos fingers are wide enough that the output rises as fast as it falls. At 0.4 um the
* slow cell added 13.2 ps to a rising output and 9.6 ps to a falling one at ss_cold, and
* since stages alternate edges, each edge's fine steps alternated by that much.
* The slow cell has nine of the same fingers, so the slow-to-fast ratio is a finger count
* that holds over corners. Fingers of two widths drifted apart by 13 % from ff to ss_cold.
* L is 0.15 um because the kit's 2 nm sigma on L, not the area, sets the step's mismatch.
* At 0.13 um the DNL sigma was 0.19 LSB, and 30 % more width left it there.
XMPI out in p1 vdd sg13_lv_pmos w=5.5u l=0.15u ng=10
XMNI out in n1 vss sg13_lv_nmos w=3.0u l=0.15u ng=10
.ends anchron_cell_fast
