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
T {diode, L=10u, the model's longest:
the short pgate settling keeps start-up fast} -70 -755 0 0 0.2 0.2 {}
T {feeds ngate diode,
same size as MP1} 1730 -755 0 0 0.2 0.2 {}
T {same size as MP1: 5 uA
into the DAC's diode} 3530 -755 0 0 0.2 0.2 {}
T {---- core pair, K = 8 --------------------------------------------} -900 -550 0 0 0.35 0.35 {}
T {40 fingers, weak inversion at 5 uA:
1600 um2 for 0.3 % sigma} -70 -305 0 0 0.2 0.2 {}
T {320 fingers give K = 8} 230 -305 0 0 0.2 0.2 {}
T {---- source resistor ---------------------------------------------} 2700 -550 0 0 0.35 0.35 {}
T {rppd 12u, sets 5 uA with Rsil} 2830 -420 0 0 0.2 0.2 {}
T {rsil 1400u: 76 % of R, +900 ppm/K in I} 2830 -270 0 0 0.2 0.2 {}
T {The rsil share sets the temperature coefficient of the bias current:
more rppd narrows the resistor's corner spread but raises the coefficient.} 2700 -160 0 0 0.25 0.25 {}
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
T {always-on leaker, three in series
keep each within L=10u} -70 1445 0 0 0.2 0.2 {}
T {a copy of MN1: ends the injection once the core
carries about a third of its final current} 330 1445 0 0 0.2 0.2 {}
T {pulls pgate down while kick is high,
0.3u/4u: quick start, 20 % overshoot} 730 1445 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MP1 l=10u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -770 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -800 0 0 {name=MP2 l=10u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1820 -770 0 0 {name=l23 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1820 -800 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -800 0 0 {name=MP3 l=10u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -800 0 0 {name=l42 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 -770 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3620 -800 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -350 0 0 {name=MN1 l=4u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l45 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -350 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -320 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -350 0 0 {name=MN2 l=4u w=3200u ng=320 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l49 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -350 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 -320 0 0 {name=l51 sig_type=std_logic lab=vres}
C {lab_pin.sym} 320 -350 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=Rppd w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l81 sig_type=std_logic lab=vres}
C {lab_pin.sym} 2800 -370 0 0 {name=l82 sig_type=std_logic lab=rmid}
C {sg13g2_pr/rsil.sym} 2800 -250 0 0 {name=Rsil w=1u l=1770u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -280 0 0 {name=l83 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2800 -220 0 0 {name=l84 sig_type=std_logic lab=vss}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MPk l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l151 sig_type=std_logic lab=kstack1}
C {lab_pin.sym} -20 1400 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1430 0 0 {name=l153 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 1400 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MNsn l=4u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l155 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 1400 0 0 {name=l156 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 1430 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNinj l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1400 0 0 {name=MPkb l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1370 0 0 {name=l901 sig_type=std_logic lab=kstack2}
C {lab_pin.sym} -320 1400 0 0 {name=l902 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 1430 0 0 {name=l903 sig_type=std_logic lab=kstack1}
C {lab_pin.sym} -280 1400 0 0 {name=l904 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1400 0 0 {name=MPkc l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1370 0 0 {name=l905 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 1400 0 0 {name=l906 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 1430 0 0 {name=l907 sig_type=std_logic lab=kstack2}
C {lab_pin.sym} -580 1400 0 0 {name=l908 sig_type=std_logic lab=vdd}
C {opin.sym} -860 -1130 0 0 {name=p5 lab=enhv}
C {opin.sym} -860 -1100 0 0 {name=p6 lab=enb}
