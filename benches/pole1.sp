* pole1 bench: first integrator pole error from a held input
* ----------------------------------------------------------------------------
* pole1.sp  first integrator pole error, held input
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int1_core.sp
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/benches/common_sources.inc
* Charge errors of the default chgtol would swamp the fitted steps. At 1e-16
* and reltol 1e-3 they add a common offset that the zero hold removes, and
* each end's pole error stays within 1.1e-6 of a run at 1e-18 and 1e-4.
.options reltol=1e-3 chgtol=1e-16 rshunt=1e12 method=trap num_threads=1

* ----------------------------------------------------------------------------
* Input schedule
* ----------------------------------------------------------------------------
* The DAC is held at y1 = 1, so a differential input of 0.5 V integrates to
* zero. The output holds at zero for ten cycles, two cycles at +0.45 V ramp
* it to +0.30 V, the swing end, which holds for six cycles, and four cycles
* at -0.45 V take it to -0.30 V for the last six.
.param step=0.45
vid vid 0 pwl(0 0.5 {10*tper} 0.5 {10*tper+5n} {0.5+step} {12*tper} {0.5+step}
+ {12*tper+5n} 0.5 {18*tper} 0.5 {18*tper+5n} {0.5-step} {22*tper} {0.5-step}
+ {22*tper+5n} 0.5)
einp inp0 vcm0 vid 0 0.5
einn inn0 vcm0 vid 0 -0.5
rinp inp0 inp 1k
rinn inn0 inn 1k

* ----------------------------------------------------------------------------
* Held DAC bit
* ----------------------------------------------------------------------------
rhi yhi vdd 1k
rlo ylo 0 1k
xsel2p yhi ylo p2d p2db d2pp d2pn vdd 0 nyala_dacsel
xsel2n ylo yhi p2d p2db d2np d2nn vdd 0 nyala_dacsel
xsel1p yhi ylo p1d p1db d1pp d1pn vdd 0 nyala_dacsel
xsel1n ylo yhi p1d p1db d1np d1nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Integrator and its next stage
* ----------------------------------------------------------------------------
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

* ----------------------------------------------------------------------------
* Stack replicas
* ----------------------------------------------------------------------------
* Copies of the OTA's output stack devices, with every terminal driven by a
* copy of the core's node voltage, measure Vds - Vdsat, because the extracted
* core's devices have no stable names. They load nothing.
bgp4  g4  0 v = v(xint1.xota.cmfb)
bdp4  dp4 0 v = v(xint1.xota.foldp)
bdn4  dn4 0 v = v(xint1.xota.foldn)
bsp8  sp8 0 v = v(xint1.xota.srcp)
bsn8  sn8 0 v = v(xint1.xota.srcn)
bop   op  0 v = v(outp)
bon   on  0 v = v(outn)
bg6   g6  0 v = v(vbnc)
bg8   g8  0 v = v(vbpc)
bg10  g10 0 v = v(vbp)
xm4  dp4 g4  0   0   sg13_lv_nmos w=168u l=2u ng=42
xm5  dn4 g4  0   0   sg13_lv_nmos w=168u l=2u ng=42
xm6  op  g6  dp4 0   sg13_lv_nmos w=192u l=1u ng=24
xm7  on  g6  dn4 0   sg13_lv_nmos w=192u l=1u ng=24
xm8  op  g8  sp8 vdd sg13_lv_pmos w=288u l=1u ng=24
xm9  on  g8  sn8 vdd sg13_lv_pmos w=288u l=1u ng=24
xm10 sp8 g10 vdd vdd sg13_lv_pmos w=144u l=2u ng=12
xm11 sn8 g10 vdd vdd sg13_lv_pmos w=144u l=2u ng=12

* The common-mode loop settles by about a third per cycle, so the CMFB gate
* starts at vbn, to which it settles within a few millivolts at every corner,
* read from the first time point of a short run.
.param cmfb_start=0.24
.ic v(xint1.xota.cmfb)={cmfb_start} v(outp)=0.55 v(outn)=0.55 v(xint1.bp)=0.3 v(xint1.bn)=0.3
+ v(xint1.ap)=0.3 v(xint1.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1n
let start = v(vbn)[0]
alterparam cmfb_start = $&start
reset

* device vectors are saved only when asked after the reset
save v(outp) v(outn) v(p1) v(p2) v(xint1.xota.cmfb)
+ @n.xm4.nsg13_lv_nmos[vds]   @n.xm4.nsg13_lv_nmos[vdss]
+ @n.xm5.nsg13_lv_nmos[vds]   @n.xm5.nsg13_lv_nmos[vdss]
+ @n.xm6.nsg13_lv_nmos[vds]   @n.xm6.nsg13_lv_nmos[vdss]
+ @n.xm7.nsg13_lv_nmos[vds]   @n.xm7.nsg13_lv_nmos[vdss]
+ @n.xm8.nsg13_lv_pmos[vds]   @n.xm8.nsg13_lv_pmos[vdss]
+ @n.xm9.nsg13_lv_pmos[vds]   @n.xm9.nsg13_lv_pmos[vdss]
+ @n.xm10.nsg13_lv_pmos[vds]  @n.xm10.nsg13_lv_pmos[vdss]
+ @n.xm11.nsg13_lv_pmos[vds]  @n.xm11.nsg13_lv_pmos[vdss]

* 28 periods and a quarter
tran 20n 27.587890625u
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase_end = v(p2)
let predict_end = v(p1)
let cmfb = v(xint1.xota.cmfb)
let m4  = abs(@n.xm4.nsg13_lv_nmos[vds])  - abs(@n.xm4.nsg13_lv_nmos[vdss])
let m5  = abs(@n.xm5.nsg13_lv_nmos[vds])  - abs(@n.xm5.nsg13_lv_nmos[vdss])
let m6  = abs(@n.xm6.nsg13_lv_nmos[vds])  - abs(@n.xm6.nsg13_lv_nmos[vdss])
let m7  = abs(@n.xm7.nsg13_lv_nmos[vds])  - abs(@n.xm7.nsg13_lv_nmos[vdss])
let m8  = abs(@n.xm8.nsg13_lv_pmos[vds])  - abs(@n.xm8.nsg13_lv_pmos[vdss])
let m9  = abs(@n.xm9.nsg13_lv_pmos[vds])  - abs(@n.xm9.nsg13_lv_pmos[vdss])
let m10 = abs(@n.xm10.nsg13_lv_pmos[vds]) - abs(@n.xm10.nsg13_lv_pmos[vdss])
let m11 = abs(@n.xm11.nsg13_lv_pmos[vds]) - abs(@n.xm11.nsg13_lv_pmos[vdss])
wrdata pole.txt vod vocm phase_end predict_end cmfb
wrdata stack.txt m4 m5 m6 m7 m8 m9 m10 m11 phase_end
.endc
.end
