* settle bench: first integrator settling at the largest output change
* ----------------------------------------------------------------------------
* settle.sp  first integrator settling and gain, normal and long phase
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int1_core.sp
.include $ROOT/netlist/nyala_int2.sp
* leaf cells, for the drawn core's own sign-off, which lists the core alone
.include $ROOT/build/nyala_ota.spice
.include $ROOT/build/nyala_tgate.spice
.include $ROOT/build/nyala_bias.spice
.include $ROOT/build/nyala_clkgen.spice
.include $ROOT/build/nyala_latch.spice
.include $ROOT/build/nyala_dacsel.spice
.include $ROOT/benches/common_sources.inc
.options reltol=1e-4 chgtol=1e-15 num_threads=1

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Zero net input against y1 = 1, then the gain segments: -0.125 V for three
* cycles and +0.125 V for three, each change made in the middle of phase 2
* so that the predictor samples it. The middle cycle of each segment gives
* the integrator's gain, because the first still carries the change's
* transient and the last the feedthrough of the next change. Then -0.5 V
* from the middle of phase 1 of cycle eight. The predictor sampled the old
* input, so phase 2 of cycle eight must move the output by the whole
* g1 x 1 V, the largest change there is.
vid vid 0 pwl(0 0.5 {1.75*tper} 0.5 {1.75*tper+5n} 0.375
+ {4.75*tper} 0.375 {4.75*tper+5n} 0.625
+ {7.75*tper} 0.625 {7.75*tper+5n} 0.5
+ {8*tper+100n} 0.5 {8*tper+105n} -0.5)
einp inp0 vcm0 vid 0 0.5
einn inn0 vcm0 vid 0 -0.5
rinp inp0 inp 1k
rinn inn0 inn 1k

* ----------------------------------------------------------------------------
* Reference phase
* ----------------------------------------------------------------------------
* The clock is held low from phase 2 of cycle eight to the end of cycle 13,
* so that phase lasts eleven times as long. The hold starts and ends while
* the clock source is low, so the run equals a normal one up to the end of
* the step cycle's normal phase, which is read from the same run.
vhold hold 0 pwl(0 0 {8.5*tper+50n} 0 {8.5*tper+60n} 10 {13.75*tper} 10
+ {13.75*tper+10n} 0)
bhold clk 0 i = v(clk)*v(hold)

rhi yhi vdd 1k
rlo ylo 0 1k
xsel2p yhi ylo p2d p2db d2pp d2pn vdd 0 nyala_dacsel
xsel2n ylo yhi p2d p2db d2np d2nn vdd 0 nyala_dacsel
xsel1p yhi ylo p1d p1db d1pp d1pn vdd 0 nyala_dacsel
xsel1n ylo yhi p1d p1db d1np d1nn vdd 0 nyala_dacsel

xint1 inp inn outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd 0 nyala_int1_core
xlatch outp outn s1 q qb vdd 0 nyala_latch

* int2's V1 input with its summing and OTA input nodes held at vcmx
xload outp outn vcmx vcmx vcmx vcmx vcm vcmx p1 p1d p1db p2 p2d p2db vdd 0
+ nyala_int2_input

* wires of the modulator
xwoutp outp 0 cparasitic c=60f
xwoutn outn 0 cparasitic c=60f
xwp1   p1   0 cparasitic c=80f
xwp2   p2   0 cparasitic c=80f
xwp1d  p1d  0 cparasitic c=60f
xwp2d  p2d  0 cparasitic c=60f

* The CMFB gate floats at the operating point, so 1 Tohm ties it to vbn,
* near its settled level at every corner. It carries under 1 fA in the run.
rcmfb xint1.xota.cmfb vbn 1e12
.ic v(outp)=0.55 v(outn)=0.55 v(xint1.bp)=0.3 v(xint1.bn)=0.3 v(xint1.ap)=0.3 v(xint1.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 13.6919u 0 10n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase_end = v(p2)
wrdata settle.txt vod vocm phase_end
.endc
.end
