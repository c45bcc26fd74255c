v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
aldtick_ring.sch
Five starved inverter stages with cmim loads
------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
T {Typed out by write_core.py. Edit the script, not this sheet.} -400 -760 0 0 0.2 0.2 {}
C {iopin.sym} -380 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -660 0 0 {name=p3 lab=vbn}
C {opin.sym} -380 -640 0 0 {name=p4 lab=n1}
C {opin.sym} -380 -620 0 0 {name=p5 lab=n2}
C {opin.sym} -380 -600 0 0 {name=p6 lab=n3}
C {opin.sym} -380 -580 0 0 {name=p7 lab=n4}
C {opin.sym} -380 -560 0 0 {name=p8 lab=n5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=n5}
T {weak pull-up balances the rise and fall supply slopes} 60 -245 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=m1}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=n5}
T {switch, never the limit} 60 -145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=vbn}
T {L = 2u keeps the stage current flat in vdd} 60 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 200 -70 0 1 {name=l14 lab=vss}
T {sets the fall time with the stage current} 260 -145 0 0 0.18 0.18 {}
C {capa.sym} 200 100 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 70 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 200 130 0 1 {name=l16 lab=vss}
T {wire estimate} 230 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 420 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 420 -70 0 1 {name=l22 lab=m2}
C {lab_pin.sym} 420 -100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l24 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=m2}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l28 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C2 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 600 -70 0 1 {name=l30 lab=vss}
T {} 660 -145 0 0 0.18 0.18 {}
C {capa.sym} 600 100 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 70 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 600 130 0 1 {name=l32 lab=vss}
T {wire estimate} 630 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l34 lab=n3}
C {lab_pin.sym} 820 -200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l36 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l37 lab=n3}
C {lab_pin.sym} 820 -70 0 1 {name=l38 lab=m3}
C {lab_pin.sym} 820 -100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l40 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=m3}
C {lab_pin.sym} 820 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l44 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C3 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l45 lab=n3}
C {lab_pin.sym} 1000 -70 0 1 {name=l46 lab=vss}
T {} 1060 -145 0 0 0.18 0.18 {}
C {capa.sym} 1000 100 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 70 0 1 {name=l47 lab=n3}
C {lab_pin.sym} 1000 130 0 1 {name=l48 lab=vss}
T {wire estimate} 1030 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MP4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -170 0 1 {name=l50 lab=n4}
C {lab_pin.sym} 1220 -200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l52 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l53 lab=n4}
C {lab_pin.sym} 1220 -70 0 1 {name=l54 lab=m4}
C {lab_pin.sym} 1220 -100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l56 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN4 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l57 lab=m4}
C {lab_pin.sym} 1220 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l60 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=C4 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 1 {name=l61 lab=n4}
C {lab_pin.sym} 1400 -70 0 1 {name=l62 lab=vss}
T {} 1460 -145 0 0 0.18 0.18 {}
C {capa.sym} 1400 100 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 70 0 1 {name=l63 lab=n4}
C {lab_pin.sym} 1400 130 0 1 {name=l64 lab=vss}
T {wire estimate} 1430 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l66 lab=n5}
C {lab_pin.sym} 1620 -200 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l68 lab=n4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l69 lab=n5}
C {lab_pin.sym} 1620 -70 0 1 {name=l70 lab=m5}
C {lab_pin.sym} 1620 -100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l72 lab=n4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MN5 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=m5}
C {lab_pin.sym} 1620 30 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l76 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=C5 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 1 {name=l77 lab=n5}
C {lab_pin.sym} 1800 -70 0 1 {name=l78 lab=vss}
T {} 1860 -145 0 0 0.18 0.18 {}
C {capa.sym} 1800 100 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 70 0 1 {name=l79 lab=n5}
C {lab_pin.sym} 1800 130 0 1 {name=l80 lab=vss}
T {wire estimate} 1830 90 0 0 0.18 0.18 {}
