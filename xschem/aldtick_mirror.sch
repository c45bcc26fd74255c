v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aldtick_mirror.sch
Trim current to the ring through the complementary bank
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Typed out by write_core.py. Edit the script, not this sheet.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -680 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -380 -660 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=en}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=enhv}
C {ipin.sym} -380 -600 0 0 {name=p6 lab=enb}
C {iopin.sym} -380 -580 0 0 {name=p7 lab=itrim}
C {ipin.sym} -380 -560 0 0 {name=p8 lab=code4}
C {ipin.sym} -380 -540 0 0 {name=p9 lab=code3}
C {ipin.sym} -380 -520 0 0 {name=p10 lab=code2}
C {ipin.sym} -380 -500 0 0 {name=p11 lab=code1}
C {ipin.sym} -380 -480 0 0 {name=p12 lab=code0}
C {iopin.sym} -380 -460 0 0 {name=p13 lab=vbn}
T {------------------------------------------------
PMOS copy of itrim
------------------------------------------------} 0 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPD l=9u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=itrim}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=itrim}
T {gm/Id 2.6: matching with little gate charge on itrim} 60 -445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPO l=9u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l6 lab=vx}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l8 lab=itrim}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MPH l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l10 lab=itrim}
C {lab_pin.sym} 620 -400 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l12 lab=enhv}
T {holds itrim at vdd when off} 660 -445 0 0 0.18 0.18 {}
T {------------------------------------------------
Complementary bank, B - code units
------------------------------------------------} 0 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBASEA l=10u w=25.5u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=vx}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=mbase_1}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=vx}
T {85 fixed units} 60 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MBASEB l=10u w=25.5u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=mbase_1}
C {lab_pin.sym} 20 130 0 1 {name=l18 lab=mbase_2}
C {lab_pin.sym} 20 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MBASEC l=10u w=25.5u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=mbase_2}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=sbase}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=SBASE l=0.45u w=85u ng=85 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=sbase}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l28 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBIT0A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=vx}
C {lab_pin.sym} 620 30 0 1 {name=l30 lab=mbit0_1}
C {lab_pin.sym} 620 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=vx}
T {bit 0: 1 units, on while the bit is low} 660 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MBIT0B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=mbit0_1}
C {lab_pin.sym} 620 130 0 1 {name=l34 lab=mbit0_2}
C {lab_pin.sym} 620 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l36 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MBIT0C l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=mbit0_2}
C {lab_pin.sym} 620 230 0 1 {name=l38 lab=sbit0}
C {lab_pin.sym} 620 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=SBIT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=sbit0}
C {lab_pin.sym} 620 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=code0_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MBIT1A l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=vx}
C {lab_pin.sym} 920 30 0 1 {name=l46 lab=mbit1_1}
C {lab_pin.sym} 920 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l48 lab=vx}
T {bit 1: 2 units, on while the bit is low} 960 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MBIT1B l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l49 lab=mbit1_1}
C {lab_pin.sym} 920 130 0 1 {name=l50 lab=mbit1_2}
C {lab_pin.sym} 920 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l52 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MBIT1C l=10u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l53 lab=mbit1_2}
C {lab_pin.sym} 920 230 0 1 {name=l54 lab=sbit1}
C {lab_pin.sym} 920 200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l56 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=SBIT1 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l57 lab=sbit1}
C {lab_pin.sym} 920 330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l60 lab=code1_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MBIT2A l=10u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=vx}
C {lab_pin.sym} 1220 30 0 1 {name=l62 lab=mbit2_1}
C {lab_pin.sym} 1220 0 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l64 lab=vx}
T {bit 2: 4 units, on while the bit is low} 1260 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MBIT2B l=10u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l65 lab=mbit2_1}
C {lab_pin.sym} 1220 130 0 1 {name=l66 lab=mbit2_2}
C {lab_pin.sym} 1220 100 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l68 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MBIT2C l=10u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l69 lab=mbit2_2}
C {lab_pin.sym} 1220 230 0 1 {name=l70 lab=sbit2}
C {lab_pin.sym} 1220 200 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l72 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=SBIT2 l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l73 lab=sbit2}
C {lab_pin.sym} 1220 330 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l76 lab=code2_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MBIT3A l=10u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l77 lab=vx}
C {lab_pin.sym} 1520 30 0 1 {name=l78 lab=mbit3_1}
C {lab_pin.sym} 1520 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l80 lab=vx}
T {bit 3: 8 units, on while the bit is low} 1560 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MBIT3B l=10u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l81 lab=mbit3_1}
C {lab_pin.sym} 1520 130 0 1 {name=l82 lab=mbit3_2}
C {lab_pin.sym} 1520 100 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l84 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MBIT3C l=10u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l85 lab=mbit3_2}
C {lab_pin.sym} 1520 230 0 1 {name=l86 lab=sbit3}
C {lab_pin.sym} 1520 200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l88 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=SBIT3 l=0.45u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l89 lab=sbit3}
C {lab_pin.sym} 1520 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l92 lab=code3_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MBIT4A l=10u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 lab=vx}
C {lab_pin.sym} 1820 30 0 1 {name=l94 lab=mbit4_1}
C {lab_pin.sym} 1820 0 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l96 lab=vx}
T {bit 4: 16 units, on while the bit is low} 1860 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MBIT4B l=10u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l97 lab=mbit4_1}
C {lab_pin.sym} 1820 130 0 1 {name=l98 lab=mbit4_2}
C {lab_pin.sym} 1820 100 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l100 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MBIT4C l=10u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l101 lab=mbit4_2}
C {lab_pin.sym} 1820 230 0 1 {name=l102 lab=sbit4}
C {lab_pin.sym} 1820 200 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l104 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=SBIT4 l=0.45u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l105 lab=sbit4}
C {lab_pin.sym} 1820 330 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1780 300 0 0 {name=l108 lab=code4_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MXH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l109 lab=vx}
C {lab_pin.sym} 2420 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l112 lab=enb}
T {holds vx at vss when off} 2460 -45 0 0 0.18 0.18 {}
T {------------------------------------------------
Code inverters on vdd_logic
------------------------------------------------} 0 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MIP0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l113 lab=vdd_logic}
C {lab_pin.sym} 20 430 0 1 {name=l114 lab=code0_n}
C {lab_pin.sym} 20 400 0 1 {name=l115 lab=vdd_logic}
C {lab_pin.sym} -20 400 0 0 {name=l116 lab=code0}
T {thick oxide on 1.2 V: static, speed is no concern} 60 355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MIN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l117 lab=code0_n}
C {lab_pin.sym} 20 530 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l120 lab=code0}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MIP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l121 lab=vdd_logic}
C {lab_pin.sym} 320 430 0 1 {name=l122 lab=code1_n}
C {lab_pin.sym} 320 400 0 1 {name=l123 lab=vdd_logic}
C {lab_pin.sym} 280 400 0 0 {name=l124 lab=code1}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l125 lab=code1_n}
C {lab_pin.sym} 320 530 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l128 lab=code1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MIP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l129 lab=vdd_logic}
C {lab_pin.sym} 620 430 0 1 {name=l130 lab=code2_n}
C {lab_pin.sym} 620 400 0 1 {name=l131 lab=vdd_logic}
C {lab_pin.sym} 580 400 0 0 {name=l132 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l133 lab=code2_n}
C {lab_pin.sym} 620 530 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l136 lab=code2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MIP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l137 lab=vdd_logic}
C {lab_pin.sym} 920 430 0 1 {name=l138 lab=code3_n}
C {lab_pin.sym} 920 400 0 1 {name=l139 lab=vdd_logic}
C {lab_pin.sym} 880 400 0 0 {name=l140 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MIN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l141 lab=code3_n}
C {lab_pin.sym} 920 530 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l144 lab=code3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MIP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l145 lab=vdd_logic}
C {lab_pin.sym} 1220 430 0 1 {name=l146 lab=code4_n}
C {lab_pin.sym} 1220 400 0 1 {name=l147 lab=vdd_logic}
C {lab_pin.sym} 1180 400 0 0 {name=l148 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MIN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l149 lab=code4_n}
C {lab_pin.sym} 1220 530 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l152 lab=code4}
T {------------------------------------------------
Output to the ring
------------------------------------------------} 0 650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MOUTA l=10u w=10.2u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l153 lab=pout}
C {lab_pin.sym} 20 830 0 1 {name=l154 lab=mout_1}
C {lab_pin.sym} 20 800 0 1 {name=l155 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l156 lab=vx}
T {34 bank units: 3 uA at mid code} 60 755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MOUTB l=10u w=10.2u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l157 lab=mout_1}
C {lab_pin.sym} 20 930 0 1 {name=l158 lab=mout_2}
C {lab_pin.sym} 20 900 0 1 {name=l159 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l160 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MOUTC l=10u w=10.2u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=mout_2}
C {lab_pin.sym} 20 1030 0 1 {name=l162 lab=sout}
C {lab_pin.sym} 20 1000 0 1 {name=l163 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l164 lab=vx}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=SOUT l=0.45u w=34u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l165 lab=sout}
C {lab_pin.sym} 20 1130 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l167 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l168 lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MPD2 l=10u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l170 lab=pout}
C {lab_pin.sym} 320 800 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l172 lab=pout}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPO2 l=10u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l174 lab=vbn}
C {lab_pin.sym} 620 800 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l176 lab=pout}
T {feeds the diode in the ring cell} 660 755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MPH2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l178 lab=pout}
C {lab_pin.sym} 920 800 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l180 lab=enhv}
T {holds pout at vdd when off} 960 755 0 0 0.18 0.18 {}
