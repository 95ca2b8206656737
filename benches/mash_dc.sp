* mash_dc bench: whole modulator at a held input, E1 cancellation
* ----------------------------------------------------------------------------
* mash_dc.sp  whole modulator, held 0.2113 V input
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int1_core.sp
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/netlist/nyala_mash.sp
.include $ROOT/benches/mash_sources.inc
* same simulator settings as mash_sine
.options reltol=2e-4 trtol=30 rshunt=1e12 num_threads=1

* 0.2113 V is no simple fraction of Vref, so stage 1 has no short pattern
vid vid 0 0.2113
einp vinp0 vcm0 vid 0 0.5
einn vinn0 vcm0 vid 0 -0.5
rinp vinp0 vinp 1k
rinn vinn0 vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 20 + 400 + 2 periods
tran 10n 412.109375u
let vod1 = v(xmash.v1p) - v(xmash.v1n)
let vod2 = v(xmash.v2p) - v(xmash.v2n)
let ph1 = v(xmash.p1)
let ph2 = v(xmash.p2)
let q1 = v(y1)
let q2 = v(y2)
let isup = -i(vsup)
wrdata mash.txt vod1 vod2 ph1 ph2 q1 q2 isup
.endc
.end
