v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited by hand as the source. Its first version was typed out by a one-off script that is not kept.} -300 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------\nnyala_bias.sch  Constant-gm bias, cascode gates and start-up\n------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {opin.sym} -380 -560 0 0 {name=p1 lab=vbp}
C {opin.sym} -380 -540 0 0 {name=p2 lab=vbpc}
C {opin.sym} -380 -520 0 0 {name=p3 lab=vbnc}
C {opin.sym} -380 -500 0 0 {name=p4 lab=vbn}
C {iopin.sym} -380 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -460 0 0 {name=p6 lab=vss}
T {Core} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MP1 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 1 {name=l1 lab=p1}
C {lab_pin.sym} 20 -480 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l4 lab=vbp}
T {unit PMOS source, equal to the OTA's, Vdsat about 0.12 V at 5 uA} -60 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1C l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=vbpc}
T {PMOS cascode at the OTA cascodes' current density} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN1C l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 20 -90 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -120 0 0 {name=l12 lab=vbnc}
T {NMOS cascode at the OTA cascodes' current density} -60 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l16 lab=vbn}
T {unit NMOS sink, equal to the OTA's, the reference for vbn} -60 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=MP2 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -420 0 1 {name=l17 lab=p2}
C {lab_pin.sym} 320 -480 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 320 -450 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 -450 0 0 {name=l20 lab=vbp}
T {unit PMOS source, the reference for vbp} 240 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2C l=1u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 320 -330 0 1 {name=l22 lab=p2}
C {lab_pin.sym} 320 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l24 lab=vbpc}
T {PMOS cascode, same density} 240 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MN2C l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 320 -90 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 320 -120 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 280 -120 0 0 {name=l28 lab=vbnc}
T {cascode, same density} 240 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MN2 l=2u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 320 70 0 1 {name=l30 lab=nr}
C {lab_pin.sym} 320 40 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l32 lab=vbn}
T {four unit sinks, K = 4 for constant gm} 240 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1 w=1u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=nr}
C {lab_pin.sym} 320 230 0 1 {name=l34 lab=vss}
T {sets Iu = 5 uA at tt, wide for matching} 260 245 0 0 0.2 0.2 {}
T {Cascode gates} 700 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=MP3 l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -420 0 1 {name=l35 lab=vbnc}
C {lab_pin.sym} 720 -480 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 720 -450 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 -450 0 0 {name=l38 lab=vbp}
T {unit source feeds the vbnc diode} 640 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MN3 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l39 lab=vbnc}
C {lab_pin.sym} 720 -90 0 1 {name=l40 lab=nx}
C {lab_pin.sym} 720 -120 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 680 -120 0 0 {name=l42 lab=vbnc}
T {diode four times denser than the NMOS cascodes, so that its Vgs\nstep tracks the sink Vdsat over the corners better than Iu R2 alone} 640 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=R2 w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 10 0 1 {name=l43 lab=nx}
C {lab_pin.sym} 720 70 0 1 {name=l44 lab=vss}
T {Iu R2 plus the diode step sets the sink Vds, traded between the sink\nat ss_cold and the cascode at the low output end at ff_hot} 660 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MN4 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l45 lab=vbpc}
C {lab_pin.sym} 1020 70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 40 0 0 {name=l48 lab=vbn}
T {unit sink feeds the vbpc diode} 940 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP4 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l49 lab=vbpc}
C {lab_pin.sym} 1020 -330 0 1 {name=l50 lab=px}
C {lab_pin.sym} 1020 -300 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l52 lab=vbpc}
T {diode four times denser than the PMOS cascodes} 940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -450 0 0 {name=R3 w=0.5u l=33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -480 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 -420 0 1 {name=l54 lab=px}
T {Iu R3 plus the diode step sets the source Vsd, traded against the\ncascode at the high output end at 1.08 V} 960 -405 0 0 0.2 0.2 {}
T {The generators take no cascode of their own, because a\ncascoded feed could not start: vbnc would wait for vbpc and\nvbpc for vbnc.} 700 120 0 0 0.2 0.2 {}
T {Start-up} 1400 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -450 0 0 {name=MSP l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -420 0 1 {name=l55 lab=su}
C {lab_pin.sym} 1420 -480 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1420 -450 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 -450 0 0 {name=l58 lab=vss}
T {weak pull-up, under 1 uA} 1340 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MSD1 l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l59 lab=su}
C {lab_pin.sym} 1420 -270 0 1 {name=l60 lab=sd}
C {lab_pin.sym} 1420 -300 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1380 -300 0 0 {name=l62 lab=vbn}
T {releases only when vbn, one sink unit} 1340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MSD2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l63 lab=sd}
C {lab_pin.sym} 1420 -120 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l66 lab=vbnc}
T {and vbnc are both up} 1340 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -450 0 0 {name=MSI1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -480 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1770 -420 0 1 {name=l68 lab=ns1}
C {lab_pin.sym} 1770 -450 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1730 -450 0 0 {name=l70 lab=su}
T {injects into vbn} 1690 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1770 -300 0 0 {name=RSI1 w=1u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1770 -330 0 1 {name=l71 lab=ns1}
C {lab_pin.sym} 1770 -270 0 1 {name=l72 lab=vbn}
T {equal to R1, probe of the injected current} 1710 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -120 0 0 {name=MSI2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -150 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 1770 -90 0 1 {name=l74 lab=ns2}
C {lab_pin.sym} 1770 -120 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1730 -120 0 0 {name=l76 lab=su}
T {pulls vbp down into vbnc} 1690 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1770 30 0 0 {name=RSI2 w=1u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1770 0 0 1 {name=l77 lab=ns2}
C {lab_pin.sym} 1770 60 0 1 {name=l78 lab=vbnc}
T {equal to R1, probe of the injected current} 1710 75 0 0 0.2 0.2 {}
T {Both injectors have their source on a core node, so a released\ninjector sits near Vgs = -0.35 V and leaks far below 1% of Iu.} 1400 230 0 0 0.2 0.2 {}
T {Decoupling} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CBN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 0 450 0 1 {name=l80 lab=vss}
T {1.35 pF against CMFB kicks} -60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 420 0 0 {name=CBNC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 300 390 0 1 {name=l81 lab=vbnc}
C {lab_pin.sym} 300 450 0 1 {name=l82 lab=vss}
T {1.35 pF} 240 465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 420 0 0 {name=CBP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 600 390 0 1 {name=l83 lab=vbp}
C {lab_pin.sym} 600 450 0 1 {name=l84 lab=vdd}
T {1.35 pF to vdd, bottom plate on the rail} 540 465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 420 0 0 {name=CBPC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 900 390 0 1 {name=l85 lab=vbpc}
C {lab_pin.sym} 900 450 0 1 {name=l86 lab=vdd}
T {1.35 pF to vdd} 840 465 0 0 0.2 0.2 {}
