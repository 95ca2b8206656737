v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited by hand as the source. Its first version was typed out by a one-off script that is not kept.} -300 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------
nyala_latch.sch  StrongARM comparator with SR latch
------------------------------------------------------------} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -460 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=strobe}
C {opin.sym} -300 -400 0 0 {name=p4 lab=q}
C {opin.sym} -300 -380 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -340 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 220 -370 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 180 -400 0 0 {name=l3 lab=strobe_tail}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {w=2u tail: 1 mV resolves in under 1 ns at tt} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=MI1 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 540 -370 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 500 -400 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vss}
T {input pair, L=0.26u for lower offset} 560 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=MI2 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 860 -370 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 820 -400 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -400 0 0 {name=MX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l13 lab=xa}
C {lab_pin.sym} 1180 -370 0 1 {name=l14 lab=dp}
C {lab_pin.sym} 1140 -400 0 0 {name=l15 lab=xb}
C {lab_pin.sym} 1180 -400 0 1 {name=l16 lab=vss}
T {w=1u regenerative NMOS} 1200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -400 0 0 {name=MX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l17 lab=xb}
C {lab_pin.sym} 1500 -370 0 1 {name=l18 lab=dn}
C {lab_pin.sym} 1460 -400 0 0 {name=l19 lab=xa}
C {lab_pin.sym} 1500 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MY1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l22 lab=xa}
C {lab_pin.sym} 1780 -400 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 1820 -400 0 1 {name=l24 lab=vdd}
T {w=1u regenerative PMOS} 1840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MY2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=xb}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 -170 0 1 {name=l30 lab=xa}
C {lab_pin.sym} 500 -200 0 0 {name=l31 lab=strobe_tail}
C {lab_pin.sym} 540 -200 0 1 {name=l32 lab=vdd}
T {w=0.5u precharge of all four nodes, no memory, gate on strobe_tail with the tail} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 860 -170 0 1 {name=l34 lab=xb}
C {lab_pin.sym} 820 -200 0 0 {name=l35 lab=strobe_tail}
C {lab_pin.sym} 860 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -170 0 1 {name=l38 lab=dp}
C {lab_pin.sym} 1140 -200 0 0 {name=l39 lab=strobe_tail}
C {lab_pin.sym} 1180 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -200 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1500 -170 0 1 {name=l42 lab=dn}
C {lab_pin.sym} 1460 -200 0 0 {name=l43 lab=strobe_tail}
C {lab_pin.sym} 1500 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MNBA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l45 lab=xab}
C {lab_pin.sym} 1820 -170 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l47 lab=xa}
C {lab_pin.sym} 1820 -200 0 1 {name=l48 lab=vss}
T {small buffers, same load on xa and xb in either state} 1840 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPBA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l50 lab=xab}
C {lab_pin.sym} 180 0 0 0 {name=l51 lab=xa}
C {lab_pin.sym} 220 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNBB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l53 lab=xbb}
C {lab_pin.sym} 540 30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l55 lab=xb}
C {lab_pin.sym} 540 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPBB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l58 lab=xbb}
C {lab_pin.sym} 820 0 0 0 {name=l59 lab=xb}
C {lab_pin.sym} 860 0 0 1 {name=l60 lab=vdd}
T {sb = NAND(xab, strobe): w=1u series pair, xab on top, strobe at the bottom (on before a decision)} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MNBA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l61 lab=sb}
C {lab_pin.sym} 1180 30 0 1 {name=l62 lab=n_ga}
C {lab_pin.sym} 1140 0 0 0 {name=l63 lab=xab}
C {lab_pin.sym} 1180 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MPBA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1500 30 0 1 {name=l66 lab=sb}
C {lab_pin.sym} 1460 0 0 0 {name=l67 lab=xab}
C {lab_pin.sym} 1500 0 0 1 {name=l68 lab=vdd}
T {rb = NAND(xbb, strobe), same sizes} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNBB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l69 lab=rb}
C {lab_pin.sym} 1820 30 0 1 {name=l70 lab=n_gb}
C {lab_pin.sym} 1780 0 0 0 {name=l71 lab=xbb}
C {lab_pin.sym} 1820 0 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPBB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l74 lab=rb}
C {lab_pin.sym} 180 200 0 0 {name=l75 lab=xbb}
C {lab_pin.sym} 220 200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l77 lab=q}
C {lab_pin.sym} 540 230 0 1 {name=l78 lab=n_s}
C {lab_pin.sym} 500 200 0 0 {name=l79 lab=sb}
C {lab_pin.sym} 540 200 0 1 {name=l80 lab=vss}
T {w=1u SR latch drives 30 fF, MPSA 1.2u so a balanced state resolves to q = 1} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MNSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l81 lab=n_s}
C {lab_pin.sym} 860 230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 860 200 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 200 0 0 {name=MPSA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 230 0 1 {name=l86 lab=q}
C {lab_pin.sym} 1140 200 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 1180 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=MPSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1500 230 0 1 {name=l90 lab=q}
C {lab_pin.sym} 1460 200 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1500 200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 1820 230 0 1 {name=l94 lab=n_r}
C {lab_pin.sym} 1780 200 0 0 {name=l95 lab=rb}
C {lab_pin.sym} 1820 200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l97 lab=n_r}
C {lab_pin.sym} 220 430 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l99 lab=q}
C {lab_pin.sym} 220 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPRA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 540 430 0 1 {name=l102 lab=qb}
C {lab_pin.sym} 500 400 0 0 {name=l103 lab=rb}
C {lab_pin.sym} 540 400 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=MPRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 860 430 0 1 {name=l106 lab=qb}
C {lab_pin.sym} 820 400 0 0 {name=l107 lab=q}
C {lab_pin.sym} 860 400 0 1 {name=l108 lab=vdd}
T {w=1u strobe NMOS of the sb NAND, below MNBA2} 1200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MNGA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=lg1 lab=n_ga}
C {lab_pin.sym} 1180 430 0 1 {name=lg2 lab=vss}
C {lab_pin.sym} 1140 400 0 0 {name=lg3 lab=strobe}
C {lab_pin.sym} 1180 400 0 1 {name=lg4 lab=vss}
T {w=1u pulls sb high (hold) as the strobe falls} 1520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=MPGA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=lg5 lab=vdd}
C {lab_pin.sym} 1500 430 0 1 {name=lg6 lab=sb}
C {lab_pin.sym} 1460 400 0 0 {name=lg7 lab=strobe}
C {lab_pin.sym} 1500 400 0 1 {name=lg8 lab=vdd}
T {w=1u strobe NMOS of the rb NAND, below MNBB2} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNGB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=lg9 lab=n_gb}
C {lab_pin.sym} 1820 430 0 1 {name=lg10 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=lg11 lab=strobe}
C {lab_pin.sym} 1820 400 0 1 {name=lg12 lab=vss}
T {w=1u pulls rb high (hold) as the strobe falls} 1200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 600 0 0 {name=MPGB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 570 0 1 {name=lg13 lab=vdd}
C {lab_pin.sym} 1180 630 0 1 {name=lg14 lab=rb}
C {lab_pin.sym} 1140 600 0 0 {name=lg15 lab=strobe}
C {lab_pin.sym} 1180 600 0 1 {name=lg16 lab=vdd}
T {xa falls when inp is above inn and sets q.} -300 -290 0 0 0.25 0.25 {}
T {sb = NAND(xab, strobe) and rb = NAND(xbb, strobe). Both go high as soon as the strobe input falls, one gate ahead of the tail and the precharge, so the SR latch holds the bit from the strobe fall to the next decision whatever the comparator does meanwhile. At the strobe rise the x nodes are still precharged high, so xab and xbb are low and sb and rb stay high until a decision arrives.} -300 -260 0 0 0.25 0.25 {}
T {The SR latch inputs load xa and xb by state, which gave over 1 mV of hysteresis without the buffers; the small first inverters keep the load on xa and xb equal.} -300 -230 0 0 0.25 0.25 {}
T {strobe buffers: two inverters drive the tail and the precharge together (strobe_tail)} -300 400 0 0 0.2 0.2 {}
T {The strobe gating of sb and rb keeps the held bit from seeing the comparator once the strobe falls, so the precharge needs no delayed copy of the strobe.} -300 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 560 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 530 0 1 {name=ls1d lab=strobe_b}
C {lab_pin.sym} -220 560 0 0 {name=ls1g lab=strobe}
C {lab_pin.sym} -180 590 0 1 {name=ls1s lab=vss}
C {lab_pin.sym} -180 560 0 1 {name=ls1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 480 0 0 {name=MPS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 450 0 1 {name=ls2s lab=vdd}
C {lab_pin.sym} -220 480 0 0 {name=ls2g lab=strobe}
C {lab_pin.sym} -180 510 0 1 {name=ls2d lab=strobe_b}
C {lab_pin.sym} -180 480 0 1 {name=ls2b lab=vdd}
T {fast edge into the 2u tail} 0 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=ls3d lab=strobe_tail}
C {lab_pin.sym} -20 560 0 0 {name=ls3g lab=strobe_b}
C {lab_pin.sym} 20 590 0 1 {name=ls3s lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=ls3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=ls4s lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=ls4g lab=strobe_b}
C {lab_pin.sym} 20 510 0 1 {name=ls4d lab=strobe_tail}
C {lab_pin.sym} 20 480 0 1 {name=ls4b lab=vdd}

T {Estimated wire loads} 2000 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -720 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -750 0 0 {name=lw1a lab=xa}
C {lab_pin.sym} 2000 -690 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -720 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -750 0 0 {name=lw2a lab=xb}
C {lab_pin.sym} 2100 -690 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -720 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 -750 0 0 {name=lw3a lab=dp}
C {lab_pin.sym} 2200 -690 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -720 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 -750 0 0 {name=lw4a lab=dn}
C {lab_pin.sym} 2300 -690 0 0 {name=lw4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 -720 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 -750 0 0 {name=lw5a lab=tail}
C {lab_pin.sym} 2400 -690 0 0 {name=lw5b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 -720 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 -750 0 0 {name=lw6a lab=q}
C {lab_pin.sym} 2500 -690 0 0 {name=lw6b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -720 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 -750 0 0 {name=lw7a lab=qb}
C {lab_pin.sym} 2600 -690 0 0 {name=lw7b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 -720 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2700 -750 0 0 {name=lw8a lab=strobe_tail}
C {lab_pin.sym} 2700 -690 0 0 {name=lw8b lab=vss}
