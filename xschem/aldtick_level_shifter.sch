v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
aldtick_level_shifter.sch
Edges clock down to vdd_logic levels
--------------------------------------------} -400 -620 0 0 0.3 0.3 {}
T {First typed out by a placement script, edited as a sheet since.} -400 -660 0 0 0.2 0.2 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=in}
C {opin.sym} -380 -360 0 0 {name=p4 lab=out}
T {--------------------------------------------
Input inverter
--------------------------------------------} -20 -460 0 0 0.25 0.25 {}
T {Thick-oxide devices because the gates see up to 3.6 V.
An input at vdd turns the PMOS off with Vgs above zero.} -20 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=x}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd_logic}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=in}
T {Wide because it only gets vdd_logic of gate drive
(1.08 V at ss, -40 C)} 110 -325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=M1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=x}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -180 0 0 {name=l8 lab=in}
T {Full vdd gate drive, small to keep the clk load low} 110 -205 0 0 0.18 0.18 {}
T {--------------------------------------------
Output inverter
--------------------------------------------} 560 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=M2P l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l9 lab=vdd_logic}
C {lab_pin.sym} 600 -270 0 1 {name=l10 lab=out}
C {lab_pin.sym} 600 -300 0 1 {name=l11 lab=vdd_logic}
C {lab_pin.sym} 560 -300 0 0 {name=l12 lab=x}
T {Edges under 0.5 ns into the sg13g2_buf_1 that drives clk_out} 690 -325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -180 0 0 {name=M2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -210 0 1 {name=l13 lab=out}
C {lab_pin.sym} 600 -150 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 600 -180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 560 -180 0 0 {name=l16 lab=x}
T {About a third of the PMOS width for equal edges} 690 -205 0 0 0.18 0.18 {}
T {--------------------------------------------
Wire estimates
--------------------------------------------} 560 -60 0 0 0.25 0.25 {}
C {capa.sym} 600 80 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 50 0 1 {name=l17 lab=x}
C {lab_pin.sym} 600 110 0 1 {name=l18 lab=vss}
T {wire estimate} 640 70 0 0 0.18 0.18 {}
