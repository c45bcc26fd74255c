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
T {feeds the stacked diodes,
same size as MP1} 1730 -755 0 0 0.2 0.2 {}
T {same size as MP1: 5 uA
into the DAC's diode} 3530 -755 0 0 0.2 0.2 {}
T {---- core pair, K = 8, and cascode ------------------------------} -900 -550 0 0 0.35 0.35 {}
T {40 fingers, weak inversion at 5 uA:
1600 um2 for 0.3 % sigma} -70 -305 0 0 0.2 0.2 {}
T {320 fingers give K = 8} 230 -305 0 0 0.2 0.2 {}
T {diode stacked on MN1,
sets the cascode gate} 630 -305 0 0 0.2 0.2 {}
T {cascode: keeps MN2's drain
junction off pgate} 1030 -305 0 0 0.2 0.2 {}
T {---- source resistor ---------------------------------------------} 2700 -550 0 0 0.35 0.35 {}
T {rppd 2u, sets 5 uA with Rsil} 2830 -420 0 0 0.2 0.2 {}
T {rsil 1600u: 96 % of R} 2830 -270 0 0 0.2 0.2 {}
T {The rsil share sets the temperature coefficient of the bias current:
more rppd narrows the resistor's corner spread but raises the coefficient.} 2700 -160 0 0 0.25 0.25 {}
T {---- power down --------------------------------------------------} -900 750 0 0 0.35 0.35 {}
T {parks pgate at vdd} -70 995 0 0 0.2 0.2 {}
T {holds ngate at vss} 330 995 0 0 0.2 0.2 {}
T {holds nbias at vss} 730 995 0 0 0.2 0.2 {}
T {enb for the pull-downs} 1130 995 0 0 0.2 0.2 {}
T {lifts kick at once: the leaker alone
leaves the gates that read kick
halfway for microseconds} 1930 995 0 0 0.2 0.2 {}
T {---- start-up ----------------------------------------------------} -900 1200 0 0 0.35 0.35 {}
T {always-on leaker, three in series
keep each within L=10u} -70 1445 0 0 0.2 0.2 {}
T {a copy of MN1: ends the injection
once the core outruns the leaker} 330 1445 0 0 0.2 0.2 {}
T {pulls pgate down while kick is high,
0.5u/1u: strong, nbias is held meanwhile} 730 1445 0 0 0.2 0.2 {}
T {no injection with en low} 1130 1445 0 0 0.2 0.2 {}
T {holds nbias at vss
while kick is high} 1530 1445 0 0 0.2 0.2 {}
T {gate capacitor to vdd: lifts kick with vdd, so the holds
are engaged from the start of a supply ramp} 1930 1445 0 0 0.2 0.2 {}
T {kick also holds the ring and mirror off through aldtick_enable, so it must stay high
from power-up until the core runs. MNsn must then hold it low against MCb during supply steps.} -900 1560 0 0 0.2 0.2 {}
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
vcas} 1820 1840 0 0 0.2 0.2 {}
T {wire estimate
kick} 2120 1840 0 0 0.2 0.2 {}
T {wire estimate
inj} 2420 1840 0 0 0.2 0.2 {}
T {wire estimate
ncas} 2720 1840 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1820 -770 0 0 {name=l23 sig_type=std_logic lab=vcas}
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
C {lab_pin.sym} 320 -380 0 0 {name=l49 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 280 -350 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 320 -320 0 0 {name=l51 sig_type=std_logic lab=vres}
C {lab_pin.sym} 320 -350 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -350 0 0 {name=MN1c l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l53 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 680 -350 0 0 {name=l54 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 720 -320 0 0 {name=l55 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 720 -350 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -350 0 0 {name=MNc l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -380 0 0 {name=l57 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1080 -350 0 0 {name=l58 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1120 -320 0 0 {name=l59 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1120 -350 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=Rppd w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l81 sig_type=std_logic lab=vres}
C {lab_pin.sym} 2800 -370 0 0 {name=l82 sig_type=std_logic lab=rmid}
C {sg13g2_pr/rsil.sym} 2800 -250 0 0 {name=Rsil w=1u l=1600u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -280 0 0 {name=l83 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2800 -220 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 950 0 0 {name=MPoff l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l140 sig_type=std_logic lab=en}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 950 0 0 {name=MPenb l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 920 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 950 0 0 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 980 0 0 {name=l187 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 950 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 950 0 0 {name=MNenb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 920 0 0 {name=l189 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 950 0 0 {name=l190 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 980 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 950 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 950 0 0 {name=MPkoff l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 920 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 950 0 0 {name=l202 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 980 0 0 {name=l203 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2020 950 0 0 {name=l204 sig_type=std_logic lab=vdd}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNinj l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l159 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 780 1400 0 0 {name=l160 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 1430 0 0 {name=l161 sig_type=std_logic lab=inj}
C {lab_pin.sym} 820 1400 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MNisw l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l163 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1180 1400 0 0 {name=l164 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1430 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MNkh l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l195 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 1400 0 0 {name=l196 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 1430 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1400 0 0 {name=MCb l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l199 sig_type=std_logic lab=cbtop}
C {lab_pin.sym} 2020 1430 0 0 {name=l200 sig_type=std_logic lab=cbtop}
C {lab_pin.sym} 2020 1400 0 0 {name=l205 sig_type=std_logic lab=cbtop}
C {lab_pin.sym} 1980 1400 0 0 {name=l206 sig_type=std_logic lab=kick}
C {sg13g2_pr/rppd.sym} 2300 1400 0 0 {name=Rcb w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1370 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1430 0 0 {name=l208 sig_type=std_logic lab=cbtop}
T {10 kohm: keeps the gate capacitor
from stiffening vdd's node} 2330 1445 0 0 0.2 0.2 {}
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
C {capa.sym} 2100 1850 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 1820 0 0 {name=l181 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2100 1880 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1850 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2400 1820 0 0 {name=l183 sig_type=std_logic lab=inj}
C {lab_pin.sym} 2400 1880 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1850 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 1820 0 0 {name=l179 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1800 1880 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 2700 1850 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2700 1820 0 0 {name=l193 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2700 1880 0 0 {name=l194 sig_type=std_logic lab=vss}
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
C {opin.sym} -860 -1130 0 0 {name=p5 lab=kick}
