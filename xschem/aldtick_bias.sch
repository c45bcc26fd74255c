v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
 aldtick_bias.sch
 Self-biased beta-multiplier current reference
================================================================} -900 -1500 0 0 0.4 0.4 {}
T {First typed out by a placement script, edited as a sheet since.} -900 -1540 0 0 0.2 0.2 {}
T {---- pmos mirror -------------------------------------------------} -900 -1000 0 0 0.35 0.35 {}
T {diode, 5 units of 200n
L=10u keeps lambda low} -70 -755 0 0 0.2 0.2 {}
T {feeds ngate diode,
same 5 units as MP1} 1730 -755 0 0 0.2 0.2 {}
T {one unit, 200n
into the output diode} 3530 -755 0 0 0.2 0.2 {}
T {---- core pair, K = 8 --------------------------------------------} -900 -550 0 0 0.35 0.35 {}
T {one unit, weak inversion at 1u
L=4u holds DIBL to ~2%/V} -70 -305 0 0 0.2 0.2 {}
T {8 units of MN1 give K = 8} 230 -305 0 0 0.2 0.2 {}
T {---- source resistor ---------------------------------------------} 2700 -550 0 0 0.35 0.35 {}
T {rppd 36u, trims Iu to 50n with Rsil} 2830 -420 0 0 0.2 0.2 {}
T {rsil 4200u, TC of Iu about 0 ppm/K} 2830 -270 0 0 0.2 0.2 {}
T {Change the two lengths together to move the TC of Iu (tt, 27 to 85 C):
  +0 ppm/K      Rppd l=36u    Rsil l=4200u
  +1500 ppm/K   Rppd l=101u   Rsil l=1700u
  +3000 ppm/K   Rppd l=131u   Rsil replaced by rhigh w=0.5u l=2.5u} 2700 -160 0 0 0.25 0.25 {}
