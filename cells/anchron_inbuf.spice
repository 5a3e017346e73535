* Anchron input buffer
.subckt anchron_inbuf in out vdd vss
* two equal inverters, so each pin edge passes one rising and one falling stage
* 1.8/1.0 um: drives the select's 1.6 um pin gate with a fast-cell edge, and loads
* the 50 ohm source with under 10 fF
XMP1 mid in vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMN1 mid in vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP2 out mid vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMN2 out mid vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
* 5 um between the inverters
Cwmid mid vss 1f
.ends anchron_inbuf
