* Anchron tap multiplexer
.subckt anchron_tapmux t0 t1 t2 t3 t4 t5 t6 t7 c3 c4 c5 out vdd vss
* code complements
XMPc3 c3_b c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNc3 c3_b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPc4 c4_b c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNc4 c4_b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPc5 c5_b c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNc5 c5_b c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* one-hot decoder, a NAND3 for en_b and an inverter for en
XMPD00 en_b0 c5_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD01 en_b0 c4_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD02 en_b0 c3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND00 en_b0 c5_b s01 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND01 s01 c4_b s02 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND02 s02 c3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE0 en0 en_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE0 en0 en_b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD10 en_b1 c5_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD11 en_b1 c4_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD12 en_b1 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND10 en_b1 c5_b s11 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND11 s11 c4_b s12 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND12 s12 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE1 en1 en_b1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE1 en1 en_b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD20 en_b2 c5_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD21 en_b2 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD22 en_b2 c3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND20 en_b2 c5_b s21 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND21 s21 c4 s22 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND22 s22 c3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE2 en2 en_b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE2 en2 en_b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD30 en_b3 c5_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD31 en_b3 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD32 en_b3 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND30 en_b3 c5_b s31 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND31 s31 c4 s32 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND32 s32 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE3 en3 en_b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE3 en3 en_b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD40 en_b4 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD41 en_b4 c4_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD42 en_b4 c3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND40 en_b4 c5 s41 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND41 s41 c4_b s42 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND42 s42 c3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE4 en4 en_b4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE4 en4 en_b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD50 en_b5 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD51 en_b5 c4_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD52 en_b5 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND50 en_b5 c5 s51 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND51 s51 c4_b s52 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND52 s52 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE5 en5 en_b5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE5 en5 en_b5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD60 en_b6 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD61 en_b6 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD62 en_b6 c3_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND60 en_b6 c5 s61 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND61 s61 c4 s62 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND62 s62 c3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE6 en6 en_b6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE6 en6 en_b6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

XMPD70 en_b7 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD71 en_b7 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPD72 en_b7 c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMND70 en_b7 c5 s71 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND71 s71 c4 s72 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMND72 s72 c3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMPE7 en7 en_b7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMNE7 en7 en_b7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tap inverters onto the bus, each placed beside its tap
* Unlike the line cells, the input pair sits at the rails and the enable pair on the output:
* a disabled input then shares no charge with the output while its tap switches.
* Each tap's own devices set the coarse step of its boundary, so they are sized for matching.
* With 0.4 and 0.8 um devices one mismatch sample at ss_cold put a single-edge boundary
* step 87 ps below its nominal. Six fingers of 0.4 um in the nmos path and four of 0.9 um
* in the pmos path cut the threshold term by 2.4 and 2.1 and drive the longer bus faster.
* The pmos path is 1.5 times the nmos path: at equal widths the bus fell much faster than
* it rose, and the pad's falling edge came out 97 ps behind its rising edge at tt.
* Each enable device has a small one of the other type beside it, which makes the enable a
* transmission gate. The selected tap's inner nodes then follow the bus to the rail, where
* the enable pair alone left them a threshold short, leaking during an idle, and the first
* edge after an idle came out late.
* Weak keepers, on only while a tap is disabled, hold its inner nodes at the rails against
* leakage through the added devices.
XMTPI0 p0 t0 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI0 n0 t0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE0 bus en_b0 p0 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC0 bus en0 p0 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE0 bus en0 n0 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC0 bus en_b0 n0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK0 p0 en0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK0 n0 en_b0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI1 p1 t1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI1 n1 t1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE1 bus en_b1 p1 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC1 bus en1 p1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE1 bus en1 n1 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC1 bus en_b1 n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK1 p1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK1 n1 en_b1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI2 p2 t2 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI2 n2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE2 bus en_b2 p2 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC2 bus en2 p2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE2 bus en2 n2 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC2 bus en_b2 n2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK2 p2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK2 n2 en_b2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI3 p3 t3 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI3 n3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE3 bus en_b3 p3 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC3 bus en3 p3 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE3 bus en3 n3 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC3 bus en_b3 n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK3 p3 en3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK3 n3 en_b3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI4 p4 t4 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI4 n4 t4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE4 bus en_b4 p4 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC4 bus en4 p4 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE4 bus en4 n4 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC4 bus en_b4 n4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK4 p4 en4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK4 n4 en_b4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI5 p5 t5 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI5 n5 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE5 bus en_b5 p5 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC5 bus en5 p5 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE5 bus en5 n5 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC5 bus en_b5 n5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK5 p5 en5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK5 n5 en_b5 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI6 p6 t6 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI6 n6 t6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE6 bus en_b6 p6 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC6 bus en6 p6 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE6 bus en6 n6 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC6 bus en_b6 n6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK6 p6 en6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK6 n6 en_b6 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMTPI7 p7 t7 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4
XMTNI7 n7 t7 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTPE7 bus en_b7 p7 vdd sg13_lv_pmos w=4.0u l=0.13u ng=4
XMTPC7 bus en7 p7 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XMTNE7 bus en7 n7 vss sg13_lv_nmos w=2.4u l=0.13u ng=6
XMTNC7 bus en_b7 n7 vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
XMTPK7 p7 en7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMTNK7 n7 en_b7 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* bus, about 150 um along the drawn coarse line to the output stage
Cwbus bus vss 18f

* output stage
* The bus carries eight taps' drains and its wire, so its edge is slow.
* Two inverters restore a fast-cell edge at the fine line, or its first step comes out long.
* On the slow bus the first inverter's threshold trims rise against fall for the whole
* path. A high threshold (pmos-heavy) lets the pin's rising edge through early and holds
* its falling edge back, which offsets the shifter and driver at ss_hot. The selected
* tap's inner nodes swing fully with the bus and slow its falling edge a little more.
XMB1P bus_b bus vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=2
XMB1N bus_b bus vss vss sg13_lv_nmos w=0.55u l=0.13u ng=2
XMB2P out bus_b vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
XMB2N out bus_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2

* 8 um to the first fine stage, as between stage pairs
Cwout out vss 1.6f
.ends anchron_tapmux
