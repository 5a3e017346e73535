* Anchron Vernier fine line with thermometer decoder
.subckt anchron_fine in out f0 f1 f2 vdd vss

* stage k selects its slow cell when the code exceeds k
* The code pins are static, so the decoder is near minimum size; series stacks are
* widened by their depth to keep every gate's drive alike.
* gate outputs d0..d6 are low when stage k is slow
* d0 = nor3(f0 f1 f2)
XD0P1 d0a f0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XD0P2 d0b f1 d0a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XD0P3 d0 f2 d0b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XD0N1 d0 f0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XD0N2 d0 f1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XD0N3 d0 f2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* d1 = nor2(f1 f2)
XD1P1 d1a f1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD1P2 d1 f2 d1a vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD1N1 d1 f1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XD1N2 d1 f2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* d2 = aoi21(f1 f0, f2)
XD2P1 d2a f1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD2P2 d2a f0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD2P3 d2 f2 d2a vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD2N1 d2 f1 d2b vss sg13_lv_nmos w=0.84u l=0.13u ng=1
XD2N2 d2b f0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
XD2N3 d2 f2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* d3 = inv(f2)
XD3P d3 f2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD3N d3 f2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* d4 = oai21(f1 + f0, f2)
XD4P1 d4 f2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD4P2 d4a f1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD4P3 d4 f0 d4a vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XD4N1 d4 f2 d4b vss sg13_lv_nmos w=0.84u l=0.13u ng=1
XD4N2 d4b f1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
XD4N3 d4b f0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1

* d5 = nand2(f2 f1)
XD5P1 d5 f2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD5P2 d5 f1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD5N1 d5 f2 d5a vss sg13_lv_nmos w=0.84u l=0.13u ng=1
XD5N2 d5a f1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1

* d6 = nand3(f2 f1 f0)
XD6P1 d6 f2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD6P2 d6 f1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD6P3 d6 f0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
XD6N1 d6 f2 d6a vss sg13_lv_nmos w=1.26u l=0.13u ng=1
XD6N2 d6a f1 d6b vss sg13_lv_nmos w=1.26u l=0.13u ng=1
XD6N3 d6b f0 vss vss sg13_lv_nmos w=1.26u l=0.13u ng=1

* enable buffers: s<k> high selects the slow cell, sb<k> is its complement
* Each line carries about 34 um of enable gate. The code changes only while the input
* is still, so a slow edge here costs nothing.
XS0P s0 d0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS0N s0 d0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB0P sb0 s0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB0N sb0 s0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XS1P s1 d1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS1N s1 d1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB1P sb1 s1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB1N sb1 s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XS2P s2 d2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS2N s2 d2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB2P sb2 s2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB2N sb2 s2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XS3P s3 d3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS3N s3 d3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB3P sb3 s3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB3N sb3 s3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XS4P s4 d4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS4N s4 d4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB4P sb4 s4 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB4N sb4 s4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XS5P s5 d5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS5N s5 d5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB5P sb5 s5 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB5N sb5 s5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XS6P s6 d6 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XS6N s6 d6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
XB6P sb6 s6 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
XB6N sb6 s6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* Vernier stages
XF0 in n1 sb0 s0 vdd vss anchron_cell_fast
XS0 in n1 s0 sb0 vdd vss anchron_cell_slow
XF1 n1 n2 sb1 s1 vdd vss anchron_cell_fast
XS1 n1 n2 s1 sb1 vdd vss anchron_cell_slow
XF2 n2 n3 sb2 s2 vdd vss anchron_cell_fast
XS2 n2 n3 s2 sb2 vdd vss anchron_cell_slow
XF3 n3 n4 sb3 s3 vdd vss anchron_cell_fast
XS3 n3 n4 s3 sb3 vdd vss anchron_cell_slow
XF4 n4 n5 sb4 s4 vdd vss anchron_cell_fast
XS4 n4 n5 s4 sb4 vdd vss anchron_cell_slow
XF5 n5 n6 sb5 s5 vdd vss anchron_cell_fast
XS5 n5 n6 s5 sb5 vdd vss anchron_cell_slow
XF6 n6 n7 sb6 s6 vdd vss anchron_cell_fast
XS6 n6 n7 s6 sb6 vdd vss anchron_cell_slow
* stage 7 always fast; its slow cell stays as a disabled load
XF7 n7 out vdd vss vdd vss anchron_cell_fast
XS7 n7 out vss vdd vdd vss anchron_cell_slow
.ends anchron_fine
