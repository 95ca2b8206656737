* ----------------------------------------------------------------------------
* nyala_int1_core.sp  first integrator, predictive CDS core
* ----------------------------------------------------------------------------
* Phase 1 predicts (Cs2, Cf2 around the OTA, error stored on Cc), phase 2
* integrates through Cc in series with the summing node. Nodes per side:
* a (OTA input), b (summing node), o (output). The OTA output on one side
* falls as the input on the same side rises, so every loop closes per side.
* DAC selects: d<phase><side><level>, level p drives the PMOS to vrefp and
* is active low, level n drives the NMOS to vrefn and is active high.
* Every capacitor is a set of 0.75 pF cap_cmim units, drawn as one
* common-centroid array, with its top plate (PLUS) on the summing node's side.
* The core is drawn, so it carries no estimated wire loads: its extracted
* netlist brings the real ones.

.subckt nyala_int1_core inp inn outp outn vrefp vrefn vcm vcmx
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ d1pp d1pn d1np d1nn d2pp d2pn d2np d2nn
+ vbp vbpc vbnc vbn vdd vss

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
xota ap an outp outn vcm p1 p1b p2 p2b vbp vbpc vbnc vbn vdd vss nyala_ota

* ----------------------------------------------------------------------------
* Positive side
* ----------------------------------------------------------------------------
* Cs 3 pF, samples in phase 1, integrates in phase 2
xcsp_1  csp2 csp1 cap_cmim w=22.36u l=22.36u
xcsp_2  csp2 csp1 cap_cmim w=22.36u l=22.36u
xcsp_3  csp2 csp1 cap_cmim w=22.36u l=22.36u
xcsp_4  csp2 csp1 cap_cmim w=22.36u l=22.36u
xsw_csp1 inp csp1 p1d p1db vdd vss nyala_tgate
xsw_csp2 inp csp1 p1d p1db vdd vss nyala_tgate
xsw_csp3 csp2 p1 vcmx vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_csp4 csp1 d2pp vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsw_csp5 csp1 d2pn vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_csp6 csp2 p2 bp vss sg13_lv_nmos w=2u l=0.13u ng=2

* Cf 9 pF, always between summing node and output
xcfp_1   bp outp cap_cmim w=22.36u l=22.36u
xcfp_2   bp outp cap_cmim w=22.36u l=22.36u
xcfp_3   bp outp cap_cmim w=22.36u l=22.36u
xcfp_4   bp outp cap_cmim w=22.36u l=22.36u
xcfp_5   bp outp cap_cmim w=22.36u l=22.36u
xcfp_6   bp outp cap_cmim w=22.36u l=22.36u
xcfp_7   bp outp cap_cmim w=22.36u l=22.36u
xcfp_8   bp outp cap_cmim w=22.36u l=22.36u
xcfp_9   bp outp cap_cmim w=22.36u l=22.36u
xcfp_10  bp outp cap_cmim w=22.36u l=22.36u
xcfp_11  bp outp cap_cmim w=22.36u l=22.36u
xcfp_12  bp outp cap_cmim w=22.36u l=22.36u

* Cc 3 pF, error store
xccp_1  ap ccp cap_cmim w=22.36u l=22.36u
xccp_2  ap ccp cap_cmim w=22.36u l=22.36u
xccp_3  ap ccp cap_cmim w=22.36u l=22.36u
xccp_4  ap ccp cap_cmim w=22.36u l=22.36u
xsw_ccp1 ccp p1 vcmx vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_ccp2 ccp p2 bp vss sg13_lv_nmos w=2u l=0.13u ng=2

* Cs2 0.75 pF, predictor input, samples in phase 2
xcs2p_1  cs2p2 cs2p1 cap_cmim w=22.36u l=22.36u
xsw_cs2p1 inp cs2p1 p2d p2db vdd vss nyala_tgate
xsw_cs2p2 cs2p2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cs2p3 cs2p1 d1pp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_cs2p4 cs2p1 d1pn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cs2p5 cs2p2 p1 ap vss sg13_lv_nmos w=1u l=0.13u ng=1

* Cf2 2.25 pF, predictor feedback, reloaded in phase 2
xcf2p_1  cf2p outp cap_cmim w=22.36u l=22.36u
xcf2p_2  cf2p outp cap_cmim w=22.36u l=22.36u
xcf2p_3  cf2p outp cap_cmim w=22.36u l=22.36u
xsw_cf2p1 cf2p p1 ap vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cf2p2 cf2p p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Negative side
* ----------------------------------------------------------------------------
xcsn_1  csn2 csn1 cap_cmim w=22.36u l=22.36u
xcsn_2  csn2 csn1 cap_cmim w=22.36u l=22.36u
xcsn_3  csn2 csn1 cap_cmim w=22.36u l=22.36u
xcsn_4  csn2 csn1 cap_cmim w=22.36u l=22.36u
xsw_csn1 inn csn1 p1d p1db vdd vss nyala_tgate
xsw_csn2 inn csn1 p1d p1db vdd vss nyala_tgate
xsw_csn3 csn2 p1 vcmx vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_csn4 csn1 d2np vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsw_csn5 csn1 d2nn vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_csn6 csn2 p2 bn vss sg13_lv_nmos w=2u l=0.13u ng=2

xcfn_1   bn outn cap_cmim w=22.36u l=22.36u
xcfn_2   bn outn cap_cmim w=22.36u l=22.36u
xcfn_3   bn outn cap_cmim w=22.36u l=22.36u
xcfn_4   bn outn cap_cmim w=22.36u l=22.36u
xcfn_5   bn outn cap_cmim w=22.36u l=22.36u
xcfn_6   bn outn cap_cmim w=22.36u l=22.36u
xcfn_7   bn outn cap_cmim w=22.36u l=22.36u
xcfn_8   bn outn cap_cmim w=22.36u l=22.36u
xcfn_9   bn outn cap_cmim w=22.36u l=22.36u
xcfn_10  bn outn cap_cmim w=22.36u l=22.36u
xcfn_11  bn outn cap_cmim w=22.36u l=22.36u
xcfn_12  bn outn cap_cmim w=22.36u l=22.36u

xccn_1  an ccn cap_cmim w=22.36u l=22.36u
xccn_2  an ccn cap_cmim w=22.36u l=22.36u
xccn_3  an ccn cap_cmim w=22.36u l=22.36u
xccn_4  an ccn cap_cmim w=22.36u l=22.36u
xsw_ccn1 ccn p1 vcmx vss sg13_lv_nmos w=2u l=0.13u ng=2
xsw_ccn2 ccn p2 bn vss sg13_lv_nmos w=2u l=0.13u ng=2

xcs2n_1  cs2n2 cs2n1 cap_cmim w=22.36u l=22.36u
xsw_cs2n1 inn cs2n1 p2d p2db vdd vss nyala_tgate
xsw_cs2n2 cs2n2 p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cs2n3 cs2n1 d1np vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsw_cs2n4 cs2n1 d1nn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cs2n5 cs2n2 p1 an vss sg13_lv_nmos w=1u l=0.13u ng=1

xcf2n_1  cf2n outn cap_cmim w=22.36u l=22.36u
xcf2n_2  cf2n outn cap_cmim w=22.36u l=22.36u
xcf2n_3  cf2n outn cap_cmim w=22.36u l=22.36u
xsw_cf2n1 cf2n p1 an vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_cf2n2 cf2n p2 vcmx vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends nyala_int1_core
