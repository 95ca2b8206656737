* ----------------------------------------------------------------------------
* nyala_int2.sp  second integrator with error-forming input
* ----------------------------------------------------------------------------
* Same predictive CDS core as the first integrator on the opposite phases:
* phase 1 integrates E1 - y2 Vref, phase 2 predicts. Unit 0.25 pF.
* V1 is taken cross-coupled (v1n on the positive side) for its minus sign.
* The y1 selects are wired with the opposite sense to the y2 selects, so y1
* enters with a plus sign. Only the V1 term is predicted, because the DAC
* terms of the prediction would need bits that are not decided yet, and a
* prediction error costs gain accuracy of order 1/A, not pole error.
* DAC selects: e<bit><side><level>, as in nyala_int1_core.
* Every cap_cmim has its top plate (PLUS) on the summing node's side.

.subckt nyala_int2 v1p v1n outp outn vrefp vrefn vcm vcmx
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ e1pp e1pn e1np e1nn e2pp e2pn e2np e2nn
+ vbp vbpc vbnc vbn vdd vss

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
xota ap an outp outn vcm p2 p2b p1 p1b vbp vbpc vbnc vbn vdd vss nyala_ota

* ----------------------------------------------------------------------------
* V1 input, Cv and Cv2 of both sides
* ----------------------------------------------------------------------------
xin v1p v1n ap an bp bn vcm vcmx p1 p1d p1db p2 p2d p2db vdd vss nyala_int2_input

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
* Cy1 0.25 pF, y1 Vref step in phase 1
xcy1p     cy1p2 cy1p1 cap_cmim w=12.91u l=12.91u
xsw_cy1p1 vcm cy1p1 p2d p2db vdd vss nyala_tgate
xsw_cy1p2 cy1p2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy1p3 cy1p1 e1pp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_cy1p4 cy1p1 e1pn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy1p5 cy1p2 p1 bp vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cy2 0.25 pF, y2 Vref step in phase 1
xcy2p     cy2p2 cy2p1 cap_cmim w=12.91u l=12.91u
xsw_cy2p1 vcm cy2p1 p2d p2db vdd vss nyala_tgate
xsw_cy2p2 cy2p2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy2p3 cy2p1 e2pp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_cy2p4 cy2p1 e2pn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy2p5 cy2p2 p1 bp vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cf 1.5 pF
xcfp     bp outp cap_cmim w=31.62u l=31.62u

* Cc 1 pF
xccp     ap ccp cap_cmim w=25.82u l=25.82u
xsw_ccp1 ccp p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_ccp2 ccp p1 bp vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cf2 0.375 pF
xcf2p     cf2p outp cap_cmim w=15.81u l=15.81u
xsw_cf2p1 cf2p p2 ap vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cf2p2 cf2p p1 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
xcy1n     cy1n2 cy1n1 cap_cmim w=12.91u l=12.91u
xsw_cy1n1 vcm cy1n1 p2d p2db vdd vss nyala_tgate
xsw_cy1n2 cy1n2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy1n3 cy1n1 e1np vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_cy1n4 cy1n1 e1nn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy1n5 cy1n2 p1 bn vss sg13_lv_nmos w=1u l=0.13u ng=1

xcy2n     cy2n2 cy2n1 cap_cmim w=12.91u l=12.91u
xsw_cy2n1 vcm cy2n1 p2d p2db vdd vss nyala_tgate
xsw_cy2n2 cy2n2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy2n3 cy2n1 e2np vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_cy2n4 cy2n1 e2nn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cy2n5 cy2n2 p1 bn vss sg13_lv_nmos w=1u l=0.13u ng=1

xcfn     bn outn cap_cmim w=31.62u l=31.62u

xccn     an ccn cap_cmim w=25.82u l=25.82u
xsw_ccn1 ccn p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_ccn2 ccn p1 bn vss sg13_lv_nmos w=1u l=0.13u ng=1


xcf2n     cf2n outn cap_cmim w=15.81u l=15.81u
xsw_cf2n1 cf2n p2 an vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cf2n2 cf2n p1 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xwap ap   vss cparasitic c=15f
xwan an   vss cparasitic c=15f
xwbp bp   vss cparasitic c=20f
xwbn bn   vss cparasitic c=20f
xwop outp vss cparasitic c=30f
xwon outn vss cparasitic c=30f

* inside the OTA, which carries no loads of its own
xwtail xota.tail  vss cparasitic c=60f
xwfp   xota.foldp vss cparasitic c=100f
xwfn   xota.foldn vss cparasitic c=100f
xwsp   xota.srcp  vss cparasitic c=60f
xwsn   xota.srcn  vss cparasitic c=60f
xwcmfb xota.cmfb  vss cparasitic c=30f
.ends nyala_int2

* ----------------------------------------------------------------------------
* V1 input network of the second integrator
* ----------------------------------------------------------------------------
* A cell of its own so that the first integrator's benches can load V1 with
* the switched capacitors that the modulator hangs on it.

.subckt nyala_int2_input v1p v1n ap an bp bn vcm vcmx p1 p1d p1db p2 p2d p2db vdd vss

* Cv 0.75 pF, tracks V1 in phase 2
xcvp     cvp2 cvp1 cap_cmim w=22.36u l=22.36u
xsw_cvp1 v1n cvp1 p2d p2db vdd vss nyala_tgate
xsw_cvp2 cvp2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cvp3 vcm cvp1 p1d p1db vdd vss nyala_tgate
xsw_cvp4 cvp2 p1 bp vss sg13_lv_nmos w=1u l=0.13u ng=1
xcvn     cvn2 cvn1 cap_cmim w=22.36u l=22.36u
xsw_cvn1 v1p cvn1 p2d p2db vdd vss nyala_tgate
xsw_cvn2 cvn2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cvn3 vcm cvn1 p1d p1db vdd vss nyala_tgate
xsw_cvn4 cvn2 p1 bn vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cv2 0.1875 pF, predictor, tracks V1 in phase 1
xcv2p     cv2p2 cv2p1 cap_cmim w=11.18u l=11.18u
xsw_cv2p1 v1n cv2p1 p1d p1db vdd vss nyala_tgate
xsw_cv2p2 cv2p2 p1 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cv2p3 vcm cv2p1 p2d p2db vdd vss nyala_tgate
xsw_cv2p4 cv2p2 p2 ap vss sg13_lv_nmos w=1u l=0.13u ng=1
xcv2n     cv2n2 cv2n1 cap_cmim w=11.18u l=11.18u
xsw_cv2n1 v1p cv2n1 p1d p1db vdd vss nyala_tgate
xsw_cv2n2 cv2n2 p1 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cv2n3 vcm cv2n1 p2d p2db vdd vss nyala_tgate
xsw_cv2n4 cv2n2 p2 an vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends nyala_int2_input
