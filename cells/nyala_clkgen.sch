v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out once by a short script and edited as the source since.} -300 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------
nyala_clkgen.sch  non-overlapping phases and comparator strobes
------------------------------------------------------------} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -460 0 0 {name=p1 lab=clk}
C {opin.sym} -300 -440 0 0 {name=p2 lab=p1}
C {opin.sym} -300 -420 0 0 {name=p3 lab=p1b}
C {opin.sym} -300 -400 0 0 {name=p4 lab=p1d}
C {opin.sym} -300 -380 0 0 {name=p5 lab=p1db}
C {opin.sym} -300 -360 0 0 {name=p6 lab=p2}
C {opin.sym} -300 -340 0 0 {name=p7 lab=p2b}
C {opin.sym} -300 -320 0 0 {name=p8 lab=p2d}
C {opin.sym} -300 -300 0 0 {name=p9 lab=p2db}
C {opin.sym} -300 -280 0 0 {name=p10 lab=s1}
C {opin.sym} -300 -260 0 0 {name=p11 lab=s2}
C {iopin.sym} -300 -240 0 0 {name=p12 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 220 -370 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 -400 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {w=0.5u/1u clock input buffer} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 540 -370 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 500 -400 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=clkd}
C {lab_pin.sym} 860 -370 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -400 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 -370 0 1 {name=l14 lab=clkd}
C {lab_pin.sym} 1140 -400 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 1180 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -400 0 0 {name=MNN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1500 -370 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1460 -400 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 1500 -400 0 1 {name=l20 lab=vss}
T {w=0.6u/2.4u phase NOR, waits for the other delayed phase} 1520 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MNN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 1820 -370 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l23 lab=fb2}
C {lab_pin.sym} 1820 -400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPN1A l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=p_n1}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MPN1B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 -170 0 1 {name=l30 lab=p_n1}
C {lab_pin.sym} 500 -200 0 0 {name=l31 lab=fb2}
C {lab_pin.sym} 540 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=MNA1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l33 lab=m1}
C {lab_pin.sym} 860 -170 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 860 -200 0 1 {name=l36 lab=vss}
T {w=0.8u/1.6u predriver, fanout about 4} 880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 0 {name=MPA1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -170 0 1 {name=l38 lab=m1}
C {lab_pin.sym} 1140 -200 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 1180 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=MNB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l41 lab=p1}
C {lab_pin.sym} 1500 -170 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1460 -200 0 0 {name=l43 lab=m1}
C {lab_pin.sym} 1500 -200 0 1 {name=l44 lab=vss}
T {w=3u/6u driver, 300 fF edges under 0.5 ns} 1520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPB1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1820 -170 0 1 {name=l46 lab=p1}
C {lab_pin.sym} 1780 -200 0 0 {name=l47 lab=m1}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MND1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=k1}
C {lab_pin.sym} 220 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l51 lab=m1}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPD1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l54 lab=k1}
C {lab_pin.sym} 500 0 0 0 {name=l55 lab=m1}
C {lab_pin.sym} 540 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNE1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l57 lab=p1b}
C {lab_pin.sym} 860 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l59 lab=k1}
C {lab_pin.sym} 860 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MPE1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 30 0 1 {name=l62 lab=p1b}
C {lab_pin.sym} 1140 0 0 0 {name=l63 lab=k1}
C {lab_pin.sym} 1180 0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MNDL11 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l65 lab=dl11}
C {lab_pin.sym} 1500 30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l67 lab=m1}
C {lab_pin.sym} 1500 0 0 1 {name=l68 lab=vss}
T {L=1.3u chain: p to pd about 2 ns} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPDL11 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l70 lab=dl11}
C {lab_pin.sym} 1780 0 0 0 {name=l71 lab=m1}
C {lab_pin.sym} 1820 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNDL12 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l73 lab=dl12}
C {lab_pin.sym} 220 230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l75 lab=dl11}
C {lab_pin.sym} 220 200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPDL12 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 540 230 0 1 {name=l78 lab=dl12}
C {lab_pin.sym} 500 200 0 0 {name=l79 lab=dl11}
C {lab_pin.sym} 540 200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MNDL13 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l81 lab=q1}
C {lab_pin.sym} 860 230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l83 lab=dl12}
C {lab_pin.sym} 860 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MPDL13 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 230 0 1 {name=l86 lab=q1}
C {lab_pin.sym} 1140 200 0 0 {name=l87 lab=dl12}
C {lab_pin.sym} 1180 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=MNA1d l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l89 lab=m1d}
C {lab_pin.sym} 1500 230 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l91 lab=q1}
C {lab_pin.sym} 1500 200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPA1d l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l94 lab=m1d}
C {lab_pin.sym} 1780 200 0 0 {name=l95 lab=q1}
C {lab_pin.sym} 1820 200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNB1d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l97 lab=p1d}
C {lab_pin.sym} 220 430 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l99 lab=m1d}
C {lab_pin.sym} 220 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPB1d l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 540 430 0 1 {name=l102 lab=p1d}
C {lab_pin.sym} 500 400 0 0 {name=l103 lab=m1d}
C {lab_pin.sym} 540 400 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MND1d l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l105 lab=k1d}
C {lab_pin.sym} 860 430 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l107 lab=m1d}
C {lab_pin.sym} 860 400 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MPD1d l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 430 0 1 {name=l110 lab=k1d}
C {lab_pin.sym} 1140 400 0 0 {name=l111 lab=m1d}
C {lab_pin.sym} 1180 400 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 400 0 0 {name=MNE1d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l113 lab=p1db}
C {lab_pin.sym} 1500 430 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1460 400 0 0 {name=l115 lab=k1d}
C {lab_pin.sym} 1500 400 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPE1d l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l118 lab=p1db}
C {lab_pin.sym} 1780 400 0 0 {name=l119 lab=k1d}
C {lab_pin.sym} 1820 400 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNFL11 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l121 lab=fl11}
C {lab_pin.sym} 220 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l123 lab=p1d}
C {lab_pin.sym} 220 600 0 1 {name=l124 lab=vss}
T {L=2u feedback delay sets the 5 ns gap} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MPFL11 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 540 630 0 1 {name=l126 lab=fl11}
C {lab_pin.sym} 500 600 0 0 {name=l127 lab=p1d}
C {lab_pin.sym} 540 600 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MNFL12 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l129 lab=fb1}
C {lab_pin.sym} 860 630 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l131 lab=fl11}
C {lab_pin.sym} 860 600 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=MPFL12 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 630 0 1 {name=l134 lab=fb1}
C {lab_pin.sym} 1140 600 0 0 {name=l135 lab=fl11}
C {lab_pin.sym} 1180 600 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MNS1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l173 lab=s2}
C {lab_pin.sym} 860 1030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l175 lab=p1d}
C {lab_pin.sym} 860 1000 0 1 {name=l176 lab=vss}
T {w=0.6u/2.4u strobe NOR drives one latch} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=MPS1A l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l181 lab=p_s1}
C {lab_pin.sym} 1500 1030 0 1 {name=l182 lab=s2}
C {lab_pin.sym} 1460 1000 0 0 {name=l183 lab=p1d}
C {lab_pin.sym} 1500 1000 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l189 lab=n2}
C {lab_pin.sym} 220 1230 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l191 lab=clkd}
C {lab_pin.sym} 220 1200 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MNN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l193 lab=n2}
C {lab_pin.sym} 540 1230 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l195 lab=fb1}
C {lab_pin.sym} 540 1200 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=MPN2A l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l197 lab=p_n2}
C {lab_pin.sym} 860 1230 0 1 {name=l198 lab=n2}
C {lab_pin.sym} 820 1200 0 0 {name=l199 lab=clkd}
C {lab_pin.sym} 860 1200 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1200 0 0 {name=MPN2B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1180 1230 0 1 {name=l202 lab=p_n2}
C {lab_pin.sym} 1140 1200 0 0 {name=l203 lab=fb1}
C {lab_pin.sym} 1180 1200 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1200 0 0 {name=MNA2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l205 lab=m2}
C {lab_pin.sym} 1500 1230 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1460 1200 0 0 {name=l207 lab=n2}
C {lab_pin.sym} 1500 1200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPA2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1820 1230 0 1 {name=l210 lab=m2}
C {lab_pin.sym} 1780 1200 0 0 {name=l211 lab=n2}
C {lab_pin.sym} 1820 1200 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l213 lab=p2}
C {lab_pin.sym} 220 1430 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l215 lab=m2}
C {lab_pin.sym} 220 1400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MPB2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 540 1430 0 1 {name=l218 lab=p2}
C {lab_pin.sym} 500 1400 0 0 {name=l219 lab=m2}
C {lab_pin.sym} 540 1400 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MND2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l221 lab=k2}
C {lab_pin.sym} 860 1430 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l223 lab=m2}
C {lab_pin.sym} 860 1400 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1400 0 0 {name=MPD2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1180 1430 0 1 {name=l226 lab=k2}
C {lab_pin.sym} 1140 1400 0 0 {name=l227 lab=m2}
C {lab_pin.sym} 1180 1400 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1400 0 0 {name=MNE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l229 lab=p2b}
C {lab_pin.sym} 1500 1430 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1460 1400 0 0 {name=l231 lab=k2}
C {lab_pin.sym} 1500 1400 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPE2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 1820 1430 0 1 {name=l234 lab=p2b}
C {lab_pin.sym} 1780 1400 0 0 {name=l235 lab=k2}
C {lab_pin.sym} 1820 1400 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNDL21 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l237 lab=dl21}
C {lab_pin.sym} 220 1630 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 180 1600 0 0 {name=l239 lab=m2}
C {lab_pin.sym} 220 1600 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MPDL21 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 540 1630 0 1 {name=l242 lab=dl21}
C {lab_pin.sym} 500 1600 0 0 {name=l243 lab=m2}
C {lab_pin.sym} 540 1600 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MNDL22 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l245 lab=dl22}
C {lab_pin.sym} 860 1630 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l247 lab=dl21}
C {lab_pin.sym} 860 1600 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1600 0 0 {name=MPDL22 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1570 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1180 1630 0 1 {name=l250 lab=dl22}
C {lab_pin.sym} 1140 1600 0 0 {name=l251 lab=dl21}
C {lab_pin.sym} 1180 1600 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1600 0 0 {name=MNDL23 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l253 lab=q2}
C {lab_pin.sym} 1500 1630 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1460 1600 0 0 {name=l255 lab=dl22}
C {lab_pin.sym} 1500 1600 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPDL23 l=1.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1820 1630 0 1 {name=l258 lab=q2}
C {lab_pin.sym} 1780 1600 0 0 {name=l259 lab=dl22}
C {lab_pin.sym} 1820 1600 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNA2d l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l261 lab=m2d}
C {lab_pin.sym} 220 1830 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 180 1800 0 0 {name=l263 lab=q2}
C {lab_pin.sym} 220 1800 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MPA2d l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 540 1830 0 1 {name=l266 lab=m2d}
C {lab_pin.sym} 500 1800 0 0 {name=l267 lab=q2}
C {lab_pin.sym} 540 1800 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1800 0 0 {name=MNB2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 1 {name=l269 lab=p2d}
C {lab_pin.sym} 860 1830 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l271 lab=m2d}
C {lab_pin.sym} 860 1800 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1800 0 0 {name=MPB2d l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1770 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 1180 1830 0 1 {name=l274 lab=p2d}
C {lab_pin.sym} 1140 1800 0 0 {name=l275 lab=m2d}
C {lab_pin.sym} 1180 1800 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1800 0 0 {name=MND2d l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l277 lab=k2d}
C {lab_pin.sym} 1500 1830 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 1460 1800 0 0 {name=l279 lab=m2d}
C {lab_pin.sym} 1500 1800 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MPD2d l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1820 1830 0 1 {name=l282 lab=k2d}
C {lab_pin.sym} 1780 1800 0 0 {name=l283 lab=m2d}
C {lab_pin.sym} 1820 1800 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MNE2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l285 lab=p2db}
C {lab_pin.sym} 220 2030 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 180 2000 0 0 {name=l287 lab=k2d}
C {lab_pin.sym} 220 2000 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2000 0 0 {name=MPE2d l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 540 2030 0 1 {name=l290 lab=p2db}
C {lab_pin.sym} 500 2000 0 0 {name=l291 lab=k2d}
C {lab_pin.sym} 540 2000 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2000 0 0 {name=MNFL21 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1970 0 1 {name=l293 lab=fl21}
C {lab_pin.sym} 860 2030 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l295 lab=p2d}
C {lab_pin.sym} 860 2000 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2000 0 0 {name=MPFL21 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1970 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 1180 2030 0 1 {name=l298 lab=fl21}
C {lab_pin.sym} 1140 2000 0 0 {name=l299 lab=p2d}
C {lab_pin.sym} 1180 2000 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2000 0 0 {name=MNFL22 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l301 lab=fb2}
C {lab_pin.sym} 1500 2030 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 1460 2000 0 0 {name=l303 lab=fl21}
C {lab_pin.sym} 1500 2000 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MPFL22 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1820 2030 0 1 {name=l306 lab=fb2}
C {lab_pin.sym} 1780 2000 0 0 {name=l307 lab=fl21}
C {lab_pin.sym} 1820 2000 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2400 0 0 {name=MNS2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l345 lab=s1}
C {lab_pin.sym} 1500 2430 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 1460 2400 0 0 {name=l347 lab=p2d}
C {lab_pin.sym} 1500 2400 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=MPS2A l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l353 lab=p_s2}
C {lab_pin.sym} 220 2630 0 1 {name=l354 lab=s1}
C {lab_pin.sym} 180 2600 0 0 {name=l355 lab=p2d}
C {lab_pin.sym} 220 2600 0 1 {name=l356 lab=vdd}
T {Each NOR takes the other phase from its delayed output, so p1d falls before p2 rises and p2d before p1 rises.} -300 -170 0 0 0.25 0.25 {}
T {s1 = NOR(p2, p2d) and s2 = NOR(p1, p1d). A strobe rises only after the delayed phase has opened every DAC switch, so a new bit never reaches a closed one, and it falls with the next phase, 2 ns before the delayed phase closes the DAC switches again. The strobe stays high for the whole next phase, and the latch ignores its inputs until it falls.} -300 -140 0 0 0.25 0.25 {}
T {Phase 2 and the delayed drivers repeat the phase 1 sizes. Complements lag by one predriver, under 0.12 ns.} -300 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3000 0 0 {name=MNS1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2970 0 1 {name=ls1bd lab=s2}
C {lab_pin.sym} 1460 3000 0 0 {name=ls1bg lab=p1}
C {lab_pin.sym} 1500 3030 0 1 {name=ls1bs lab=vss}
C {lab_pin.sym} 1500 3000 0 1 {name=ls1bb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=MPS1B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=ls1bps lab=vdd}
C {lab_pin.sym} 1780 3000 0 0 {name=ls1bpg lab=p1}
C {lab_pin.sym} 1820 3030 0 1 {name=ls1bpd lab=p_s1}
C {lab_pin.sym} 1820 3000 0 1 {name=ls1bpb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 3200 0 0 {name=MNS2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3170 0 1 {name=ls2bd lab=s1}
C {lab_pin.sym} 1460 3200 0 0 {name=ls2bg lab=p2}
C {lab_pin.sym} 1500 3230 0 1 {name=ls2bs lab=vss}
C {lab_pin.sym} 1500 3200 0 1 {name=ls2bb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=MPS2B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=ls2bps lab=vdd}
C {lab_pin.sym} 1780 3200 0 0 {name=ls2bpg lab=p2}
C {lab_pin.sym} 1820 3230 0 1 {name=ls2bpd lab=p_s2}
C {lab_pin.sym} 1820 3200 0 1 {name=ls2bpb lab=vdd}
