* Anchron coarse-stage load cell
.subckt anchron_cell_dummy in out en en_b vdd vss
* one finger of the slow cell at two thirds of its width, always disabled
* A coarse stage must be about an eighth faster than a fine stage at code 0, because the
* coarse step is eight fine steps and a fine step is a ninth of a stage. Fewer fingers here
* make the coarse node lighter by design, with the same kinds of load as a fine node.
* The width sets the boundary steps: a whole finger put them at 1.72 to 1.78 LSB at ff_cold.
XMPE p1 en_b vdd vdd sg13_lv_pmos w=3.3u l=0.15u ng=1
XMNE n1 en vss vss sg13_lv_nmos w=1.8u l=0.15u ng=1
XMPK p1 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMNK n1 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMPI out in p1 vdd sg13_lv_pmos w=0.36u l=0.15u ng=1
XMNI out in n1 vss sg13_lv_nmos w=0.2u l=0.15u ng=1
.ends anchron_cell_dummy
