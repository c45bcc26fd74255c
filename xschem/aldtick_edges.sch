v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aldtick_edges.sch
Clock from two sharp ring edges, vdd levels
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Typed out by write_core.py. Edit the script, not this sheet.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -660 0 0 {name=p3 lab=enhv}
C {iopin.sym} -380 -640 0 0 {name=p4 lab=vbn}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=n1}
C {ipin.sym} -380 -600 0 0 {name=p6 lab=n2}
C {ipin.sym} -380 -580 0 0 {name=p7 lab=n3}
C {ipin.sym} -380 -560 0 0 {name=p8 lab=n4}
C {ipin.sym} -380 -540 0 0 {name=p9 lab=n5}
C {opin.sym} -380 -520 0 0 {name=p10 lab=clk}
C {opin.sym} -380 -500 0 0 {name=p11 lab=mask}
C {opin.sym} -380 -480 0 0 {name=p12 lab=n2_n}
T {------------------------------------------------
Replica half stage
------------------------------------------------} 0 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MR1P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=r1}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=n5}
T {small: n5 sees one reader's load} 60 -445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MR1S l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=r1}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=m1}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=vbn}
T {2/3 of the stage current: r1 falls at twice the ring's slope} 60 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MR1W l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 20 -170 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l12 lab=n5}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MR1H l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l14 lab=r1}
C {lab_pin.sym} 320 -400 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l16 lab=enhv}
T {holds r1 high when off} 360 -445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MR1C l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 -270 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l20 lab=r1}
T {gate load, its length trims the duty} 360 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MR2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -370 0 1 {name=l22 lab=r2}
C {lab_pin.sym} 720 -400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l24 lab=r1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MR2S l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l25 lab=r2}
C {lab_pin.sym} 720 -270 0 1 {name=l26 lab=m2}
C {lab_pin.sym} 720 -300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l28 lab=vbn}
T {2/3 of the stage current and no gate load, so r2 reads low well before n3 rises} 760 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=MR2W l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l29 lab=m2}
C {lab_pin.sym} 720 -170 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 680 -200 0 0 {name=l32 lab=r1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MR2H l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 -370 0 1 {name=l34 lab=r2}
C {lab_pin.sym} 1020 -400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l36 lab=enhv}
T {holds r2 high when off, so clk rests low} 1060 -445 0 0 0.18 0.18 {}
T {------------------------------------------------
Readers
------------------------------------------------} 0 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MQ1P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l38 lab=n1_n}
C {lab_pin.sym} 20 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=n1}
T {trip a fixed step below vdd} 60 155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MQ1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=n1_n}
C {lab_pin.sym} 20 330 0 1 {name=l42 lab=l1}
C {lab_pin.sym} 20 300 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MQ1L l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=l1}
C {lab_pin.sym} 20 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=vdd}
T {long pull-down sets the trip} 60 355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MQ2P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l50 lab=n2_n}
C {lab_pin.sym} 420 200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l52 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MQ2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l53 lab=n2_n}
C {lab_pin.sym} 420 330 0 1 {name=l54 lab=l2}
C {lab_pin.sym} 420 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l56 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MQ2L l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l57 lab=l2}
C {lab_pin.sym} 420 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MQ3P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l62 lab=n3_n}
C {lab_pin.sym} 820 200 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l64 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MQ3N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l65 lab=n3_n}
C {lab_pin.sym} 820 330 0 1 {name=l66 lab=l3}
C {lab_pin.sym} 820 300 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l68 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MQ3L l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l69 lab=l3}
C {lab_pin.sym} 820 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MQ4P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l74 lab=r2_n}
C {lab_pin.sym} 1220 200 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l76 lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MQ4N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l77 lab=r2_n}
C {lab_pin.sym} 1220 330 0 1 {name=l78 lab=l4}
C {lab_pin.sym} 1220 300 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l80 lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MQ4L l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l81 lab=l4}
C {lab_pin.sym} 1220 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MD4P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1620 230 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l88 lab=n4}
T {dummy reader: n4 loaded as n1 to n3} 1660 155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MD4N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l92 lab=n4}
T {------------------------------------------------
Mask and clock
------------------------------------------------} 0 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPMa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l94 lab=sm}
C {lab_pin.sym} 20 800 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=r2_n}
T {mask = r2 AND n3} 60 755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPMb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=sm}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=mask}
C {lab_pin.sym} 20 900 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l100 lab=n3_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNMa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=mask}
C {lab_pin.sym} 20 1030 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l104 lab=r2_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MNMb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l105 lab=mask}
C {lab_pin.sym} 220 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l108 lab=n3_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPCa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l110 lab=sc}
C {lab_pin.sym} 620 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l112 lab=n1_n}
T {clk = n1 AND NOT mask} 660 755 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MPCb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l113 lab=sc}
C {lab_pin.sym} 620 930 0 1 {name=l114 lab=clk}
C {lab_pin.sym} 620 900 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=l116 lab=mask}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNCa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l117 lab=clk}
C {lab_pin.sym} 620 1030 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l120 lab=n1_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNCb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l121 lab=clk}
C {lab_pin.sym} 820 1030 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l124 lab=mask}
