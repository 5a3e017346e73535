* Anchron coarse line
.subckt anchron_coarse a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* chain A: fine-line stages at code 0
XA1f a_in a1 vdd vss vdd vss anchron_cell_fast
XA1s a_in a1 vss vdd vdd vss anchron_cell_slow
XA2f a1 a2 vdd vss vdd vss anchron_cell_fast
XA2s a1 a2 vss vdd vdd vss anchron_cell_slow
XA3f a2 a3 vdd vss vdd vss anchron_cell_fast
XA3s a2 a3 vss vdd vdd vss anchron_cell_slow
XA4f a3 a4 vdd vss vdd vss anchron_cell_fast
XA4s a3 a4 vss vdd vdd vss anchron_cell_slow
XA5f a4 a5 vdd vss vdd vss anchron_cell_fast
XA5s a4 a5 vss vdd vdd vss anchron_cell_slow
XA6f a5 t0 vdd vss vdd vss anchron_cell_fast
XA6s a5 t0 vss vdd vdd vss anchron_cell_slow
XA7f t0 a7 vdd vss vdd vss anchron_cell_fast
XA7s t0 a7 vss vdd vdd vss anchron_cell_slow
XA8f a7 t2 vdd vss vdd vss anchron_cell_fast
XA8s a7 t2 vss vdd vdd vss anchron_cell_slow
XA9f t2 a9 vdd vss vdd vss anchron_cell_fast
XA9s t2 a9 vss vdd vdd vss anchron_cell_slow
XA10f a9 t4 vdd vss vdd vss anchron_cell_fast
XA10s a9 t4 vss vdd vdd vss anchron_cell_slow
XA11f t4 a11 vdd vss vdd vss anchron_cell_fast
XA11s t4 a11 vss vdd vdd vss anchron_cell_slow
XA12f a11 t6 vdd vss vdd vss anchron_cell_fast
XA12s a11 t6 vss vdd vdd vss anchron_cell_slow
XA13f t6 a13 vdd vss vdd vss anchron_cell_fast
XA13s t6 a13 vss vdd vdd vss anchron_cell_slow
XA14f a13 a14 vdd vss vdd vss anchron_cell_fast
XA14s a13 a14 vss vdd vdd vss anchron_cell_slow
XA15f a14 a15 vdd vss vdd vss anchron_cell_fast
XA15s a14 a15 vss vdd vdd vss anchron_cell_slow

