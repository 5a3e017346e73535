* Anchron input buffer
.subckt anchron_inbuf in out vdd vss
XMP1 mid in vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMN1 mid in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP2 out mid vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMN2 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
* 5 um between the inverters
Cwmid mid vss 1f
.ends anchron_inbuf
