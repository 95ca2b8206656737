* pole2 bench: second integrator pole error from a held input
* ----------------------------------------------------------------------------
* pole2.sp  second integrator pole error, held input
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/benches/common_sources.inc
.options reltol=1e-4 chgtol=1e-18 rshunt=1e12 num_threads=1

* ----------------------------------------------------------------------------
* Input schedule
* ----------------------------------------------------------------------------
* y1 = y2 = 1, so the DAC steps cancel and the held V1 alone is integrated
* with a gain of -1/2. Ramp up, hold at zero, ramp down, hold at zero. The
* post script fits the two holds (cycles 20-39 and 75-94).
.param step=0.0227
vid vid 0 pwl(0 {-step} {15*tper} {-step} {15*tper+5n} 0
+ {40*tper} 0 {40*tper+5n} {step} {70*tper} {step} {70*tper+5n} 0)
ev1p v1p0 vcm0 vid 0 0.5
ev1n v1n0 vcm0 vid 0 -0.5
rv1p v1p0 v1p 1k
rv1n v1n0 v1n 1k

* ----------------------------------------------------------------------------
* Held DAC bits
* ----------------------------------------------------------------------------
rhi yhi vdd 1k
rlo ylo 0 1k
xsel3p ylo yhi p1d p1db e1pp e1pn vdd 0 nyala_dacsel
xsel3n yhi ylo p1d p1db e1np e1nn vdd 0 nyala_dacsel
xsel4p yhi ylo p1d p1db e2pp e2pn vdd 0 nyala_dacsel
xsel4n ylo yhi p1d p1db e2np e2nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Integrator and its next stage
* ----------------------------------------------------------------------------
xint2 v1p v1n outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ e1pp e1pn e1np e1nn e2pp e2pn e2np e2nn vbp vbpc vbnc vbn vdd 0 nyala_int2
xlatch outp outn s2 q qb vdd 0 nyala_latch

.ic v(xint2.xota.cmfb)=0.35 v(outp)=0.55 v(outn)=0.55 v(xint2.bp)=0.3 v(xint2.bn)=0.3
+ v(xint2.ap)=0.3 v(xint2.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 95 periods and a half
tran 20n 93.26171875u
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase_end = v(p1)
wrdata pole.txt vod vocm phase_end
.endc
.end
