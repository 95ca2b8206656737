* ----------------------------------------------------------------------------
* nyala_mash.sp  second-order 1-1 MASH modulator
* ----------------------------------------------------------------------------
* Stage 1 integrates in phase 2 and is strobed by s1 after it, stage 2
* integrates E1 in phase 1 and is strobed by s2 after it.

.subckt nyala_mash vinp vinn vrefp vrefn vcm vcmx clk y1 y2 vdd vss

* ----------------------------------------------------------------------------
* Clock and bias
* ----------------------------------------------------------------------------
xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db s1 s2 vdd vss nyala_clkgen
xbias vbp vbpc vbnc vbn vdd vss nyala_bias

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
xint1 vinp vinn v1p v1n vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd vss nyala_int1_core
xlatch1 v1p v1n s1 y1 y1b vdd vss nyala_latch

* y1 = 1 puts vrefp on the positive side in both phases
xsel1p y1  y1b p1d p1db d1pp d1pn vdd vss nyala_dacsel
xsel1n y1b y1  p1d p1db d1np d1nn vdd vss nyala_dacsel
xsel2p y1  y1b p2d p2db d2pp d2pn vdd vss nyala_dacsel
xsel2n y1b y1  p2d p2db d2np d2nn vdd vss nyala_dacsel

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
* y1 enters int2 with a plus sign, so int2's y1 plates take stage 1's
* phase 1 selects of the opposite side
xint2 v1p v1n v2p v2n vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1np d1nn d1pp d1pn e2pp e2pn e2np e2nn vbp vbpc vbnc vbn vdd vss nyala_int2
xlatch2 v2p v2n s2 y2 y2b vdd vss nyala_latch

xsel4p y2  y2b p1d p1db e2pp e2pn vdd vss nyala_dacsel
xsel4n y2b y2  p1d p1db e2np e2nn vdd vss nyala_dacsel

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xwv1p v1p vss cparasitic c=60f
xwv1n v1n vss cparasitic c=60f
xwy1  y1  vss cparasitic c=30f
xwy1b y1b vss cparasitic c=30f
xwy2  y2  vss cparasitic c=20f
xwy2b y2b vss cparasitic c=20f
xwp1  p1  vss cparasitic c=80f
xwp2  p2  vss cparasitic c=80f
xwp1d p1d vss cparasitic c=60f
xwp2d p2d vss cparasitic c=60f
.ends nyala_mash
