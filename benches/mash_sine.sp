* mash_sine bench: whole modulator, -6 dBFS sine at 1 kHz
* ----------------------------------------------------------------------------
* mash_sine.sp  whole modulator, coherent -6 dBFS tone
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int1_core.sp
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/netlist/nyala_mash.sp
.include $ROOT/benches/mash_sources.inc
* reltol 2e-4 with trtol 30 keeps 2080 cycles inside the run time. The
* 1 Tohm shunt on every node removes timestep failures at nodes that only
* touch capacitors while their switches are open.
.options reltol=2e-4 trtol=30 rshunt=1e12 num_threads=1

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* 0.25 V differential peak at fs/1024, so 2048 samples hold two periods
.param warmup=32 ncycles=2048 famp=0.25
vid vid 0 sin(0 {famp} {1/(1024*tper)} {warmup*tper})
einp vinp0 vcm0 vid 0 0.5
einn vinn0 vcm0 vid 0 -0.5
rinp vinp0 vinp 1k
rinn vinn0 vinn 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* (warmup + ncycles + 1) periods
tran 10n 2032.2265625u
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
