* alt_y1 bench: second integrator step against an alternating y1
* ----------------------------------------------------------------------------
* alt_y1.sp  second integrator step, alternating y1
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/benches/common_sources.inc
.options reltol=1e-4 chgtol=1e-18 rshunt=1e12 num_threads=1

* ----------------------------------------------------------------------------
* V1 schedule
* ----------------------------------------------------------------------------
* Four levels, repeated, each set a quarter period into phase 1, where Cv
* rests on vcm. Cv then tracks the new level through phase 2 and hands it
* to the next phase 1.
.param va=-0.15 vb=-0.08 vc=-0.15 vd=-0.12
vid vid 0 pwl(0 {vd}
+ {0.25*tper} {vd} {0.25*tper+1n} {va}
+ {1.25*tper} {va} {1.25*tper+1n} {vb}
+ {2.25*tper} {vb} {2.25*tper+1n} {vc}
+ {3.25*tper} {vc} {3.25*tper+1n} {vd}
+ {4*tper} {vd}) r=0
ev1p v1p0 vcm0 vid 0 0.5
ev1n v1n0 vcm0 vid 0 -0.5
rv1p v1p0 v1p 1k
rv1n v1n0 v1n 1k

* ----------------------------------------------------------------------------
* y1 schedule
* ----------------------------------------------------------------------------
* y1 = 1, 0, 1, 0, 1, repeated, with every edge three quarters into the
* period (middle of phase 2), so each delayed phase 1 sees one settled bit.
* Every fifth cycle repeats the bit on purpose. Under a plain alternation
* the previous bit is the negated present one, and the two pairings would
* fit equally well with opposite gains.
vy1  y10  0 pwl(0 {vdd}
+ {1.75*tper} {vdd} {1.75*tper+1n} 0
+ {2.75*tper} 0 {2.75*tper+1n} {vdd}
+ {3.75*tper} {vdd} {3.75*tper+1n} 0
+ {4.75*tper} 0 {4.75*tper+1n} {vdd}
+ {5*tper} {vdd}) r=0
vy1b y1b0 0 pwl(0 0
+ {1.75*tper} 0 {1.75*tper+1n} {vdd}
+ {2.75*tper} {vdd} {2.75*tper+1n} 0
+ {3.75*tper} 0 {3.75*tper+1n} {vdd}
+ {4.75*tper} {vdd} {4.75*tper+1n} 0
+ {5*tper} 0) r=0
ry1  y10  y1  1k
ry1b y1b0 y1b 1k

* y1 = 1 puts vrefn on the positive side, as in the modulator
xsel3p y1b y1  p1d p1db e1pp e1pn vdd 0 nyala_dacsel
xsel3n y1  y1b p1d p1db e1np e1nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Held y2
* ----------------------------------------------------------------------------
* y2 = 1 takes Vref/6 each cycle. The V1 levels (mean -0.125 V) and the
* extra y1 = 1 cycle return about as much, so int2 drifts by only a few mV
* per cycle.
rhi yhi vdd 1k
rlo ylo 0 1k
xsel4p yhi ylo p1d p1db e2pp e2pn vdd 0 nyala_dacsel
xsel4n ylo yhi p1d p1db e2np e2nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Integrator and its next stage
* ----------------------------------------------------------------------------
xint2 v1p v1n outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ e1pp e1pn e1np e1nn e2pp e2pn e2np e2nn vbp vbpc vbnc vbn vdd 0 nyala_int2
xlatch outp outn s2 q qb vdd 0 nyala_latch

.ic v(xint2.xota.cmfb)=0.24 v(outp)=0.55 v(outn)=0.55 v(xint2.bp)=0.3 v(xint2.bn)=0.3
+ v(xint2.ap)=0.3 v(xint2.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 41 periods, 10 ns maximum step
tran 10n 40.0390625u 0 10n
let vod = v(outp) - v(outn)
let phase1 = v(p1)
let v1 = v(vid)
let y1 = v(y1)
wrdata alt_y1.txt vod phase1 v1 y1
.endc
.end
