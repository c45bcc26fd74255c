v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aldtick_enable.sch
Enable latch and power-down drivers at vdd levels
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Typed out by write_core.py. Edit the script, not this sheet.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -680 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -380 -660 0 0 {name=p3 lab=vss}
C {ipin.sym} -380 -640 0 0 {name=p4 lab=en}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=kick}
C {ipin.sym} -380 -600 0 0 {name=p6 lab=mask}
C {ipin.sym} -380 -580 0 0 {name=p7 lab=n2_n}
C {opin.sym} -380 -560 0 0 {name=p8 lab=en_core}
C {opin.sym} -380 -540 0 0 {name=p9 lab=enhv}
C {opin.sym} -380 -520 0 0 {name=p10 lab=enb}
T {------------------------------------------------
Up shift
------------------------------------------------} 0 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPI l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd_logic}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MUN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=up_n}
C {lab_pin.sym} 420 -270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 -300 0 0 {name=l12 lab=en}
T {wide: 1.08 V of gate drive at ss, -40 C} 460 -345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MUN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l13 lab=up}
C {lab_pin.sym} 720 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l16 lab=en_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MUP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l18 lab=up_n}
C {lab_pin.sym} 420 -400 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l20 lab=up}
T {weak, so the inputs win} 460 -445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MUP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -370 0 1 {name=l22 lab=up}
C {lab_pin.sym} 720 -400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l24 lab=up_n}
T {------------------------------------------------
Stop window and latch
------------------------------------------------} 0 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPWa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l26 lab=window_n}
C {lab_pin.sym} 20 100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l28 lab=mask}
T {W = r2 AND n3 AND NOT n2, 0.5 T to 0.6 T} 60 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MPWb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l30 lab=window_n}
C {lab_pin.sym} 220 100 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l32 lab=n2_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNWa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=window_n}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=sw}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=mask}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNWb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=sw}
C {lab_pin.sym} 20 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l40 lab=n2_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPAa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 520 130 0 1 {name=l42 lab=hold_n}
C {lab_pin.sym} 520 100 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l44 lab=core}
T {resets only inside W} 560 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MPAb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l46 lab=hold_n}
C {lab_pin.sym} 720 100 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l48 lab=window_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MNAa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l49 lab=hold_n}
C {lab_pin.sym} 520 230 0 1 {name=l50 lab=sa}
C {lab_pin.sym} 520 200 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l52 lab=core}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNAb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l53 lab=sa}
C {lab_pin.sym} 520 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l56 lab=window_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MPBa l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 130 0 1 {name=l58 lab=core}
C {lab_pin.sym} 1020 100 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l60 lab=up_n}
T {set while en is high} 1060 55 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPBb l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l62 lab=core}
C {lab_pin.sym} 1220 100 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l64 lab=hold_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MNBa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l65 lab=core}
C {lab_pin.sym} 1020 230 0 1 {name=l66 lab=sb}
C {lab_pin.sym} 1020 200 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l68 lab=up_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNBb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l69 lab=sb}
C {lab_pin.sym} 1020 330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l72 lab=hold_n}
T {------------------------------------------------
Drivers
------------------------------------------------} 0 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MPD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l74 lab=core_n}
C {lab_pin.sym} 20 650 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 650 0 0 {name=l76 lab=core}
T {keeps the latch node light} 60 605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MND1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l77 lab=core_n}
C {lab_pin.sym} 20 780 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l79 lab=vss}
C {lab_pin.sym} -20 750 0 0 {name=l80 lab=core}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MPD2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 420 680 0 1 {name=l82 lab=en_core}
C {lab_pin.sym} 420 650 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 380 650 0 0 {name=l84 lab=core_n}
T {slow edges into the switch gates are harmless} 460 605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l85 lab=en_core}
C {lab_pin.sym} 420 780 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 420 750 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 380 750 0 0 {name=l88 lab=core_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 650 0 0 {name=MPHa l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 820 680 0 1 {name=l90 lab=sh}
C {lab_pin.sym} 820 650 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 780 650 0 0 {name=l92 lab=core_n}
T {holds stay on until the bias's injector stops} 860 605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 750 0 0 {name=MPHb l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l93 lab=sh}
C {lab_pin.sym} 820 780 0 1 {name=l94 lab=enhv}
C {lab_pin.sym} 820 750 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 780 750 0 0 {name=l96 lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 850 0 0 {name=MNHa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l97 lab=enhv}
C {lab_pin.sym} 820 880 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 820 850 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 780 850 0 0 {name=l100 lab=core_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 850 0 0 {name=MNHb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l101 lab=enhv}
C {lab_pin.sym} 1020 880 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1020 850 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 850 0 0 {name=l104 lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 650 0 0 {name=MPD3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 620 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1320 680 0 1 {name=l106 lab=enb}
C {lab_pin.sym} 1320 650 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 650 0 0 {name=l108 lab=enhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 750 0 0 {name=MND3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 720 0 1 {name=l109 lab=enb}
C {lab_pin.sym} 1320 780 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1320 750 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1280 750 0 0 {name=l112 lab=enhv}
T {------------------------------------------------
Wire estimates
------------------------------------------------} 0 1000 0 0 0.25 0.25 {}
C {capa.sym} 0 1150 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1120 0 1 {name=l113 lab=up}
C {lab_pin.sym} 0 1180 0 1 {name=l114 lab=vss}
C {capa.sym} 200 1150 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1120 0 1 {name=l115 lab=up_n}
C {lab_pin.sym} 200 1180 0 1 {name=l116 lab=vss}
C {capa.sym} 400 1150 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1120 0 1 {name=l117 lab=window_n}
C {lab_pin.sym} 400 1180 0 1 {name=l118 lab=vss}
C {capa.sym} 600 1150 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1120 0 1 {name=l119 lab=hold_n}
C {lab_pin.sym} 600 1180 0 1 {name=l120 lab=vss}
C {capa.sym} 800 1150 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 1120 0 1 {name=l121 lab=core}
C {lab_pin.sym} 800 1180 0 1 {name=l122 lab=vss}
C {capa.sym} 1000 1150 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 1120 0 1 {name=l123 lab=core_n}
C {lab_pin.sym} 1000 1180 0 1 {name=l124 lab=vss}
