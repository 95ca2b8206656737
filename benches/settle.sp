* settle bench: first integrator settling at the largest output change
* ----------------------------------------------------------------------------
* settle.sp  first integrator settling, normal and tenfold phase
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
.options reltol=1e-4 chgtol=1e-18 num_threads=1

* ----------------------------------------------------------------------------
* Input step
* ----------------------------------------------------------------------------
* Zero net input for ten cycles, while the CMFB settles from its initial
* condition, then -0.5 V against y1 = 1 from the middle of phase 1 of cycle
* ten. The predictor sampled the old input, so phase 2 of cycle ten must
* move the output by the whole g1 x 1 V, the largest change there is.
vid vid 0 pwl(0 0.5 {10*tper+100n} 0.5 {10*tper+105n} -0.5)
einp inp0 vcm0 vid 0 0.5
einn inn0 vcm0 vid 0 -0.5
rinp inp0 inp 1k
rinn inn0 inn 1k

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

.ic v(xint1.xota.cmfb)=0.24 v(outp)=0.55 v(outn)=0.55 v(xint1.bp)=0.3 v(xint1.bn)=0.3
+ v(xint1.ap)=0.3 v(xint1.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* normal clock, eleven cycles
tran 0.5n 11.23046875u 0 2n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase_end = v(p2)
wrdata settle_normal.txt vod vocm phase_end
* tenfold period, the same eleven cycles
alterparam tper=9.765625u
reset
tran 5n 112.3046875u 0 20n
let vod = v(outp) - v(outn)
let phase_end = v(p2)
wrdata settle_long.txt vod phase_end
.endc
.end
