* Anchron level shifter, core to vddio
.subckt anchron_ls in park_b out_p out_n vdd vss vddio vssio
* out_p follows the pad level and out_n is its complement, both swinging vssio to vddio

* first core gate: in-pair sized as a plain 2:1 inverter, park_b pair wide and static
XMPA a in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMPP a park_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMNA a in na vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XMNP na park_b vss vss sg13_lv_nmos w=9.6u l=0.13u ng=4

* other core side
* pmos-heavy so b rises early, which offsets the extra gate on the in-rising path
XMPB b a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMNB b a vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* thick-oxide pull-downs: with 1.08 V on the gate at ss_cold they still sink twice the
* current of a load pmos with 3.6 V on its gate
XMDN out_n a vssio vssio sg13_hv_nmos w=16u l=0.45u ng=4
XMDP out_p b vssio vssio sg13_hv_nmos w=16u l=0.45u ng=4

* cross-coupled loads
XMLN out_n out_p vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1
XMLP out_p out_n vddio vddio sg13_hv_pmos w=1u l=0.4u ng=1

* wires
Cwa a vss 2f
* 10 um
Cwb b vss 2f
* 10 um
Cwon out_n vssio 4f
* 20 um to driver
Cwop out_p vssio 4f
* 20 um to driver
.ends anchron_ls
