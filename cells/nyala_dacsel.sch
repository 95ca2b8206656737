v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited by hand as the source. Its first version was typed out by a one-off script that is not kept.} -300 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------
nyala_dacsel.sch  phase-gated select for one DAC switch pair
------------------------------------------------------------} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -460 0 0 {name=p1 lab=y}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=yb}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=enb}
C {opin.sym} -300 -380 0 0 {name=p5 lab=selp}
C {opin.sym} -300 -360 0 0 {name=p6 lab=seln}
C {iopin.sym} -300 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MN1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=selp}
C {lab_pin.sym} 220 -370 0 1 {name=l2 lab=n_1}
C {lab_pin.sym} 180 -400 0 0 {name=l3 lab=y}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {NAND drives 10 fF in about 0.1 ns} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=MN1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=n_1}
C {lab_pin.sym} 540 -370 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 500 -400 0 0 {name=l7 lab=en}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=MP1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 860 -370 0 1 {name=l10 lab=selp}
C {lab_pin.sym} 820 -400 0 0 {name=l11 lab=y}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -400 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 -370 0 1 {name=l14 lab=selp}
C {lab_pin.sym} 1140 -400 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1180 -400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -400 0 0 {name=MN2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l17 lab=seln}
C {lab_pin.sym} 1500 -370 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1460 -400 0 0 {name=l19 lab=y}
C {lab_pin.sym} 1500 -400 0 1 {name=l20 lab=vss}
T {NOR with a 3x PMOS stack for equal edges} 1520 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MN2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l21 lab=seln}
C {lab_pin.sym} 1820 -370 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 1820 -400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=p_2}
C {lab_pin.sym} 220 -170 0 1 {name=l26 lab=seln}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=y}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MP2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 -170 0 1 {name=l30 lab=p_2}
C {lab_pin.sym} 500 -200 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 540 -200 0 1 {name=l32 lab=vdd}
T {yb is unused. seln = NOR(y, enb) equals yb AND en.} -300 -270 0 0 0.25 0.25 {}
