* ----------------------------------------------------------------------------
* agree_sources.inc  stage 1 of the modulator with its bench sources
* ----------------------------------------------------------------------------
.param tper=976.5625n

vsup vdd 0 {vdd}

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

* clock through 50 ohm with 1 ns edges, high (phase 1) first. The deck sets
* tclk: 0 for a run from t = 0, and -(start mod tper) for a later chunk.
vclk0 clk0 0 pulse(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk  clk0 clk 50

* ----------------------------------------------------------------------------
* Clock, bias and stage 1 as in nyala_mash
* ----------------------------------------------------------------------------
xclk  clk p1 p1b p1d p1db p2 p2b p2d p2db s1 s2 vdd 0 nyala_clkgen
xbias vbp vbpc vbnc vbn vdd 0 nyala_bias

xint1 vinp vinn v1p v1n vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn vbp vbpc vbnc vbn vdd 0 nyala_int1_core
xlatch1 v1p v1n s1 y1 y1b vdd 0 nyala_latch

xsel1p y1  y1b p1d p1db d1pp d1pn vdd 0 nyala_dacsel
xsel1n y1b y1  p1d p1db d1np d1nn vdd 0 nyala_dacsel
xsel2p y1  y1b p2d p2db d2pp d2pn vdd 0 nyala_dacsel
xsel2n y1b y1  p2d p2db d2np d2nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Loads of the missing stage 2
* ----------------------------------------------------------------------------
* int2's V1 input with its summing and OTA input nodes held at vcmx
xload v1p v1n vcmx vcmx vcmx vcmx vcm vcmx p1 p1d p1db p2 p2d p2db vdd 0
+ nyala_int2_input

* Gates of int2's y1 plate switches on the phase 1 selects. Drain and source
* sit on their reference, so each device loads its select and nothing else.
xgy1pp vrefp d1np vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgy1pn vrefn d1nn vrefn 0   sg13_lv_nmos w=1u l=0.13u ng=1
xgy1np vrefp d1pp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgy1nn vrefn d1pn vrefn 0   sg13_lv_nmos w=1u l=0.13u ng=1

* combiner flip-flop input
xcy1 y1 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xwv1p v1p 0 cparasitic c=60f
xwv1n v1n 0 cparasitic c=60f
xwy1  y1  0 cparasitic c=30f
xwy1b y1b 0 cparasitic c=30f
xwp1  p1  0 cparasitic c=80f
xwp2  p2  0 cparasitic c=80f
xwp1d p1d 0 cparasitic c=60f
xwp2d p2d 0 cparasitic c=60f

* start at t = 0; later chunks follow with an .ic of every node. The CMFB
* node is named once as in the schematic and once as in the extracted core,
* and ngspice ignores the other.
.ic v(xint1.xota.cmfb)=0.24 v(xint1.xota_cmfb)=0.24 v(v1p)=0.55 v(v1n)=0.55
+ v(xint1.bp)=0.3 v(xint1.bn)=0.3 v(xint1.ap)=0.3 v(xint1.an)=0.3
