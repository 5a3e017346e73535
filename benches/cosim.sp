Anchron co-simulation bench: the self-test controller in Icarus around the whole circuit
* anchron.cosim compiles the controller into anchron_cosim.vvp and puts the corner's
* models and cells in front of this deck
.include cells/anchron.spice

.csparam vdd_cs={vdd}
.csparam vddio_cs={vddio}

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* 160 MHz reference, rising at 3.125 ns + k 6.25 ns
* This is the fastest reference at which a 16-cycle window still tells the slowest corner's
* P7 (4.13 counts) and the fastest P0 (10.5 counts) from the plausible bounds (4 and 11).
Vref ref 0 pulse(0 {vdd} 3.125n 20p 20p 3.105n 6.25n)

* power-up reset, and a reset during the first self-test's count at fine code 0
* (that count starts between 153 and 172 ns and lasts 100 ns)
Vrst rst 0 pwl(0 0 20n 0 20.02n {vdd} 225n {vdd} 225.02n 0 243.75n 0 243.77n {vdd})

* code 21 written at 59.375 ns, and again at 284.375 ns after the reset cleared it
Vwrite write 0 pwl(0 0 53.5n 0 53.52n {vdd} 59.75n {vdd} 59.77n 0
+ 281.25n 0 281.27n {vdd} 287.5n {vdd} 287.52n 0)

* self-test requests, taken at 96.875 ns and 321.875 ns
Vstart start 0 pwl(0 0 95n 0 95.02n {vdd} 101.25n {vdd} 101.27n 0
+ 318.75n 0 318.77n {vdd} 325n {vdd} 325.02n 0)

* pin: pulses before the first self-test, after the reset and after the exit, high in between
* (the exit ends by 678 ns at the slow corners)
Vsource source 0 pwl(0 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0 75.05n {vdd}
+ 80n {vdd} 80.05n 0 85n 0 85.05n {vdd}
+ 297.5n {vdd} 297.55n 0 302.5n 0 302.55n {vdd} 307.5n {vdd} 307.55n 0 312.5n 0 312.55n {vdd}
+ 710n {vdd} 710.05n 0 715n 0 715.05n {vdd} 720n {vdd} 720.05n 0 725n 0 725.05n {vdd})
Rsource source in 50

* controller behind bridges, 50 ps output edges
* d_cosim takes the top module's ports in order, inputs first and MSB first. Until its
* first output event every output is 0, which parks the pad and disables pin and ring.
abridge [ref rst start write ring_clk] [ref_d rst_d start_d write_d ring_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acontroller [ref_d rst_d start_d write_d ring_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d pin_en_d ring_en_d park_b_d] controller
* d_cosim delays every output event by 1 ns unless told otherwise
.model controller d_cosim simulation="ivlng" sim_args=["anchron_cosim.vvp"] delay=100p
adac [c5_d c4_d c3_d c2_d c1_d c0_d pin_en_d ring_en_d park_b_d]
+ [c5 c4 c3 c2 c1 c0 pin_en ring_en park_b] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

Xdut in pad c0 c1 c2 c3 c4 c5 pin_en ring_en park_b ring_clk vdd 0 vddio 0 anchron
Cpad pad 0 5p

* block outputs at their t = 0 levels: input low, pad parked
.nodeset v(xdut.pin_buf)=0 v(xdut.line_in)=0 v(xdut.a_in)=0 v(xdut.b_in)={vdd}
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0
+ v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.mux_out)={vdd} v(xdut.fine_out)={vdd}
+ v(xdut.out_p)={vddio} v(xdut.out_n)=0 v(pad)={vddio} v(ring_clk)={vdd}

.save v(ref) v(rst) v(in) v(pad) v(ring_clk) v(ring_en) v(pin_en) v(park_b)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

.control
echo "vdd_v = $&vdd_cs"
echo "vddio_v = $&vddio_cs"
* XSPICE lowers trtol to 1 with an A device present. With it and a 200 ps largest step
* the ring bench's tt periods come out 0.5 % long; trtol 7 with 200 ps made them 9 % long.
tran 20p 735n 0 200p
wrdata cosim.txt v(ref) v(rst) v(in) v(pad) v(ring_clk) v(ring_en) v(pin_en) v(park_b)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.endc
.end
