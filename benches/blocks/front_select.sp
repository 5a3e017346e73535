select in both modes, ring clock into the divider's first flip-flop
.csparam vmid={vdd/2}

Vdd vdd 0 {vdd}
Vmux vddm 0 {vdd}
Vload vddl 0 {vdd}

* pin at 200 MHz and a ring-like feedback at 450 MHz, both through 50 ohm
Vin src 0 pulse(0 {vdd} 500p 50p 50p 2.45n 5n)
Rs src in 50
Vfbs fbsrc 0 pulse(0 {vdd} 300p 50p 50p 1.06n 2.22n)
Rfb fbsrc fb 50

* normal mode until 6 ns, then the pin is blocked and the ring closed
Vpe pin_en 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
Vre ring_en 0 pwl(0 0 6.5n 0 6.55n {vdd})
Vrst rst 0 {vdd}
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 {vdd}

XI in pin vdd 0 anchron_inbuf
XS pin fb pin_en ring_en sel ring_clk vdd 0 anchron_select
XF q qn ring_clk qn rst vdd 0 sg13g2_dfrbp_1
XP sel a_in b_in vdd 0 anchron_splitter
XC a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 anchron_coarse
XM t0 t1 t2 t3 t4 t5 t6 t7 c3 c4 c5 mux vddm 0 anchron_tapmux

* fine line at code 0
.include cells/anchron_fine.spice
XL mux fine_out 0 0 0 vddl 0 anchron_fine

.save v(in) v(fb) v(sel) v(ring_clk) v(q) v(a_in) v(b_in) v(t7)
.tran 5p 15n

.control
run

* edges counted in a normal (0.2 to 5.8 ns) and a ring (7.3 to 14.3 ns) window;
* outputs are counted 0.2 ns later, so each edge falls into the window of its cause
let tt = time
let n = length(tt)
let bin = v(in) gt $&vmid
let bfb = v(fb) gt $&vmid
let bsel = v(sel) gt $&vmid
let bclk = v(ring_clk) gt $&vmid
let bq = v(q) gt $&vmid
let bt7 = v(t7) gt $&vmid
let normal_pin_edges = 0
let normal_out_edges = 0
let normal_ring_clk_edges = 0
let ring_fb_edges = 0
let ring_out_edges = 0
let ring_clk_edges = 0
let ring_div_edges = 0
let ring_t7_edges = 0
let k = 1
while k lt n
  if tt[k] gt 0.2e-9 & tt[k] lt 5.8e-9
    let normal_pin_edges = normal_pin_edges + abs(bin[k] - bin[k-1])
  end
  if tt[k] gt 0.4e-9 & tt[k] lt 6e-9
    let normal_out_edges = normal_out_edges + abs(bsel[k] - bsel[k-1])
    let normal_ring_clk_edges = normal_ring_clk_edges + abs(bclk[k] - bclk[k-1])
  end
  if tt[k] gt 7.3e-9 & tt[k] lt 14.3e-9
    let ring_fb_edges = ring_fb_edges + abs(bfb[k] - bfb[k-1])
  end
  if tt[k] gt 7.5e-9 & tt[k] lt 14.5e-9
    let ring_out_edges = ring_out_edges + abs(bsel[k] - bsel[k-1])
    let ring_clk_edges = ring_clk_edges + abs(bclk[k] - bclk[k-1])
    let ring_div_edges = ring_div_edges + abs(bq[k] - bq[k-1])
    let ring_t7_edges = ring_t7_edges + abs(bt7[k] - bt7[k-1])
  end
  let k = k + 1
end
echo "normal_pin_edges = $&normal_pin_edges"
echo "normal_out_edges = $&normal_out_edges"
echo "normal_ring_clk_edges = $&normal_ring_clk_edges"
echo "ring_fb_edges = $&ring_fb_edges"
echo "ring_out_edges = $&ring_out_edges"
echo "ring_t7_edges = $&ring_t7_edges"
echo "ring_clk_edges = $&ring_clk_edges"
echo "ring_div_edges = $&ring_div_edges"

* the ring clock holds high in normal mode
meas tran clkmin min v(ring_clk) from=0.2n to=5.8n
let normal_ring_clk_min_v = clkmin
echo "normal_ring_clk_min_v = $&normal_ring_clk_min_v"

* normal mode: pin to select output (no inversion)
meas tran npr trig v(in) val=$&vmid rise=1 targ v(sel) val=$&vmid rise=1
meas tran npf trig v(in) val=$&vmid fall=1 targ v(sel) val=$&vmid fall=1
let normal_rise_ps = npr*1e12
let normal_fall_ps = npf*1e12
echo "normal_rise_ps = $&normal_rise_ps"
echo "normal_fall_ps = $&normal_fall_ps"

* ring mode: feedback to select output and to the ring clock, first edges after 7.5 ns
meas tran rfr trig v(fb) val=$&vmid rise=1 td=7.5n targ v(sel) val=$&vmid rise=1 td=7.5n
meas tran rff trig v(fb) val=$&vmid fall=1 td=7.5n targ v(sel) val=$&vmid fall=1 td=7.5n
meas tran rcr trig v(fb) val=$&vmid rise=1 td=7.5n targ v(ring_clk) val=$&vmid fall=1 td=7.5n
meas tran rcf trig v(fb) val=$&vmid fall=1 td=7.5n targ v(ring_clk) val=$&vmid rise=1 td=7.5n
let ring_rise_ps = rfr*1e12
let ring_fall_ps = rff*1e12
let ring_clk_fall_ps = rcr*1e12
let ring_clk_rise_ps = rcf*1e12
echo "ring_rise_ps = $&ring_rise_ps"
echo "ring_fall_ps = $&ring_fall_ps"
echo "ring_clk_fall_ps = $&ring_clk_fall_ps"
echo "ring_clk_rise_ps = $&ring_clk_rise_ps"

* A-to-B lag at the splitter in ring mode
meas tran rar when v(a_in)=$&vmid rise=1 td=7.5n
meas tran rbr when v(b_in)=$&vmid fall=1 td=7.5n
meas tran raf when v(a_in)=$&vmid fall=1 td=7.5n
meas tran rbf when v(b_in)=$&vmid rise=1 td=7.5n
let ring_lag_split_rise_ps = (rbr-rar)*1e12
let ring_lag_split_fall_ps = (rbf-raf)*1e12
echo "ring_lag_split_rise_ps = $&ring_lag_split_rise_ps"
echo "ring_lag_split_fall_ps = $&ring_lag_split_fall_ps"

* select failures: missed or extra edges in either mode, or a moving ring clock in normal mode
let select_errors = abs(normal_out_edges - normal_pin_edges) + abs(ring_out_edges - ring_fb_edges) + abs(ring_clk_edges - ring_fb_edges) + normal_ring_clk_edges
echo "select_errors = $&select_errors"
.endc
.end
