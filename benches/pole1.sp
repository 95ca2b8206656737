* pole1 bench: first integrator pole error from a held input
* ----------------------------------------------------------------------------
* pole1.sp  first integrator pole error, held input
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int1_core.sp
.include $ROOT/benches/common_sources.inc
.options reltol=1e-4 chgtol=1e-18 rshunt=1e12 num_threads=1

* ----------------------------------------------------------------------------
* Input schedule
* ----------------------------------------------------------------------------
* The DAC is held at y1 = 1, so a differential input of 0.5 V integrates to
* zero. Ramp up with +50 mV, hold, ramp down with -50 mV, hold. The post
* script fits the two holds (cycles 20-39 and 75-94).
.param step=0.05
vid vid 0 pwl(0 {0.5+step} {15*tper} {0.5+step} {15*tper+5n} 0.5
+ {40*tper} 0.5 {40*tper+5n} {0.5-step} {70*tper} {0.5-step} {70*tper+5n} 0.5)
einp inp0 vcm0 vid 0 0.5
einn inn0 vcm0 vid 0 -0.5
rinp inp0 inp 1k
rinn inn0 inn 1k

* ----------------------------------------------------------------------------
* Held DAC bit
* ----------------------------------------------------------------------------
rhi yhi vdd 1k
rlo ylo 0 1k
xsel2p yhi ylo p2d p2db d2pp d2pn vdd 0 nyala_dacsel
xsel2n ylo yhi p2d p2db d2np d2nn vdd 0 nyala_dacsel
xsel1p yhi ylo p1d p1db d1pp d1pn vdd 0 nyala_dacsel
xsel1n ylo yhi p1d p1db d1np d1nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Integrator and its next stage
* ----------------------------------------------------------------------------
xint1 inp inn outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd 0 nyala_int1_core
xlatch outp outn s1 q qb vdd 0 nyala_latch
* int2 samples V1 on 0.75 pF and its predictor on 0.19 pF
xloadp outp vcmx cap_cmim w=25u l=25u
xloadn outn vcmx cap_cmim w=25u l=25u

.ic v(xint1.xota.cmfb)=0.35 v(outp)=0.55 v(outn)=0.55 v(xint1.bp)=0.3 v(xint1.bn)=0.3
+ v(xint1.ap)=0.3 v(xint1.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 95 periods and a half
tran 20n 93.26171875u
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase_end = v(p2)
wrdata pole.txt vod vocm phase_end
.endc
.end
