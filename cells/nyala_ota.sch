v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nyala_ota.sch  folded cascode OTA with switched-capacitor CMFB
------------------------------------------------------------} -400 -820 0 0 0.3 0.3 {}
T {Output on one side falls as the input on the same side rises.\nNo wire loads here: the drawn core is extracted, and nyala_int2 adds its own.} -400 -720 0 0 0.25 0.25 {}
T {Units: NMOS 24u/2u and PMOS 48u/2u, equal to the bias cell's, so that vbn centres the output.} -400 -695 0 0 0.25 0.25 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -540 0 0 {name=p6 lab=p1}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=p1b}
C {ipin.sym} -400 -500 0 0 {name=p8 lab=p2}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=p2b}
C {iopin.sym} -400 -460 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 -440 0 0 {name=p11 lab=vbpc}
C {iopin.sym} -400 -420 0 0 {name=p12 lab=vbnc}
C {iopin.sym} -400 -400 0 0 {name=p13 lab=vbn}
C {iopin.sym} -400 -380 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p15 lab=vss}

T {tail: 8 units, 40 uA} 40 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=2u w=384u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1s lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l1g lab=vbp}
C {lab_pin.sym} 20 -570 0 1 {name=l1d lab=tail}
C {lab_pin.sym} 20 -600 0 1 {name=l1b lab=vdd}

T {input pair: wide for gm/Id near 20, short to keep node a small} 140 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l2s lab=tail}
C {lab_pin.sym} 80 -500 0 0 {name=l2g lab=inp}
C {lab_pin.sym} 120 -470 0 1 {name=l2d lab=foldp}
C {lab_pin.sym} 120 -500 0 1 {name=l2b lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l3s lab=tail}
C {lab_pin.sym} 280 -500 0 0 {name=l3g lab=inn}
C {lab_pin.sym} 320 -470 0 1 {name=l3d lab=foldn}
C {lab_pin.sym} 320 -500 0 1 {name=l3b lab=tail}

T {folding sinks: 7 units each, 35 uA, wide for a low Vdsat at ff and 85 C.\nOnly 2 units take the CMFB gate, so that the sense caps outweigh its gate load.} 140 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M4 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l4d lab=foldp}
C {lab_pin.sym} 80 -60 0 0 {name=l4g lab=cmfb}
C {lab_pin.sym} 120 -30 0 1 {name=l4s lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M5 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l5d lab=foldn}
C {lab_pin.sym} 280 -60 0 0 {name=l5g lab=cmfb}
C {lab_pin.sym} 320 -30 0 1 {name=l5s lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M24 l=2u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l24d lab=foldp}
C {lab_pin.sym} 80 40 0 0 {name=l24g lab=vbn}
C {lab_pin.sym} 120 70 0 1 {name=l24s lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=l24b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M25 l=2u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l25d lab=foldn}
C {lab_pin.sym} 280 40 0 0 {name=l25g lab=vbn}
C {lab_pin.sym} 320 70 0 1 {name=l25s lab=vss}
C {lab_pin.sym} 320 40 0 1 {name=l25b lab=vss}

T {NMOS cascodes: 15 uA, near weak inversion for the low output end} 140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M6 l=1u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -210 0 1 {name=l6d lab=outp}
C {lab_pin.sym} 80 -180 0 0 {name=l6g lab=vbnc}
C {lab_pin.sym} 120 -150 0 1 {name=l6s lab=foldp}
C {lab_pin.sym} 120 -180 0 1 {name=l6b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=M7 l=1u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l7d lab=outn}
C {lab_pin.sym} 280 -180 0 0 {name=l7g lab=vbnc}
C {lab_pin.sym} 320 -150 0 1 {name=l7s lab=foldn}
C {lab_pin.sym} 320 -180 0 1 {name=l7b lab=vss}

T {PMOS cascodes: 15 uA, wide for the high output end at 1.08 V} 540 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M8 l=1u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l8s lab=srcp}
C {lab_pin.sym} 480 -300 0 0 {name=l8g lab=vbpc}
C {lab_pin.sym} 520 -270 0 1 {name=l8d lab=outp}
C {lab_pin.sym} 520 -300 0 1 {name=l8b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M9 l=1u w=288u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l9s lab=srcn}
C {lab_pin.sym} 680 -300 0 0 {name=l9g lab=vbpc}
C {lab_pin.sym} 720 -270 0 1 {name=l9d lab=outn}
C {lab_pin.sym} 720 -300 0 1 {name=l9b lab=vdd}

