NYALA latch output delay and clock gaps
* ----------------------------------------------------------------------------
* latch_delay.sp  comparator delay after each clock edge, phase gaps
* ----------------------------------------------------------------------------
.param tper=976.5625n vin=0.25

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
vsup  vdd 0 {vdd}
vclk0 clk0 0 pulse(0 {vdd} 0 1n 1n {tper/2-1n} {tper})
rclk  clk0 clk 50
xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db s1 s2 vdd 0 nyala_clkgen

* ----------------------------------------------------------------------------
* Latch inputs
* ----------------------------------------------------------------------------
* Each input is held through its own strobe and changes sign in the middle
* of the opposite phase: latch1 after cycles 4 and 6 (strobed at the rising
* edge), latch2 after cycles 4 and 6 (strobed at the falling edge). The
* 0.25 V difference is the largest that V1 reaches, so the latches
* decide at their fastest.
vd1 d1 0 pwl(0 {vin} {4.75*tper} {vin} {4.75*tper+1n} {-vin} {6.75*tper} {-vin}
+ {6.75*tper+1n} {vin})
vd2 d2 0 pwl(0 {vin} {4.25*tper} {vin} {4.25*tper+1n} {-vin} {6.25*tper} {-vin}
+ {6.25*tper+1n} {vin})
e1p i1p cm d1 0 0.5
e1n i1n cm d1 0 -0.5
e2p i2p cm d2 0 0.5
e2n i2n cm d2 0 -0.5
vcm cm 0 0.55

* ----------------------------------------------------------------------------
* Latches with the modulator's output loads
* ----------------------------------------------------------------------------
xlatch1 i1p i1n s1 y1 y1b vdd 0 nyala_latch
xlatch2 i2p i2n s2 y2 y2b vdd 0 nyala_latch
xwy1  y1  0 cparasitic c=30f
xwy1b y1b 0 cparasitic c=30f
xwy2  y2  0 cparasitic c=20f
xwy2b y2b 0 cparasitic c=20f
* the combiner's flip-flop inputs and wiring
xcy1  y1  0 cparasitic c=10f
xcy2  y2  0 cparasitic c=10f

* thresholds and search starts for the measures below
.csparam vhalf={vdd/2}
.csparam t_y1_fall={4.9*tper} t_y1_rise={6.9*tper}
.csparam t_y2_fall={4.4*tper} t_y2_rise={6.4*tper}
.csparam t_gap={3.1*tper}

.control
set num_threads=1
tran 0.05n 8.5u 0 0.2n
* every delay is timed from the clock edge at the combiner's clk pin
meas tran y1_fall trig v(clk) val=$&vhalf rise=1 td=$&t_y1_fall targ v(y1) val=$&vhalf fall=1 td=$&t_y1_fall
meas tran y1_rise trig v(clk) val=$&vhalf rise=1 td=$&t_y1_rise targ v(y1) val=$&vhalf rise=1 td=$&t_y1_rise
meas tran y2_fall trig v(clk) val=$&vhalf fall=1 td=$&t_y2_fall targ v(y2) val=$&vhalf fall=1 td=$&t_y2_fall
meas tran y2_rise trig v(clk) val=$&vhalf fall=1 td=$&t_y2_rise targ v(y2) val=$&vhalf rise=1 td=$&t_y2_rise
* gaps from each delayed phase falling to the other phase rising
meas tran gap_p1d_p2 trig v(p1d) val=$&vhalf fall=1 td=$&t_gap targ v(p2) val=$&vhalf rise=1 td=$&t_gap
meas tran gap_p2d_p1 trig v(p2d) val=$&vhalf fall=1 td=$&t_gap targ v(p1) val=$&vhalf rise=1 td=$&t_gap
let gap_p1d_p2_ns = gap_p1d_p2 * 1e9
let gap_p2d_p1_ns = gap_p2d_p1 * 1e9
let y1_fall_ns = y1_fall * 1e9
let y1_rise_ns = y1_rise * 1e9
let y2_fall_ns = y2_fall * 1e9
let y2_rise_ns = y2_rise * 1e9
let y1_delay_min_ns = y1_fall_ns
if y1_rise_ns < y1_fall_ns
  let y1_delay_min_ns = y1_rise_ns
end
let y2_delay_min_ns = y2_fall_ns
if y2_rise_ns < y2_fall_ns
  let y2_delay_min_ns = y2_rise_ns
end
let y1_delay_max_ns = y1_fall_ns + y1_rise_ns - y1_delay_min_ns
let y2_delay_max_ns = y2_fall_ns + y2_rise_ns - y2_delay_min_ns
print y1_fall_ns y1_rise_ns y2_fall_ns y2_rise_ns
print y1_delay_min_ns y2_delay_min_ns y1_delay_max_ns y2_delay_max_ns
print gap_p1d_p2_ns gap_p2d_p1_ns
.endc
.end