* chain B: fine-line stages at code 0
XB1f b_in b1 vdd vss vdd vss anchron_cell_fast
XB1s b_in b1 vss vdd vdd vss anchron_cell_slow
XB2f b1 b2 vdd vss vdd vss anchron_cell_fast
XB2s b1 b2 vss vdd vdd vss anchron_cell_slow
XB3f b2 b3 vdd vss vdd vss anchron_cell_fast
XB3s b2 b3 vss vdd vdd vss anchron_cell_slow
XB4f b3 b4 vdd vss vdd vss anchron_cell_fast
XB4s b3 b4 vss vdd vdd vss anchron_cell_slow
XB5f b4 b5 vdd vss vdd vss anchron_cell_fast
XB5s b4 b5 vss vdd vdd vss anchron_cell_slow
XB6f b5 b6 vdd vss vdd vss anchron_cell_fast
XB6s b5 b6 vss vdd vdd vss anchron_cell_slow
XB7f b6 t1 vdd vss vdd vss anchron_cell_fast
XB7s b6 t1 vss vdd vdd vss anchron_cell_slow
XB8f t1 b8 vdd vss vdd vss anchron_cell_fast
XB8s t1 b8 vss vdd vdd vss anchron_cell_slow
XB9f b8 t3 vdd vss vdd vss anchron_cell_fast
XB9s b8 t3 vss vdd vdd vss anchron_cell_slow
XB10f t3 b10 vdd vss vdd vss anchron_cell_fast
XB10s t3 b10 vss vdd vdd vss anchron_cell_slow
XB11f b10 t5 vdd vss vdd vss anchron_cell_fast
XB11s b10 t5 vss vdd vdd vss anchron_cell_slow
XB12f t5 b12 vdd vss vdd vss anchron_cell_fast
XB12s t5 b12 vss vdd vdd vss anchron_cell_slow
XB13f b12 t7 vdd vss vdd vss anchron_cell_fast
XB13s b12 t7 vss vdd vdd vss anchron_cell_slow
XB14f t7 b14 vdd vss vdd vss anchron_cell_fast
XB14s t7 b14 vss vdd vdd vss anchron_cell_slow
XB15f b14 b15 vdd vss vdd vss anchron_cell_fast
XB15s b14 b15 vss vdd vdd vss anchron_cell_slow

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
XMDPIB6 pdB6 b6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIB6 ndB6 b6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEB6 vss vdd pdB6 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCB6 vss vss pdB6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEB6 vss vss ndB6 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCB6 vss vdd ndB6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKB6 pdB6 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB6 ndB6 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA7 pdA7 a7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIA7 ndA7 a7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEA7 vss vdd pdA7 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCA7 vss vss pdA7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEA7 vss vss ndA7 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCA7 vss vdd ndA7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKA7 pdA7 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA7 ndA7 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIB8 pdB8 b8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIB8 ndB8 b8 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEB8 vss vdd pdB8 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCB8 vss vss pdB8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEB8 vss vss ndB8 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCB8 vss vdd ndB8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKB8 pdB8 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB8 ndB8 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA9 pdA9 a9 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIA9 ndA9 a9 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEA9 vss vdd pdA9 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCA9 vss vss pdA9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEA9 vss vss ndA9 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCA9 vss vdd ndA9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKA9 pdA9 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA9 ndA9 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIB10 pdB10 b10 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIB10 ndB10 b10 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEB10 vss vdd pdB10 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCB10 vss vss pdB10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEB10 vss vss ndB10 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCB10 vss vdd ndB10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKB10 pdB10 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB10 ndB10 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA11 pdA11 a11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIA11 ndA11 a11 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEA11 vss vdd pdA11 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCA11 vss vss pdA11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEA11 vss vss ndA11 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCA11 vss vdd ndA11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKA11 pdA11 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA11 ndA11 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIB12 pdB12 b12 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIB12 ndB12 b12 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEB12 vss vdd pdB12 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCB12 vss vss pdB12 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEB12 vss vss ndB12 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCB12 vss vdd ndB12 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKB12 pdB12 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKB12 ndB12 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMDPIA13 pdA13 a13 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2
XMDNIA13 ndA13 a13 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDPEA13 vss vdd pdA13 vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMDPCA13 vss vss pdA13 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDNEA13 vss vss ndA13 vss sg13_lv_nmos w=0.4u l=0.13u ng=2
XMDNCA13 vss vdd ndA13 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDPKA13 pdA13 vss vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMDNKA13 ndA13 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* 3 um between abutted stages
Cwa0 a_in vss 0.6f
Cwa1 a1 vss 0.6f
Cwa2 a2 vss 0.6f
Cwa3 a3 vss 0.6f
Cwa4 a4 vss 0.6f
Cwa5 a5 vss 0.6f
Cwa6 t0 vss 0.6f
Cwa7 a7 vss 0.6f
Cwa8 t2 vss 0.6f
Cwa9 a9 vss 0.6f
Cwa10 t4 vss 0.6f
Cwa11 a11 vss 0.6f
Cwa12 t6 vss 0.6f
Cwa13 a13 vss 0.6f
Cwa14 a14 vss 0.6f
Cwa15 a15 vss 0.6f
Cwb0 b_in vss 0.6f
Cwb1 b1 vss 0.6f
Cwb2 b2 vss 0.6f
Cwb3 b3 vss 0.6f
Cwb4 b4 vss 0.6f
Cwb5 b5 vss 0.6f
Cwb6 b6 vss 0.6f
Cwb7 t1 vss 0.6f
Cwb8 b8 vss 0.6f
Cwb9 t3 vss 0.6f
Cwb10 b10 vss 0.6f
Cwb11 t5 vss 0.6f
Cwb12 b12 vss 0.6f
Cwb13 t7 vss 0.6f
Cwb14 b14 vss 0.6f
Cwb15 b15 vss 0.6f
* 2 um to the mux input beside each tap, and the same on the facing nodes
Cwta6 t0 vss 0.4f
Cwtb6 b6 vss 0.4f
Cwtb7 t1 vss 0.4f
Cwta7 a7 vss 0.4f
Cwta8 t2 vss 0.4f
Cwtb8 b8 vss 0.4f
Cwtb9 t3 vss 0.4f
Cwta9 a9 vss 0.4f
Cwta10 t4 vss 0.4f
Cwtb10 b10 vss 0.4f
Cwtb11 t5 vss 0.4f
Cwta11 a11 vss 0.4f
Cwta12 t6 vss 0.4f
Cwtb12 b12 vss 0.4f
Cwtb13 t7 vss 0.4f
Cwta13 a13 vss 0.4f
.ends anchron_coarse