T {PMOS sources: 3 units, 15 uA} 540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=M10 l=2u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l10s lab=vdd}
C {lab_pin.sym} 480 -420 0 0 {name=l10g lab=vbp}
C {lab_pin.sym} 520 -390 0 1 {name=l10d lab=srcp}
C {lab_pin.sym} 520 -420 0 1 {name=l10b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=M11 l=2u w=144u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l11s lab=vdd}
C {lab_pin.sym} 680 -420 0 0 {name=l11g lab=vbp}
C {lab_pin.sym} 720 -390 0 1 {name=l11d lab=srcn}
C {lab_pin.sym} 720 -420 0 1 {name=l11b lab=vdd}

T {CMFB: 0.4 pF sense caps, 0.2 pF refresh caps, so that a start-up error\nshrinks by a third each cycle.\nTop plates on the gate side.} 900 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -560 0 0 {name=C1 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -590 0 0 {name=lc1a lab=cmfb}
C {lab_pin.sym} 900 -530 0 0 {name=lc1b lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 -560 0 0 {name=C2 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -590 0 0 {name=lc2a lab=cmfb}
C {lab_pin.sym} 1000 -530 0 0 {name=lc2b lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1100 -560 0 0 {name=C3 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -590 0 0 {name=lc3a lab=bp}
C {lab_pin.sym} 1100 -530 0 0 {name=lc3b lab=tp}
C {sg13g2_pr/cap_cmim.sym} 1200 -560 0 0 {name=C4 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -590 0 0 {name=lc4a lab=bn}
C {lab_pin.sym} 1200 -530 0 0 {name=lc4b lab=tn}

T {refresh to vcm and vbn in p1: small switches, the caps are tiny} 900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l12d lab=tp}
C {lab_pin.sym} 880 -400 0 0 {name=l12g lab=p1}
C {lab_pin.sym} 920 -370 0 1 {name=l12s lab=vcm}
C {lab_pin.sym} 920 -400 0 1 {name=l12b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13s lab=vcm}
C {lab_pin.sym} 980 -400 0 0 {name=l13g lab=p1b}
C {lab_pin.sym} 1020 -370 0 1 {name=l13d lab=tp}
C {lab_pin.sym} 1020 -400 0 1 {name=l13b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l14d lab=tn}
C {lab_pin.sym} 1080 -400 0 0 {name=l14g lab=p1}
C {lab_pin.sym} 1120 -370 0 1 {name=l14s lab=vcm}
C {lab_pin.sym} 1120 -400 0 1 {name=l14b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l15s lab=vcm}
C {lab_pin.sym} 1180 -400 0 0 {name=l15g lab=p1b}
C {lab_pin.sym} 1220 -370 0 1 {name=l15d lab=tn}
C {lab_pin.sym} 1220 -400 0 1 {name=l15b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l16d lab=bp}
C {lab_pin.sym} 1280 -400 0 0 {name=l16g lab=p1}
C {lab_pin.sym} 1320 -370 0 1 {name=l16s lab=vbn}
C {lab_pin.sym} 1320 -400 0 1 {name=l16b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l17d lab=bn}
C {lab_pin.sym} 1380 -400 0 0 {name=l17g lab=p1}
C {lab_pin.sym} 1420 -370 0 1 {name=l17s lab=vbn}
C {lab_pin.sym} 1420 -400 0 1 {name=l17b lab=vss}

T {share with the sense caps in p2} 900 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l18d lab=tp}
C {lab_pin.sym} 880 -200 0 0 {name=l18g lab=p2}
C {lab_pin.sym} 920 -170 0 1 {name=l18s lab=outp}
C {lab_pin.sym} 920 -200 0 1 {name=l18b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l19s lab=outp}
C {lab_pin.sym} 980 -200 0 0 {name=l19g lab=p2b}
C {lab_pin.sym} 1020 -170 0 1 {name=l19d lab=tp}
C {lab_pin.sym} 1020 -200 0 1 {name=l19b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l20d lab=tn}
C {lab_pin.sym} 1080 -200 0 0 {name=l20g lab=p2}
C {lab_pin.sym} 1120 -170 0 1 {name=l20s lab=outn}
C {lab_pin.sym} 1120 -200 0 1 {name=l20b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l21s lab=outn}
C {lab_pin.sym} 1180 -200 0 0 {name=l21g lab=p2b}
C {lab_pin.sym} 1220 -170 0 1 {name=l21d lab=tn}
C {lab_pin.sym} 1220 -200 0 1 {name=l21b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l22d lab=bp}
C {lab_pin.sym} 1280 -200 0 0 {name=l22g lab=p2}
C {lab_pin.sym} 1320 -170 0 1 {name=l22s lab=cmfb}
C {lab_pin.sym} 1320 -200 0 1 {name=l22b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l23d lab=bn}
C {lab_pin.sym} 1380 -200 0 0 {name=l23g lab=p2}
C {lab_pin.sym} 1420 -170 0 1 {name=l23s lab=cmfb}
C {lab_pin.sym} 1420 -200 0 1 {name=l23b lab=vss}
