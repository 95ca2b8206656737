* settle2 bench: second integrator gain on its V1 and y2 paths
* ----------------------------------------------------------------------------
* settle2.sp  second integrator gain on its V1 and y2 paths
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/build/nyala_ota.spice
.include $ROOT/build/nyala_tgate.spice
.include $ROOT/build/nyala_bias.spice
.include $ROOT/build/nyala_clkgen.spice
.include $ROOT/build/nyala_latch.spice
.include $ROOT/build/nyala_dacsel.spice
.include $ROOT/benches/common_sources.inc
.options reltol=1e-4 chgtol=1e-15 num_threads=1

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* int2 integrates in phase 1. Zero net input (V1 = 0, y1 = y2 = 1) for three
* cycles, then V1 = 0.1 V for three cycles, then V1 = 0.25 V with y2 = -1 for
* three. V1 changes in the middle of phase 1, so that the predictor samples
* it, and y2 in the middle of phase 2, while its plates sit at vcm. The
* middle cycle of each segment gives the gain, because the first still
* carries the change's transient and the last the next change's feedthrough.
vv1  v1d 0 pwl(0 0 {2.25*tper} 0 {2.25*tper+5n} 0.1 {5.25*tper} 0.1 {5.25*tper+5n} 0.25)
ev1p v1p vcm0 v1d 0 0.5
ev1n v1n vcm0 v1d 0 -0.5
vy1  y1  0 {vdd}
vy1b y1b 0 0
vy2  y2  0 pwl(0 {vdd} {5.75*tper} {vdd} {5.75*tper+1n} 0)
ey2b y2b vdd y2 0 -1

xsel1p y1  y1b p1d p1db d1pp d1pn vdd 0 nyala_dacsel
xsel1n y1b y1  p1d p1db d1np d1nn vdd 0 nyala_dacsel
xsel4p y2  y2b p1d p1db e2pp e2pn vdd 0 nyala_dacsel
xsel4n y2b y2  p1d p1db e2np e2nn vdd 0 nyala_dacsel

* y1 enters with a plus sign through stage 1's opposite-side selects, as in
* the modulator
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1np d1nn d1pp d1pn e2pp e2pn e2np e2nn vbp vbpc vbnc vbn vdd 0 nyala_int2
xlatch2 v2p v2n s2 q2 q2b vdd 0 nyala_latch

* wires of the modulator
xwp1  p1  0 cparasitic c=80f
xwp2  p2  0 cparasitic c=80f
xwp1d p1d 0 cparasitic c=60f
xwp2d p2d 0 cparasitic c=60f

* The CMFB gate floats at the operating point, so 1 Tohm ties it to vbn
rcmfb xint2.xota.cmfb vbn 1e12
.ic v(v2p)=0.55 v(v2n)=0.55 v(xint2.bp)=0.3 v(xint2.bn)=0.3 v(xint2.ap)=0.3 v(xint2.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 7.34375u 0 10n
let vod = v(v2p) - v(v2n)
let phase_end = v(p1)
wrdata settle2.txt vod phase_end
.endc
.end
