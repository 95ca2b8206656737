* ----------------------------------------------------------------------------
* mash_sources.inc  bench supply, references and clock for the modulator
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
* tclk: 0 for a run from t = 0, and -(start mod tper) for a chunk of
* benches/mash_chunks.py that starts later, which continues the same clock.
vclk0 clk0 0 pulse(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk  clk0 clk 50

xmash vinp vinn vrefp vrefn vcm vcmx clk y1 y2 vdd 0 nyala_mash
* output loads: the combiner's flip-flop inputs and wiring
xcy1 y1 0 cparasitic c=10f
xcy2 y2 0 cparasitic c=10f

* start at t = 0; later chunks follow with an .ic of every node, which
* overrides these. The first integrator's CMFB node is named once as in the
* schematic and once as in the extracted core, and ngspice ignores the other.
.ic v(xmash.xint1.xota.cmfb)=0.24 v(xmash.xint1.xota_cmfb)=0.24 v(xmash.xint2.xota.cmfb)=0.24
+ v(xmash.v1p)=0.55 v(xmash.v1n)=0.55 v(xmash.v2p)=0.55 v(xmash.v2n)=0.55
+ v(xmash.xint1.bp)=0.3 v(xmash.xint1.bn)=0.3 v(xmash.xint1.ap)=0.3 v(xmash.xint1.an)=0.3
+ v(xmash.xint2.bp)=0.3 v(xmash.xint2.bn)=0.3 v(xmash.xint2.ap)=0.3 v(xmash.xint2.an)=0.3
