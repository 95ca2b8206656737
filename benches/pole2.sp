* pole2 bench: second integrator pole error from a held input
* ----------------------------------------------------------------------------
* pole2.sp  second integrator pole error, held input
* ----------------------------------------------------------------------------
.include $ROOT/netlist/nyala_int2.sp
.include $ROOT/benches/common_sources.inc
* Charge errors of the default chgtol would swamp the fitted steps. chgtol
* stays at 1e-18 because 1e-16 scatters this core's steps by 1.5 uV.
.options reltol=1e-3 chgtol=1e-18 rshunt=1e12 method=trap num_threads=1

* ----------------------------------------------------------------------------
* Input schedule
* ----------------------------------------------------------------------------
* y1 = y2 = 1, so the DAC steps cancel and the held V1 alone is integrated
* with a gain of -1/2. V1 = 0 holds the output at zero for ten cycles, two
* cycles of V1 ramp it to +0.17 V, the swing end, which holds for six cycles,
* and four cycles of -V1 take it to -0.17 V for the last six.
.param step=0.17
vid vid 0 pwl(0 0 {10*tper} 0 {10*tper+5n} {-step} {12*tper} {-step} {12*tper+5n} 0
+ {18*tper} 0 {18*tper+5n} {step} {22*tper} {step} {22*tper+5n} 0)
ev1p v1p0 vcm0 vid 0 0.5
ev1n v1n0 vcm0 vid 0 -0.5
rv1p v1p0 v1p 1k
rv1n v1n0 v1n 1k

* ----------------------------------------------------------------------------
* Held DAC bits
* ----------------------------------------------------------------------------
rhi yhi vdd 1k
rlo ylo 0 1k
xsel3p ylo yhi p1d p1db e1pp e1pn vdd 0 nyala_dacsel
xsel3n yhi ylo p1d p1db e1np e1nn vdd 0 nyala_dacsel
xsel4p yhi ylo p1d p1db e2pp e2pn vdd 0 nyala_dacsel
xsel4n ylo yhi p1d p1db e2np e2nn vdd 0 nyala_dacsel

* ----------------------------------------------------------------------------
* Integrator and its next stage
* ----------------------------------------------------------------------------
xint2 v1p v1n outp outn vrefp vrefn vcm vcmx p1 p1b p1d p1db p2 p2b p2d p2db
+ e1pp e1pn e1np e1nn e2pp e2pn e2np e2nn vbp vbpc vbnc vbn vdd 0 nyala_int2
xlatch outp outn s2 q qb vdd 0 nyala_latch

* wires of the modulator
xwoutp outp 0 cparasitic c=40f
xwoutn outn 0 cparasitic c=40f
xwp1   p1   0 cparasitic c=80f
xwp2   p2   0 cparasitic c=80f
xwp1d  p1d  0 cparasitic c=60f
xwp2d  p2d  0 cparasitic c=60f

* The common-mode loop settles by about a third per cycle, so the CMFB gate
* starts at vbn, to which it settles within a few millivolts at every corner,
* read from the first time point of a short run.
.param cmfb_start=0.24
.ic v(xint2.xota.cmfb)={cmfb_start} v(outp)=0.55 v(outn)=0.55 v(xint2.bp)=0.3 v(xint2.bn)=0.3
+ v(xint2.ap)=0.3 v(xint2.an)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1n
let start = v(vbn)[0]
alterparam cmfb_start = $&start
reset

* device vectors are saved only when asked after the reset
save v(outp) v(outn) v(p1) v(p2) v(xint2.xota.cmfb)
+ @n.xint2.xota.xm4.nsg13_lv_nmos[vds] @n.xint2.xota.xm4.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm5.nsg13_lv_nmos[vds] @n.xint2.xota.xm5.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm6.nsg13_lv_nmos[vds] @n.xint2.xota.xm6.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm7.nsg13_lv_nmos[vds] @n.xint2.xota.xm7.nsg13_lv_nmos[vdss]
+ @n.xint2.xota.xm8.nsg13_lv_pmos[vds] @n.xint2.xota.xm8.nsg13_lv_pmos[vdss]
+ @n.xint2.xota.xm9.nsg13_lv_pmos[vds] @n.xint2.xota.xm9.nsg13_lv_pmos[vdss]
+ @n.xint2.xota.xm10.nsg13_lv_pmos[vds] @n.xint2.xota.xm10.nsg13_lv_pmos[vdss]
+ @n.xint2.xota.xm11.nsg13_lv_pmos[vds] @n.xint2.xota.xm11.nsg13_lv_pmos[vdss]

* 28 periods
tran 20n 27.34375u
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let phase_end = v(p1)
let predict_end = v(p2)
let cmfb = v(xint2.xota.cmfb)
let m4 = abs(@n.xint2.xota.xm4.nsg13_lv_nmos[vds]) - abs(@n.xint2.xota.xm4.nsg13_lv_nmos[vdss])
let m5 = abs(@n.xint2.xota.xm5.nsg13_lv_nmos[vds]) - abs(@n.xint2.xota.xm5.nsg13_lv_nmos[vdss])
let m6 = abs(@n.xint2.xota.xm6.nsg13_lv_nmos[vds]) - abs(@n.xint2.xota.xm6.nsg13_lv_nmos[vdss])
let m7 = abs(@n.xint2.xota.xm7.nsg13_lv_nmos[vds]) - abs(@n.xint2.xota.xm7.nsg13_lv_nmos[vdss])
let m8 = abs(@n.xint2.xota.xm8.nsg13_lv_pmos[vds]) - abs(@n.xint2.xota.xm8.nsg13_lv_pmos[vdss])
let m9 = abs(@n.xint2.xota.xm9.nsg13_lv_pmos[vds]) - abs(@n.xint2.xota.xm9.nsg13_lv_pmos[vdss])
let m10 = abs(@n.xint2.xota.xm10.nsg13_lv_pmos[vds]) - abs(@n.xint2.xota.xm10.nsg13_lv_pmos[vdss])
let m11 = abs(@n.xint2.xota.xm11.nsg13_lv_pmos[vds]) - abs(@n.xint2.xota.xm11.nsg13_lv_pmos[vdss])
wrdata pole.txt vod vocm phase_end predict_end cmfb
wrdata stack.txt m4 m5 m6 m7 m8 m9 m10 m11 phase_end
.endc
.end
