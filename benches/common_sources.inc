* ----------------------------------------------------------------------------
* common_sources.inc  bench supply, references, clock and bias
* ----------------------------------------------------------------------------
.param tper=976.5625n

* supply, stiff: a series resistance on vdd stalls the timestep control
vsup vdd 0 {vdd}

* references through 100 ohm with 100 pF
vrefp0 vrefp0 0 0.80
rrefp  vrefp0 vrefp 100
crefp  vrefp 0 100p
vrefn0 vrefn0 0 0.30
rrefn  vrefn0 vrefn 100
crefn  vrefn 0 100p
vcm0   vcm0 0 0.55
rcm    vcm0 vcm 100
ccm    vcm 0 100p
vcmx0  vcmx0 0 0.30
rcmx   vcmx0 vcmx 100
ccmx   vcmx 0 100p

* clock through 50 ohm with 1 ns edges, high first
vclk0 clk0 0 pulse(0 {vdd} 0 1n 1n {tper/2-1n} {tper})
rclk  clk0 clk 50

xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db s1 s2 vdd 0 nyala_clkgen
xbias vbp vbpc vbnc vbn vdd 0 nyala_bias
