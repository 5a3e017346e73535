* Anchron break-before-make pad driver
.subckt anchron_driver out_p out_n pad vddio vssio

* pull-up chain from out_p, three inversions
* out_p falls fast and turns the output pmos off; it rises late, after out_n has fallen
XMP1N p1 out_p vssio vssio sg13_hv_nmos w=2u l=0.45u ng=1
XMP1P p1 out_p vddio vddio sg13_hv_pmos w=3u l=0.4u ng=1
XMP2N p2 p1 vssio vssio sg13_hv_nmos w=5u l=0.45u ng=2
XMP2P p2 p1 vddio vddio sg13_hv_pmos w=12u l=0.4u ng=3
* strong pull-up for a fast turn-off; the pull-down sets the turn-on slope and trims rise against fall
XMP3N gp p2 vssio vssio sg13_hv_nmos w=22u l=0.45u ng=5
XMP3P gp p2 vddio vddio sg13_hv_pmos w=60u l=0.4u ng=15

* pull-down chain from out_n, four inversions
* the extra pmos-driven edge here tracks the output pmos over process
XMN1N n1 out_n vssio vssio sg13_hv_nmos w=2u l=0.45u ng=1
XMN1P n1 out_n vddio vddio sg13_hv_pmos w=3u l=0.4u ng=1
XMN2N n2 n1 vssio vssio sg13_hv_nmos w=3u l=0.45u ng=1
XMN2P n2 n1 vddio vddio sg13_hv_pmos w=6u l=0.4u ng=2
XMN3N n3 n2 vssio vssio sg13_hv_nmos w=8u l=0.45u ng=2
XMN3P n3 n2 vddio vddio sg13_hv_pmos w=16u l=0.4u ng=4
XMN4N gn n3 vssio vssio sg13_hv_nmos w=40u l=0.45u ng=10
XMN4P gn n3 vddio vddio sg13_hv_pmos w=40u l=0.4u ng=10

* output pair, 4 um fingers to keep the gate resistance low
XMOP pad gp vddio vddio sg13_hv_pmos w=320u l=0.4u ng=80
XMON pad gn vssio vssio sg13_hv_nmos w=120u l=0.45u ng=30

* wires
Cwgp gp vssio 20f
* 100 um gate strap
Cwgn gn vssio 10f
* 50 um gate strap
.ends anchron_driver
