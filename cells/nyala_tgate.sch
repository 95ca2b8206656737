v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edited by hand as the source. Its first version was typed out by a one-off script that is not kept.} -300 -600 0 0 0.2 0.2 {}
T {------------------------------------------------------------
nyala_tgate.sch  transmission gate
------------------------------------------------------------} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=enb}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l1 lab=a}
C {lab_pin.sym} 220 -370 0 1 {name=l2 lab=b}
C {lab_pin.sym} 180 -400 0 0 {name=l3 lab=en}
C {lab_pin.sym} 220 -400 0 1 {name=l4 lab=vss}
T {w=2u: 2.2 kohm with the PMOS at 0.55 V, tt} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -400 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 1 {name=l5 lab=a}
C {lab_pin.sym} 540 -370 0 1 {name=l6 lab=b}
C {lab_pin.sym} 500 -400 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 540 -400 0 1 {name=l8 lab=vdd}
T {w=3u: keeps the 0.8 V end near 1.6 kohm} 560 -460 0 0 0.2 0.2 {}
