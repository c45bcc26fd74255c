v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aldtick_trim_dac.sch
Binary-weighted NMOS legs, numerator of the trim ratio
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Typed out by write_core.py. Edit the script, not this sheet.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=vss}
C {ipin.sym} -380 -680 0 0 {name=p2 lab=en}
C {iopin.sym} -380 -660 0 0 {name=p3 lab=nbias}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=code4}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=code3}
C {ipin.sym} -380 -600 0 0 {name=p6 lab=code2}
C {ipin.sym} -380 -580 0 0 {name=p7 lab=code1}
C {ipin.sym} -380 -560 0 0 {name=p8 lab=code0}
C {iopin.sym} -380 -540 0 0 {name=p9 lab=itrim}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MDIODEA l=10u w=14.4u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -280 30 0 1 {name=l2 lab=mdiode_1}
C {lab_pin.sym} -280 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -320 0 0 0 {name=l4 lab=nbias}
T {diode, 48 units among the legs it feeds} -240 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MDIODEB l=10u w=14.4u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l5 lab=mdiode_1}
C {lab_pin.sym} -280 130 0 1 {name=l6 lab=mdiode_2}
C {lab_pin.sym} -280 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -320 100 0 0 {name=l8 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=MDIODEC l=10u w=14.4u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l9 lab=mdiode_2}
C {lab_pin.sym} -280 230 0 1 {name=l10 lab=sdiode}
C {lab_pin.sym} -280 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -320 200 0 0 {name=l12 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=SDIODE l=0.45u w=48u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l13 lab=sdiode}
C {lab_pin.sym} -280 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -320 300 0 0 {name=l16 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBASEA l=10u w=25.5u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=itrim}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=mbase_1}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=nbias}
T {base, 85 units: largest step near 1.8 %} 60 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MBASEB l=10u w=25.5u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=mbase_1}
C {lab_pin.sym} 20 130 0 1 {name=l22 lab=mbase_2}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l24 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MBASEC l=10u w=25.5u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=mbase_2}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=sbase}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=SBASE l=0.45u w=85u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=sbase}
C {lab_pin.sym} 20 330 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBIT0A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=itrim}
C {lab_pin.sym} 620 30 0 1 {name=l34 lab=mbit0_1}
C {lab_pin.sym} 620 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=nbias}
T {bit 0: 1 units} 660 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MBIT0B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l37 lab=mbit0_1}
C {lab_pin.sym} 620 130 0 1 {name=l38 lab=mbit0_2}
C {lab_pin.sym} 620 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l40 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MBIT0C l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l41 lab=mbit0_2}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=sbit0}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l44 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=SBIT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l45 lab=sbit0}
C {lab_pin.sym} 620 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=code0}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MBIT1A l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=itrim}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=mbit1_1}
C {lab_pin.sym} 920 0 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l52 lab=nbias}
T {bit 1: 2 units} 960 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MBIT1B l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l53 lab=mbit1_1}
C {lab_pin.sym} 920 130 0 1 {name=l54 lab=mbit1_2}
C {lab_pin.sym} 920 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l56 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MBIT1C l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l57 lab=mbit1_2}
C {lab_pin.sym} 920 230 0 1 {name=l58 lab=sbit1}
C {lab_pin.sym} 920 200 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l60 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=SBIT1 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l61 lab=sbit1}
C {lab_pin.sym} 920 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l64 lab=code1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MBIT2A l=10u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 lab=itrim}
C {lab_pin.sym} 1220 30 0 1 {name=l66 lab=mbit2_1}
C {lab_pin.sym} 1220 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l68 lab=nbias}
T {bit 2: 4 units} 1260 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MBIT2B l=10u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l69 lab=mbit2_1}
C {lab_pin.sym} 1220 130 0 1 {name=l70 lab=mbit2_2}
C {lab_pin.sym} 1220 100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l72 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MBIT2C l=10u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l73 lab=mbit2_2}
C {lab_pin.sym} 1220 230 0 1 {name=l74 lab=sbit2}
C {lab_pin.sym} 1220 200 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l76 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=SBIT2 l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l77 lab=sbit2}
C {lab_pin.sym} 1220 330 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l80 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MBIT3A l=10u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l81 lab=itrim}
C {lab_pin.sym} 1520 30 0 1 {name=l82 lab=mbit3_1}
C {lab_pin.sym} 1520 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l84 lab=nbias}
T {bit 3: 8 units} 1560 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MBIT3B l=10u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l85 lab=mbit3_1}
C {lab_pin.sym} 1520 130 0 1 {name=l86 lab=mbit3_2}
C {lab_pin.sym} 1520 100 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l88 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MBIT3C l=10u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l89 lab=mbit3_2}
C {lab_pin.sym} 1520 230 0 1 {name=l90 lab=sbit3}
C {lab_pin.sym} 1520 200 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l92 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=SBIT3 l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l93 lab=sbit3}
C {lab_pin.sym} 1520 330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l96 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MBIT4A l=10u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l97 lab=itrim}
C {lab_pin.sym} 1820 30 0 1 {name=l98 lab=mbit4_1}
C {lab_pin.sym} 1820 0 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=nbias}
T {bit 4: 16 units} 1860 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MBIT4B l=10u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l101 lab=mbit4_1}
C {lab_pin.sym} 1820 130 0 1 {name=l102 lab=mbit4_2}
C {lab_pin.sym} 1820 100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l104 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MBIT4C l=10u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l105 lab=mbit4_2}
C {lab_pin.sym} 1820 230 0 1 {name=l106 lab=sbit4}
C {lab_pin.sym} 1820 200 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l108 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=SBIT4 l=0.45u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l109 lab=sbit4}
C {lab_pin.sym} 1820 330 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l112 lab=code4}
T {units 0.3u/30u: 0.9 % current sigma each, sets the carry steps} 300 460 0 0 0.18 0.18 {}
