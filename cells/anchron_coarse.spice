* Anchron coarse line
.subckt anchron_coarse a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* chain A: fast cells, each node loaded by a disabled dummy cell
XA1f a_in a1 vdd vss vdd vss anchron_cell_fast
XA1s a_in a1 vss vdd vdd vss anchron_cell_dummy
XA2f a1 a2 vdd vss vdd vss anchron_cell_fast
XA2s a1 a2 vss vdd vdd vss anchron_cell_dummy
XA3f a2 a3 vdd vss vdd vss anchron_cell_fast
XA3s a2 a3 vss vdd vdd vss anchron_cell_dummy
XA4f a3 a4 vdd vss vdd vss anchron_cell_fast
XA4s a3 a4 vss vdd vdd vss anchron_cell_dummy
XA5f a4 a5 vdd vss vdd vss anchron_cell_fast
XA5s a4 a5 vss vdd vdd vss anchron_cell_dummy
XA6f a5 t0 vdd vss vdd vss anchron_cell_fast
XA6s a5 t0 vss vdd vdd vss anchron_cell_dummy
XA7f t0 a7 vdd vss vdd vss anchron_cell_fast
XA7s t0 a7 vss vdd vdd vss anchron_cell_dummy
XA8f a7 t2 vdd vss vdd vss anchron_cell_fast
XA8s a7 t2 vss vdd vdd vss anchron_cell_dummy
XA9f t2 a9 vdd vss vdd vss anchron_cell_fast
XA9s t2 a9 vss vdd vdd vss anchron_cell_dummy
XA10f a9 t4 vdd vss vdd vss anchron_cell_fast
XA10s a9 t4 vss vdd vdd vss anchron_cell_dummy
XA11f t4 a11 vdd vss vdd vss anchron_cell_fast
XA11s t4 a11 vss vdd vdd vss anchron_cell_dummy
XA12f a11 t6 vdd vss vdd vss anchron_cell_fast
XA12s a11 t6 vss vdd vdd vss anchron_cell_dummy
XA13f t6 a13 vdd vss vdd vss anchron_cell_fast
XA13s t6 a13 vss vdd vdd vss anchron_cell_dummy
XA14f a13 a14 vdd vss vdd vss anchron_cell_fast
XA14s a13 a14 vss vdd vdd vss anchron_cell_dummy
XA15f a14 a15 vdd vss vdd vss anchron_cell_fast
XA15s a14 a15 vss vdd vdd vss anchron_cell_dummy

* chain B: as chain A
XB1f b_in b1 vdd vss vdd vss anchron_cell_fast
XB1s b_in b1 vss vdd vdd vss anchron_cell_dummy
XB2f b1 b2 vdd vss vdd vss anchron_cell_fast
XB2s b1 b2 vss vdd vdd vss anchron_cell_dummy
XB3f b2 b3 vdd vss vdd vss anchron_cell_fast
XB3s b2 b3 vss vdd vdd vss anchron_cell_dummy
XB4f b3 b4 vdd vss vdd vss anchron_cell_fast
XB4s b3 b4 vss vdd vdd vss anchron_cell_dummy
XB5f b4 b5 vdd vss vdd vss anchron_cell_fast
XB5s b4 b5 vss vdd vdd vss anchron_cell_dummy
XB6f b5 b6 vdd vss vdd vss anchron_cell_fast
XB6s b5 b6 vss vdd vdd vss anchron_cell_dummy
XB7f b6 t1 vdd vss vdd vss anchron_cell_fast
XB7s b6 t1 vss vdd vdd vss anchron_cell_dummy
XB8f t1 b8 vdd vss vdd vss anchron_cell_fast
XB8s t1 b8 vss vdd vdd vss anchron_cell_dummy
XB9f b8 t3 vdd vss vdd vss anchron_cell_fast
XB9s b8 t3 vss vdd vdd vss anchron_cell_dummy
XB10f t3 b10 vdd vss vdd vss anchron_cell_fast
XB10s t3 b10 vss vdd vdd vss anchron_cell_dummy
XB11f b10 t5 vdd vss vdd vss anchron_cell_fast
XB11s b10 t5 vss vdd vdd vss anchron_cell_dummy
XB12f t5 b12 vdd vss vdd vss anchron_cell_fast
XB12s t5 b12 vss vdd vdd vss anchron_cell_dummy
XB13f b12 t7 vdd vss vdd vss anchron_cell_fast
XB13s b12 t7 vss vdd vdd vss anchron_cell_dummy
XB14f t7 b14 vdd vss vdd vss anchron_cell_fast
XB14s t7 b14 vss vdd vdd vss anchron_cell_dummy
XB15f b14 b15 vdd vss vdd vss anchron_cell_fast
XB15s b14 b15 vss vdd vdd vss anchron_cell_dummy