T {---- output diode, 4 units ---------------------------------------} -900 -100 0 0 0.35 0.35 {}
T {unit copied by the trim DAC} -70 145 0 0 0.2 0.2 {}
T {series switch as in the DAC} 230 145 0 0 0.2 0.2 {}
T {---- enable level shift ------------------------------------------} -900 300 0 0 0.35 0.35 {}
T {overrides MPkp at
en = 1.08V, ss, -40C} -70 545 0 0 0.2 0.2 {}
T {core copy ~50n, flips
enb when en falls} 330 545 0 0 0.2 0.2 {}
T {keeper, long so
MNen wins} 730 545 0 0 0.2 0.2 {}
T {weak so Cen holds
enhv low at power-up} 1130 545 0 0 0.2 0.2 {}
T {inverter pull-down} 1530 545 0 0 0.2 0.2 {}
T {37f, presets enb high
during a ramp with en low} 2030 480 0 0 0.2 0.2 {}
T {---- power down --------------------------------------------------} -900 750 0 0 0.35 0.35 {}
T {parks pgate at vdd} -70 995 0 0 0.2 0.2 {}
T {holds ngate at vss} 330 995 0 0 0.2 0.2 {}
T {holds nbias at vss} 730 995 0 0 0.2 0.2 {}
T {---- start-up ----------------------------------------------------} -900 1200 0 0 0.35 0.35 {}
T {always-on leaker,
0.37u at 3V} -70 1445 0 0 0.2 0.2 {}
T {about 9x MN1, outpulls
MPk at every corner} 330 1445 0 0 0.2 0.2 {}
T {pulls pgate down
while kick is high} 730 1445 0 0 0.2 0.2 {}
T {no injection with en low} 1130 1445 0 0 0.2 0.2 {}
T {MPk's long channel drags kick below vss during a fast supply ramp,
so injection begins just after the ramp. This is expected.} 1500 1360 0 0 0.2 0.2 {}
T {---- wire estimates ----------------------------------------------} -900 1650 0 0 0.35 0.35 {}
T {wire estimate
ngate} 20 1840 0 0 0.2 0.2 {}
T {wire estimate
pgate} 320 1840 0 0 0.2 0.2 {}
T {wire estimate
vres} 620 1840 0 0 0.2 0.2 {}
T {wire estimate
rmid} 920 1840 0 0 0.2 0.2 {}
T {wire estimate
nbias} 1220 1840 0 0 0.2 0.2 {}
T {wire estimate
enb} 1520 1840 0 0 0.2 0.2 {}
T {wire estimate
enhv} 1820 1840 0 0 0.2 0.2 {}
T {wire estimate
kick} 2120 1840 0 0 0.2 0.2 {}
T {wire estimate
inj} 2420 1840 0 0 0.2 0.2 {}
C {iopin.sym} -860 -1250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -860 -1220 0 0 {name=p2 lab=vss}
C {ipin.sym} -860 -1190 0 0 {name=p3 lab=en}
C {opin.sym} -860 -1160 0 0 {name=p4 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MP1a l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -770 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -800 0 0 {name=MP1b l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -800 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -770 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -800 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=MP1c l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -770 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -800 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=MP1d l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -770 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -800 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=MP1e l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -800 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -770 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -800 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -800 0 0 {name=MP2a l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 -770 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 -800 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -800 0 0 {name=MP2b l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -800 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2120 -770 0 0 {name=l27 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2120 -800 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -800 0 0 {name=MP2c l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2420 -770 0 0 {name=l31 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 -800 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -800 0 0 {name=MP2d l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -800 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2720 -770 0 0 {name=l35 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2720 -800 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -800 0 0 {name=MP2e l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -800 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3020 -770 0 0 {name=l39 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3020 -800 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -800 0 0 {name=MP3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -800 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 -770 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3620 -800 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -350 0 0 {name=MN1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l45 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -350 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -320 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -350 0 0 {name=MN2a l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l49 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -350 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 -320 0 0 {name=l51 sig_type=std_logic lab=vres}
C {lab_pin.sym} 320 -350 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -350 0 0 {name=MN2b l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l53 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 -350 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 -320 0 0 {name=l55 sig_type=std_logic lab=vres}
C {lab_pin.sym} 620 -350 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -350 0 0 {name=MN2c l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 0 {name=l57 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 -350 0 0 {name=l58 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 920 -320 0 0 {name=l59 sig_type=std_logic lab=vres}
C {lab_pin.sym} 920 -350 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -350 0 0 {name=MN2d l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=l61 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 -350 0 0 {name=l62 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 -320 0 0 {name=l63 sig_type=std_logic lab=vres}
C {lab_pin.sym} 1220 -350 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -350 0 0 {name=MN2e l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -380 0 0 {name=l65 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 -350 0 0 {name=l66 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1520 -320 0 0 {name=l67 sig_type=std_logic lab=vres}
C {lab_pin.sym} 1520 -350 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -350 0 0 {name=MN2f l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 0 {name=l69 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1780 -350 0 0 {name=l70 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 -320 0 0 {name=l71 sig_type=std_logic lab=vres}
C {lab_pin.sym} 1820 -350 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -350 0 0 {name=MN2g l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -380 0 0 {name=l73 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2080 -350 0 0 {name=l74 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2120 -320 0 0 {name=l75 sig_type=std_logic lab=vres}
C {lab_pin.sym} 2120 -350 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -350 0 0 {name=MN2h l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -380 0 0 {name=l77 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2380 -350 0 0 {name=l78 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2420 -320 0 0 {name=l79 sig_type=std_logic lab=vres}
C {lab_pin.sym} 2420 -350 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=Rppd w=0.5u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l81 sig_type=std_logic lab=vres}
C {lab_pin.sym} 2800 -370 0 0 {name=l82 sig_type=std_logic lab=rmid}
C {sg13g2_pr/rsil.sym} 2800 -250 0 0 {name=Rsil w=0.5u l=4200u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -280 0 0 {name=l83 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2800 -220 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MD1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l85 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 100 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 130 0 0 {name=l87 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 100 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l89 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 100 0 0 {name=l90 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 130 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MD2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l93 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 100 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 130 0 0 {name=l95 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 100 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l97 sig_type=std_logic lab=s2}
C {lab_pin.sym} 880 100 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 130 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MD3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1180 100 0 0 {name=l102 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 130 0 0 {name=l103 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l105 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1480 100 0 0 {name=l106 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MD4 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l109 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 100 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 130 0 0 {name=l111 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 100 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l113 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2080 100 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNen l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l117 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 500 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 530 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MPlk l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l122 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 530 0 0 {name=l123 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 500 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MPkp l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l126 sig_type=std_logic lab=enhv}
C {lab_pin.sym} 820 530 0 0 {name=l127 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 500 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPiv l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 530 0 0 {name=l131 sig_type=std_logic lab=enhv}
C {lab_pin.sym} 1220 500 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MNiv l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l133 sig_type=std_logic lab=enhv}
C {lab_pin.sym} 1580 500 0 0 {name=l134 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 500 0 0 {name=Cen model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l137 sig_type=std_logic lab=enhv}
C {lab_pin.sym} 2000 530 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MPoff l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l140 sig_type=std_logic lab=enhv}
C {lab_pin.sym} 20 980 0 0 {name=l141 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 950 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 950 0 0 {name=MNpd1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 920 0 0 {name=l143 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 380 950 0 0 {name=l144 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 980 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 950 0 0 {name=MNpd2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 0 {name=l147 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 950 0 0 {name=l148 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 980 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 950 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPk l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1430 0 0 {name=l153 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 1400 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MNsn l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l155 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 1400 0 0 {name=l156 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 1430 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNinj l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l159 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 780 1400 0 0 {name=l160 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 1430 0 0 {name=l161 sig_type=std_logic lab=inj}
C {lab_pin.sym} 820 1400 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MNisw l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l163 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1180 1400 0 0 {name=l164 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1430 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 0 1850 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1820 0 0 {name=l167 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 0 1880 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 300 1850 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1820 0 0 {name=l169 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 300 1880 0 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 600 1850 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1820 0 0 {name=l171 sig_type=std_logic lab=vres}
C {lab_pin.sym} 600 1880 0 0 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 900 1850 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1820 0 0 {name=l173 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 900 1880 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1850 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1820 0 0 {name=l175 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 1880 0 0 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 1500 1850 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 1820 0 0 {name=l177 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1500 1880 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1850 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 1820 0 0 {name=l179 sig_type=std_logic lab=enhv}
C {lab_pin.sym} 1800 1880 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 2100 1850 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 1820 0 0 {name=l181 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2100 1880 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1850 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 1820 0 0 {name=l183 sig_type=std_logic lab=inj}
C {lab_pin.sym} 2400 1880 0 0 {name=l184 sig_type=std_logic lab=vss}
