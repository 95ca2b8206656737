v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited by hand as the source. Its first version was typed out by a one-off script that is not kept.} -300 -600 0 0 0.2 0.2 {}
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
T {w=0.5u/1u clock input inverter} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 540 -370 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 500 -400 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=MNN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 860 -370 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=vss}
T {w=0.6u/2.4u phase NOR, waits for the other delayed phase} 880 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -400 0 0 {name=MNN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 1180 -370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1140 -400 0 0 {name=l15 lab=fb2}
C {lab_pin.sym} 1180 -400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -400 0 0 {name=MPN1A l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l17 lab=p_n1}
C {lab_pin.sym} 1500 -370 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 1460 -400 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} 1500 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MPN1B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l22 lab=p_n1}
C {lab_pin.sym} 1780 -400 0 0 {name=l23 lab=fb2}
C {lab_pin.sym} 1820 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=p1b}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vss}
T {w=1.5u/3u complement driver, also the predriver of p1} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MPB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 -170 0 1 {name=l30 lab=p1b}
C {lab_pin.sym} 500 -200 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 540 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=MNP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l33 lab=p1}
C {lab_pin.sym} 860 -170 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l35 lab=p1b}
C {lab_pin.sym} 860 -200 0 1 {name=l36 lab=vss}
T {w=3u/6u driver, 300 fF edges under 0.5 ns} 880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 0 {name=MPP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -170 0 1 {name=l38 lab=p1}
C {lab_pin.sym} 1140 -200 0 0 {name=l39 lab=p1b}
C {lab_pin.sym} 1180 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=MNDL1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l41 lab=dl1}
C {lab_pin.sym} 1500 -170 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1460 -200 0 0 {name=l43 lab=p1}
C {lab_pin.sym} 1500 -200 0 1 {name=l44 lab=vss}
T {L=1u slow stage: p1 to p1d about 1.1 ns at tt} 1520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPDL1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1820 -170 0 1 {name=l46 lab=dl1}
C {lab_pin.sym} 1780 -200 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MND1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=p1d}
C {lab_pin.sym} 220 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l51 lab=dl1}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=vss}
T {w=3u/6u delayed-phase driver} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l54 lab=p1d}
C {lab_pin.sym} 500 0 0 0 {name=l55 lab=dl1}
C {lab_pin.sym} 540 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNDB1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l57 lab=p1db}
C {lab_pin.sym} 860 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l59 lab=p1d}
C {lab_pin.sym} 860 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MPDB1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 30 0 1 {name=l62 lab=p1db}
C {lab_pin.sym} 1140 0 0 0 {name=l63 lab=p1d}
C {lab_pin.sym} 1180 0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MNF1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l65 lab=fb1}
C {lab_pin.sym} 1500 30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l67 lab=p1db}
C {lab_pin.sym} 1500 0 0 1 {name=l68 lab=vss}
T {L=1u with 120 fF: p1d to p2 about 2.6 ns at tt, latch 2 decides in this gap} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPF1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l70 lab=fb1}
C {lab_pin.sym} 1780 0 0 0 {name=l71 lab=p1db}
C {lab_pin.sym} 1820 0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CF1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l73 lab=fb1}
C {lab_pin.sym} 200 230 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNS2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l75 lab=s2}
C {lab_pin.sym} 540 230 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l77 lab=p1d}
C {lab_pin.sym} 540 200 0 1 {name=l78 lab=vss}
T {w=0.6u/3.6u strobe NOR of three, drives one latch} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MNS2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l79 lab=s2}
C {lab_pin.sym} 860 230 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l81 lab=p2}
C {lab_pin.sym} 860 200 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MNS2C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l83 lab=s2}
C {lab_pin.sym} 1180 230 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1140 200 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1180 200 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=MPS2A l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l87 lab=p_s2a}
C {lab_pin.sym} 1500 230 0 1 {name=l88 lab=s2}
C {lab_pin.sym} 1460 200 0 0 {name=l89 lab=p1d}
C {lab_pin.sym} 1500 200 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPS2B l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l91 lab=p_s2b}
C {lab_pin.sym} 1820 230 0 1 {name=l92 lab=p_s2a}
C {lab_pin.sym} 1780 200 0 0 {name=l93 lab=p2}
C {lab_pin.sym} 1820 200 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPS2C l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l96 lab=p_s2b}
C {lab_pin.sym} 180 400 0 0 {name=l97 lab=clk}
C {lab_pin.sym} 220 400 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MNN2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 540 430 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 540 400 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MNN2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l103 lab=n2}
C {lab_pin.sym} 860 430 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l105 lab=fb1}
C {lab_pin.sym} 860 400 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MPN2A l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l107 lab=p_n2}
C {lab_pin.sym} 1180 430 0 1 {name=l108 lab=n2}
C {lab_pin.sym} 1140 400 0 0 {name=l109 lab=clk}
C {lab_pin.sym} 1180 400 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MPN2B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1500 430 0 1 {name=l112 lab=p_n2}
C {lab_pin.sym} 1460 400 0 0 {name=l113 lab=fb1}
C {lab_pin.sym} 1500 400 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l115 lab=p2b}
C {lab_pin.sym} 1820 430 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l117 lab=n2}
C {lab_pin.sym} 1820 400 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l120 lab=p2b}
C {lab_pin.sym} 180 600 0 0 {name=l121 lab=n2}
C {lab_pin.sym} 220 600 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l123 lab=p2}
C {lab_pin.sym} 540 630 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l125 lab=p2b}
C {lab_pin.sym} 540 600 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=MPP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 860 630 0 1 {name=l128 lab=p2}
C {lab_pin.sym} 820 600 0 0 {name=l129 lab=p2b}
C {lab_pin.sym} 860 600 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=MNDL2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=l131 lab=dl2}
C {lab_pin.sym} 1180 630 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1140 600 0 0 {name=l133 lab=p2}
C {lab_pin.sym} 1180 600 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 0 {name=MPDL2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1500 630 0 1 {name=l136 lab=dl2}
C {lab_pin.sym} 1460 600 0 0 {name=l137 lab=p2}
C {lab_pin.sym} 1500 600 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MND2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l139 lab=p2d}
C {lab_pin.sym} 1820 630 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l141 lab=dl2}
C {lab_pin.sym} 1820 600 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=l144 lab=p2d}
C {lab_pin.sym} 180 800 0 0 {name=l145 lab=dl2}
C {lab_pin.sym} 220 800 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MNDB2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l147 lab=p2db}
C {lab_pin.sym} 540 830 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l149 lab=p2d}
C {lab_pin.sym} 540 800 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MPDB2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 860 830 0 1 {name=l152 lab=p2db}
C {lab_pin.sym} 820 800 0 0 {name=l153 lab=p2d}
C {lab_pin.sym} 860 800 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=MNF2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l155 lab=fb2}
C {lab_pin.sym} 1180 830 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l157 lab=p2db}
C {lab_pin.sym} 1180 800 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 800 0 0 {name=MPF2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1500 830 0 1 {name=l160 lab=fb2}
C {lab_pin.sym} 1460 800 0 0 {name=l161 lab=p2db}
C {lab_pin.sym} 1500 800 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CF2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l163 lab=fb2}
C {lab_pin.sym} 1800 830 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNS1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l165 lab=s1}
C {lab_pin.sym} 220 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=p2d}
C {lab_pin.sym} 220 1000 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNS1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l169 lab=s1}
C {lab_pin.sym} 540 1030 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l171 lab=p1}
C {lab_pin.sym} 540 1000 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MNS1C l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l173 lab=s1}
C {lab_pin.sym} 860 1030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l175 lab=clkb}
C {lab_pin.sym} 860 1000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1000 0 0 {name=MPS1A l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 1 {name=l177 lab=p_s1a}
C {lab_pin.sym} 1180 1030 0 1 {name=l178 lab=s1}
C {lab_pin.sym} 1140 1000 0 0 {name=l179 lab=p2d}
C {lab_pin.sym} 1180 1000 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=MPS1B l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l181 lab=p_s1b}
C {lab_pin.sym} 1500 1030 0 1 {name=l182 lab=p_s1a}
C {lab_pin.sym} 1460 1000 0 0 {name=l183 lab=p1}
C {lab_pin.sym} 1500 1000 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPS1C l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1820 1030 0 1 {name=l186 lab=p_s1b}
C {lab_pin.sym} 1780 1000 0 0 {name=l187 lab=clkb}
C {lab_pin.sym} 1820 1000 0 1 {name=l188 lab=vdd}
T {Each NOR takes the other phase from a slow copy of its delayed complement, so p1d falls before p2 rises and p2d before p1 rises.} -300 -170 0 0 0.25 0.25 {}
T {s1 = NOR(p2d, p1, clkb) and s2 = NOR(p1d, p2, clk). Each strobe is high only in the gap after its integrator's phase, from the delayed phase falling to the next phase rising. It rises after every DAC switch of the ending phase has opened, so a new bit never reaches a closed one, and it falls before the prediction moves the integrator output. The clock input keeps the strobe low in the other gap.} -300 -140 0 0 0.25 0.25 {}
T {Phase 2 repeats the phase 1 sizes. Every phase and its complement come from one driver pair, and the complement leads by one stage.} -300 -110 0 0 0.25 0.25 {}
T {Few stages per edge keep the modulator transient cheap, because every stage that switches on its own adds time points.} -300 -80 0 0 0.25 0.25 {}

T {Estimated wire loads} 3000 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -720 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -750 0 0 {name=lw1a lab=n1}
C {lab_pin.sym} 3000 -690 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 -720 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 -750 0 0 {name=lw2a lab=n2}
C {lab_pin.sym} 3100 -690 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -720 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 -750 0 0 {name=lw3a lab=fb1}
C {lab_pin.sym} 3200 -690 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 -720 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 -750 0 0 {name=lw4a lab=fb2}
C {lab_pin.sym} 3300 -690 0 0 {name=lw4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 -720 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 -750 0 0 {name=lw5a lab=dl1}
C {lab_pin.sym} 3400 -690 0 0 {name=lw5b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 -720 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3500 -750 0 0 {name=lw6a lab=dl2}
C {lab_pin.sym} 3500 -690 0 0 {name=lw6b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 -720 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -750 0 0 {name=lw7a lab=clkb}
C {lab_pin.sym} 3600 -690 0 0 {name=lw7b lab=vss}