* cross-couplers, A to B and B to A at every node
* About a tenth of a fast cell. They load the coarse nodes only, so their strength is part
* of the coarse-to-fine ratio; the splitter sets the A-to-B lag, and they only hold it.
XMCP0a b_in a_in vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN0a b_in a_in vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP0b a_in b_in vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN0b a_in b_in vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP1a b1 a1 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN1a b1 a1 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP1b a1 b1 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN1b a1 b1 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP2a b2 a2 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN2a b2 a2 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP2b a2 b2 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN2b a2 b2 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP3a b3 a3 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN3a b3 a3 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP3b a3 b3 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN3b a3 b3 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP4a b4 a4 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN4a b4 a4 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP4b a4 b4 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN4b a4 b4 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP5a b5 a5 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN5a b5 a5 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP5b a5 b5 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN5b a5 b5 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP6a b6 t0 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN6a b6 t0 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP6b t0 b6 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN6b t0 b6 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP7a t1 a7 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN7a t1 a7 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP7b a7 t1 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN7b a7 t1 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP8a b8 t2 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN8a b8 t2 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP8b t2 b8 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN8b t2 b8 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP9a t3 a9 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN9a t3 a9 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP9b a9 t3 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN9b a9 t3 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP10a b10 t4 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN10a b10 t4 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP10b t4 b10 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN10b t4 b10 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP11a t5 a11 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN11a t5 a11 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP11b a11 t5 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN11b a11 t5 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP12a b12 t6 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN12a b12 t6 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP12b t6 b12 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN12b t6 b12 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP13a t7 a13 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN13a t7 a13 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP13b a13 t7 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN13b a13 t7 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP14a b14 a14 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN14a b14 a14 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP14b a14 b14 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN14b a14 b14 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP15a b15 a15 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN15a b15 a15 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1
XMCP15b a15 b15 vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1
XMCN15b a15 b15 vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1

* dummy tap inputs facing the taps: a disabled tap inverter each, as in the mux
XMDPIB6 pdB6 b6 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIB6 ndB6 b6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEB6 vss vdd pdB6 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCB6 vss vss pdB6 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEB6 vss vss ndB6 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCB6 vss vdd ndB6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKB6 pdB6 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB6 ndB6 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA7 pdA7 a7 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIA7 ndA7 a7 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEA7 vss vdd pdA7 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCA7 vss vss pdA7 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEA7 vss vss ndA7 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCA7 vss vdd ndA7 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKA7 pdA7 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA7 ndA7 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIB8 pdB8 b8 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIB8 ndB8 b8 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEB8 vss vdd pdB8 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCB8 vss vss pdB8 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEB8 vss vss ndB8 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCB8 vss vdd ndB8 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKB8 pdB8 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB8 ndB8 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA9 pdA9 a9 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIA9 ndA9 a9 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEA9 vss vdd pdA9 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCA9 vss vss pdA9 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEA9 vss vss ndA9 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCA9 vss vdd ndA9 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKA9 pdA9 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA9 ndA9 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIB10 pdB10 b10 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIB10 ndB10 b10 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEB10 vss vdd pdB10 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCB10 vss vss pdB10 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEB10 vss vss ndB10 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCB10 vss vdd ndB10 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKB10 pdB10 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB10 ndB10 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA11 pdA11 a11 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIA11 ndA11 a11 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEA11 vss vdd pdA11 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCA11 vss vss pdA11 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEA11 vss vss ndA11 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCA11 vss vdd ndA11 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKA11 pdA11 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA11 ndA11 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIB12 pdB12 b12 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIB12 ndB12 b12 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEB12 vss vdd pdB12 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCB12 vss vss pdB12 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEB12 vss vss ndB12 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCB12 vss vdd ndB12 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKB12 pdB12 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB12 ndB12 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA13 pdA13 a13 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMDNIA13 ndA13 a13 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDPEA13 vss vdd pdA13 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMDPCA13 vss vss pdA13 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMDNEA13 vss vss ndA13 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMDNCA13 vss vdd ndA13 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMDPKA13 pdA13 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA13 ndA13 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* Wire of each stage node, scaled from the extracted fine line: 13.7 fF on a node of
* 19 fingers, 0.72 fF a finger, so 7.9 fF on a coarse node of 11.
.param cw_node=7.9f
Cwa0 a_in vss {cw_node}
Cwa1 a1 vss {cw_node}
Cwa2 a2 vss {cw_node}
Cwa3 a3 vss {cw_node}
Cwa4 a4 vss {cw_node}
Cwa5 a5 vss {cw_node}
Cwa6 t0 vss {cw_node}
Cwa7 a7 vss {cw_node}
Cwa8 t2 vss {cw_node}
Cwa9 a9 vss {cw_node}
Cwa10 t4 vss {cw_node}
Cwa11 a11 vss {cw_node}
Cwa12 t6 vss {cw_node}
Cwa13 a13 vss {cw_node}
Cwa14 a14 vss {cw_node}
Cwa15 a15 vss {cw_node}
Cwb0 b_in vss {cw_node}
Cwb1 b1 vss {cw_node}
Cwb2 b2 vss {cw_node}
Cwb3 b3 vss {cw_node}
Cwb4 b4 vss {cw_node}
Cwb5 b5 vss {cw_node}
Cwb6 b6 vss {cw_node}
Cwb7 t1 vss {cw_node}
Cwb8 b8 vss {cw_node}
Cwb9 t3 vss {cw_node}
Cwb10 b10 vss {cw_node}
Cwb11 t5 vss {cw_node}
Cwb12 b12 vss {cw_node}
Cwb13 t7 vss {cw_node}
Cwb14 b14 vss {cw_node}
Cwb15 b15 vss {cw_node}
* branch to the mux input beside each tap, and the same on the facing nodes
Cwta6 t0 vss 1.0f
Cwtb6 b6 vss 1.0f
Cwtb7 t1 vss 1.0f
Cwta7 a7 vss 1.0f
Cwta8 t2 vss 1.0f
Cwtb8 b8 vss 1.0f
Cwtb9 t3 vss 1.0f
Cwta9 a9 vss 1.0f
Cwta10 t4 vss 1.0f
Cwtb10 b10 vss 1.0f
Cwtb11 t5 vss 1.0f
Cwta11 a11 vss 1.0f
Cwta12 t6 vss 1.0f
Cwtb12 b12 vss 1.0f
Cwtb13 t7 vss 1.0f
Cwta13 a13 vss 1.0f
.ends anchron_coarse
