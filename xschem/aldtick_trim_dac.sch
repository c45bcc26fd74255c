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
C {ipin.sym} -380 -660 0 0 {name=p3 lab=nbias}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=code4}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=code3}
C {ipin.sym} -380 -600 0 0 {name=p6 lab=code2}
C {ipin.sym} -380 -580 0 0 {name=p7 lab=code1}
C {ipin.sym} -380 -560 0 0 {name=p8 lab=code0}
C {iopin.sym} -380 -540 0 0 {name=p9 lab=itrim}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBASE l=4u w=32.5u ng=65 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=itrim}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=sbase}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=nbias}
T {base leg, 65 unit fingers: sets the largest step near 1.9 %} 60 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=SBASE l=0.45u w=65u ng=65 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=sbase}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l8 lab=en}
T {switch fingers match the unit switches} 60 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M0_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=itrim}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=s0_0}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=nbias}
T {bit 0: 1 repeated units} 360 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=S0_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=s0_0}
C {lab_pin.sym} 320 130 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=code0}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=itrim}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=s1_0}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=nbias}
T {bit 1: 2 repeated units} 660 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=S1_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=s1_0}
C {lab_pin.sym} 620 130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l24 lab=code1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=itrim}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=s1_1}
C {lab_pin.sym} 920 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=S1_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=s1_1}
C {lab_pin.sym} 920 130 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=code1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=itrim}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=s2_0}
C {lab_pin.sym} 1220 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l36 lab=nbias}
T {bit 2: 4 repeated units} 1260 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=S2_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=s2_0}
C {lab_pin.sym} 1220 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l40 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M2_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l41 lab=itrim}
C {lab_pin.sym} 1520 30 0 1 {name=l42 lab=s2_1}
C {lab_pin.sym} 1520 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l44 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=S2_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l45 lab=s2_1}
C {lab_pin.sym} 1520 130 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l48 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M2_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=itrim}
C {lab_pin.sym} 1820 30 0 1 {name=l50 lab=s2_2}
C {lab_pin.sym} 1820 0 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l52 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=S2_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l53 lab=s2_2}
C {lab_pin.sym} 1820 130 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l56 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M2_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l57 lab=itrim}
C {lab_pin.sym} 2120 30 0 1 {name=l58 lab=s2_3}
C {lab_pin.sym} 2120 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l60 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=S2_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l61 lab=s2_3}
C {lab_pin.sym} 2120 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l64 lab=code2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M3_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 lab=itrim}
C {lab_pin.sym} 2420 30 0 1 {name=l66 lab=s3_0}
C {lab_pin.sym} 2420 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l68 lab=nbias}
T {bit 3: 8 repeated units} 2460 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=S3_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l69 lab=s3_0}
C {lab_pin.sym} 2420 130 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l72 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=M3_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l73 lab=itrim}
C {lab_pin.sym} 2720 30 0 1 {name=l74 lab=s3_1}
C {lab_pin.sym} 2720 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l76 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=S3_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l77 lab=s3_1}
C {lab_pin.sym} 2720 130 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2680 100 0 0 {name=l80 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M3_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l81 lab=itrim}
C {lab_pin.sym} 3020 30 0 1 {name=l82 lab=s3_2}
C {lab_pin.sym} 3020 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l84 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=S3_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l85 lab=s3_2}
C {lab_pin.sym} 3020 130 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2980 100 0 0 {name=l88 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=M3_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l89 lab=itrim}
C {lab_pin.sym} 3320 30 0 1 {name=l90 lab=s3_3}
C {lab_pin.sym} 3320 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3280 0 0 0 {name=l92 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 100 0 0 {name=S3_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 70 0 1 {name=l93 lab=s3_3}
C {lab_pin.sym} 3320 130 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3320 100 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3280 100 0 0 {name=l96 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=M3_4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l97 lab=itrim}
C {lab_pin.sym} 3620 30 0 1 {name=l98 lab=s3_4}
C {lab_pin.sym} 3620 0 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l100 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 100 0 0 {name=S3_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l101 lab=s3_4}
C {lab_pin.sym} 3620 130 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 3620 100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3580 100 0 0 {name=l104 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 0 0 0 {name=M3_5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l105 lab=itrim}
C {lab_pin.sym} 3920 30 0 1 {name=l106 lab=s3_5}
C {lab_pin.sym} 3920 0 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3880 0 0 0 {name=l108 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 100 0 0 {name=S3_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 70 0 1 {name=l109 lab=s3_5}
C {lab_pin.sym} 3920 130 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3920 100 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3880 100 0 0 {name=l112 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=M3_6 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l113 lab=itrim}
C {lab_pin.sym} 4220 30 0 1 {name=l114 lab=s3_6}
C {lab_pin.sym} 4220 0 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4180 0 0 0 {name=l116 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 100 0 0 {name=S3_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 70 0 1 {name=l117 lab=s3_6}
C {lab_pin.sym} 4220 130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 4220 100 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4180 100 0 0 {name=l120 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 0 0 0 {name=M3_7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l121 lab=itrim}
C {lab_pin.sym} 4520 30 0 1 {name=l122 lab=s3_7}
C {lab_pin.sym} 4520 0 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 4480 0 0 0 {name=l124 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 100 0 0 {name=S3_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 70 0 1 {name=l125 lab=s3_7}
C {lab_pin.sym} 4520 130 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 4520 100 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4480 100 0 0 {name=l128 lab=code3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=M4_0 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l129 lab=itrim}
C {lab_pin.sym} 4820 30 0 1 {name=l130 lab=s4_0}
C {lab_pin.sym} 4820 0 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 4780 0 0 0 {name=l132 lab=nbias}
T {bit 4: 16 repeated units} 4860 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 100 0 0 {name=S4_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 70 0 1 {name=l133 lab=s4_0}
C {lab_pin.sym} 4820 130 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 4820 100 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4780 100 0 0 {name=l136 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 0 0 0 {name=M4_1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=l137 lab=itrim}
C {lab_pin.sym} 5120 30 0 1 {name=l138 lab=s4_1}
C {lab_pin.sym} 5120 0 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 5080 0 0 0 {name=l140 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 100 0 0 {name=S4_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 70 0 1 {name=l141 lab=s4_1}
C {lab_pin.sym} 5120 130 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 5120 100 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5080 100 0 0 {name=l144 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 0 0 0 {name=M4_2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -30 0 1 {name=l145 lab=itrim}
C {lab_pin.sym} 5420 30 0 1 {name=l146 lab=s4_2}
C {lab_pin.sym} 5420 0 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 5380 0 0 0 {name=l148 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 100 0 0 {name=S4_2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 70 0 1 {name=l149 lab=s4_2}
C {lab_pin.sym} 5420 130 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 5420 100 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 5380 100 0 0 {name=l152 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 0 0 0 {name=M4_3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 -30 0 1 {name=l153 lab=itrim}
C {lab_pin.sym} 5720 30 0 1 {name=l154 lab=s4_3}
C {lab_pin.sym} 5720 0 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 5680 0 0 0 {name=l156 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 100 0 0 {name=S4_3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 70 0 1 {name=l157 lab=s4_3}
C {lab_pin.sym} 5720 130 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 5720 100 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 5680 100 0 0 {name=l160 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 0 0 0 {name=M4_4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 1 {name=l161 lab=itrim}
C {lab_pin.sym} 6020 30 0 1 {name=l162 lab=s4_4}
C {lab_pin.sym} 6020 0 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 5980 0 0 0 {name=l164 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 100 0 0 {name=S4_4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 70 0 1 {name=l165 lab=s4_4}
C {lab_pin.sym} 6020 130 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 6020 100 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 5980 100 0 0 {name=l168 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=M4_5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l169 lab=itrim}
C {lab_pin.sym} 6320 30 0 1 {name=l170 lab=s4_5}
C {lab_pin.sym} 6320 0 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 6280 0 0 0 {name=l172 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 100 0 0 {name=S4_5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 70 0 1 {name=l173 lab=s4_5}
C {lab_pin.sym} 6320 130 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 6320 100 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 6280 100 0 0 {name=l176 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 0 0 0 {name=M4_6 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 -30 0 1 {name=l177 lab=itrim}
C {lab_pin.sym} 6620 30 0 1 {name=l178 lab=s4_6}
C {lab_pin.sym} 6620 0 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 6580 0 0 0 {name=l180 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 6600 100 0 0 {name=S4_6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6620 70 0 1 {name=l181 lab=s4_6}
C {lab_pin.sym} 6620 130 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 6620 100 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 6580 100 0 0 {name=l184 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 0 0 0 {name=M4_7 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -30 0 1 {name=l185 lab=itrim}
C {lab_pin.sym} 6920 30 0 1 {name=l186 lab=s4_7}
C {lab_pin.sym} 6920 0 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 6880 0 0 0 {name=l188 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 100 0 0 {name=S4_7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 70 0 1 {name=l189 lab=s4_7}
C {lab_pin.sym} 6920 130 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 6920 100 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 6880 100 0 0 {name=l192 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 0 0 0 {name=M4_8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 1 {name=l193 lab=itrim}
C {lab_pin.sym} 7220 30 0 1 {name=l194 lab=s4_8}
C {lab_pin.sym} 7220 0 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 7180 0 0 0 {name=l196 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 100 0 0 {name=S4_8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7220 70 0 1 {name=l197 lab=s4_8}
C {lab_pin.sym} 7220 130 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 7220 100 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 7180 100 0 0 {name=l200 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 0 0 0 {name=M4_9 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7520 -30 0 1 {name=l201 lab=itrim}
C {lab_pin.sym} 7520 30 0 1 {name=l202 lab=s4_9}
C {lab_pin.sym} 7520 0 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 7480 0 0 0 {name=l204 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 100 0 0 {name=S4_9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7520 70 0 1 {name=l205 lab=s4_9}
C {lab_pin.sym} 7520 130 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 7520 100 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 7480 100 0 0 {name=l208 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 0 0 0 {name=M4_10 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 -30 0 1 {name=l209 lab=itrim}
C {lab_pin.sym} 7820 30 0 1 {name=l210 lab=s4_10}
C {lab_pin.sym} 7820 0 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 7780 0 0 0 {name=l212 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 100 0 0 {name=S4_10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 70 0 1 {name=l213 lab=s4_10}
C {lab_pin.sym} 7820 130 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 7820 100 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 7780 100 0 0 {name=l216 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 0 0 0 {name=M4_11 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 -30 0 1 {name=l217 lab=itrim}
C {lab_pin.sym} 8120 30 0 1 {name=l218 lab=s4_11}
C {lab_pin.sym} 8120 0 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 8080 0 0 0 {name=l220 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 8100 100 0 0 {name=S4_11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8120 70 0 1 {name=l221 lab=s4_11}
C {lab_pin.sym} 8120 130 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 8120 100 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 8080 100 0 0 {name=l224 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 0 0 0 {name=M4_12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 1 {name=l225 lab=itrim}
C {lab_pin.sym} 8420 30 0 1 {name=l226 lab=s4_12}
C {lab_pin.sym} 8420 0 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 8380 0 0 0 {name=l228 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 100 0 0 {name=S4_12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 70 0 1 {name=l229 lab=s4_12}
C {lab_pin.sym} 8420 130 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 8420 100 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 8380 100 0 0 {name=l232 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 8700 0 0 0 {name=M4_13 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 -30 0 1 {name=l233 lab=itrim}
C {lab_pin.sym} 8720 30 0 1 {name=l234 lab=s4_13}
C {lab_pin.sym} 8720 0 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 8680 0 0 0 {name=l236 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 8700 100 0 0 {name=S4_13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8720 70 0 1 {name=l237 lab=s4_13}
C {lab_pin.sym} 8720 130 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 8720 100 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 8680 100 0 0 {name=l240 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 0 0 0 {name=M4_14 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 -30 0 1 {name=l241 lab=itrim}
C {lab_pin.sym} 9020 30 0 1 {name=l242 lab=s4_14}
C {lab_pin.sym} 9020 0 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 8980 0 0 0 {name=l244 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 9000 100 0 0 {name=S4_14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9020 70 0 1 {name=l245 lab=s4_14}
C {lab_pin.sym} 9020 130 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 9020 100 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 8980 100 0 0 {name=l248 lab=code4}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 0 0 0 {name=M4_15 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 -30 0 1 {name=l249 lab=itrim}
C {lab_pin.sym} 9320 30 0 1 {name=l250 lab=s4_15}
C {lab_pin.sym} 9320 0 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 9280 0 0 0 {name=l252 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 9300 100 0 0 {name=S4_15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9320 70 0 1 {name=l253 lab=s4_15}
C {lab_pin.sym} 9320 130 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 9320 100 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 9280 100 0 0 {name=l256 lab=code4}
T {unit switches: 1.2 V gate, about 20 mV at 50 nA} 300 160 0 0 0.18 0.18 {}
C {capa.sym} -300 300 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -300 270 0 1 {name=l257 lab=itrim}
C {lab_pin.sym} -300 330 0 1 {name=l258 lab=vss}
T {wire estimate} -270 290 0 0 0.18 0.18 {}
C {capa.sym} -150 300 0 0 {name=CW2 m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} -150 270 0 1 {name=l259 lab=nbias}
C {lab_pin.sym} -150 330 0 1 {name=l260 lab=vss}
T {wire estimate} -120 290 0 0 0.18 0.18 {}
