v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aldtick_ring.sch
Five starved inverter stages with MOS gate loads
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Typed out by write_core.py. Edit the script, not this sheet.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -660 0 0 {name=p3 lab=enhv}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=enb}
C {iopin.sym} -380 -620 0 0 {name=p5 lab=vbn}
C {opin.sym} -380 -600 0 0 {name=p6 lab=n1}
C {opin.sym} -380 -580 0 0 {name=p7 lab=n2}
C {opin.sym} -380 -560 0 0 {name=p8 lab=n3}
C {opin.sym} -380 -540 0 0 {name=p9 lab=n4}
C {opin.sym} -380 -520 0 0 {name=p10 lab=n5}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MVBNA l=6.5u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -380 30 0 1 {name=l2 lab=mvbn_1}
C {lab_pin.sym} -380 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l4 lab=vbn}
T {long diode: matching at 3 uA without loading vbn} -340 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MVBNB l=6.5u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l5 lab=mvbn_1}
C {lab_pin.sym} -380 130 0 1 {name=l6 lab=mvbn_2}
C {lab_pin.sym} -380 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -420 100 0 0 {name=l8 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=MVBNC l=6.5u w=36u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l9 lab=mvbn_2}
C {lab_pin.sym} -380 230 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -380 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -420 200 0 0 {name=l12 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 400 0 0 {name=MVH l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} -380 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -380 400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -420 400 0 0 {name=l16 lab=enb}
T {holds vbn at vss when off} -340 355 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 20 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l20 lab=n5}
T {strong pull-up: short rise, little supply slope} 60 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1 l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 20 -70 0 1 {name=l22 lab=m1}
C {lab_pin.sym} 20 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l24 lab=vbn}
T {L = 4u: longer sources slow the ring at 2.4 V} 60 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=m1}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=n5}
T {switch below the source: its channel charge goes to vss} 60 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MC1 l=2.6u w=2.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l32 lab=n1}
T {gate load, stays in inversion over the fall} 260 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l34 lab=n2}
C {lab_pin.sym} 420 -200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l36 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN2 l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 420 -70 0 1 {name=l38 lab=m2}
C {lab_pin.sym} 420 -100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l40 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MS2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l41 lab=m2}
C {lab_pin.sym} 420 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l44 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MC2 l=2.6u w=2.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l48 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l50 lab=n3}
C {lab_pin.sym} 820 -200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l52 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MN3 l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 820 -70 0 1 {name=l54 lab=m3}
C {lab_pin.sym} 820 -100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l56 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l57 lab=m3}
C {lab_pin.sym} 820 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MC3 l=2.6u w=2.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l64 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l66 lab=n4}
C {lab_pin.sym} 1220 -200 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l68 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MN4 l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l69 lab=n4}
C {lab_pin.sym} 1220 -70 0 1 {name=l70 lab=m4}
C {lab_pin.sym} 1220 -100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l72 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l73 lab=m4}
C {lab_pin.sym} 1220 30 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l76 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MC4 l=2.6u w=2.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1420 -70 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1380 -100 0 0 {name=l80 lab=n4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l82 lab=n5}
C {lab_pin.sym} 1620 -200 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l84 lab=n4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MN5 l=4u w=12u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l85 lab=n5}
C {lab_pin.sym} 1620 -70 0 1 {name=l86 lab=m5}
C {lab_pin.sym} 1620 -100 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l88 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MS5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l89 lab=m5}
C {lab_pin.sym} 1620 30 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l92 lab=n4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=MC5 l=2.6u w=2.65u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1820 -70 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l96 lab=n5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MH1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l98 lab=n1}
C {lab_pin.sym} 20 300 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l100 lab=enhv}
T {off state: n1 high, n2 and n4 low, n3 and n5 follow} 60 255 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l101 lab=n2}
C {lab_pin.sym} 420 330 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l104 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MH4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l105 lab=n4}
C {lab_pin.sym} 1220 330 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l108 lab=enb}
