v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
aldtick_squarer.sch
Ring output squarer in the vdd domain
--------------------------------------------} -400 -620 0 0 0.3 0.3 {}
T {First typed out by a placement script, edited as a sheet since.} -400 -660 0 0 0.2 0.2 {}
C {iopin.sym} -380 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=in}
C {opin.sym} -380 -360 0 0 {name=p4 lab=out}
T {--------------------------------------------
Starved input inverter
--------------------------------------------} -20 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MS1 l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=p1}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=vss}
T {Long L caps the stage 1 pull-up near 21 uA (tt, 3 V)
so the crowbar on the slow n5 ramp stays small} 110 -325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=M1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -20 -180 0 0 {name=l8 lab=in}
T {Same as a ring stage, keeps input C under 5 fF} 110 -205 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=M1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 20 -60 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l12 lab=in}
T {Same as a ring stage, keeps input C under 5 fF} 110 -85 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MS2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 20 90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l16 lab=vdd}
T {Long L caps the pull-down near 15 uA (tt, 3 V)
and puts the trip point at 0.52 vdd with MS1} 110 35 0 0 0.18 0.18 {}
T {--------------------------------------------
Output inverter
--------------------------------------------} 560 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=M2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 600 -270 0 1 {name=l18 lab=out}
C {lab_pin.sym} 600 -300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 560 -300 0 0 {name=l20 lab=a}
T {Rises in under 1 ns into the level shifter input} 690 -325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -180 0 0 {name=M2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -210 0 1 {name=l21 lab=out}
C {lab_pin.sym} 600 -150 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 600 -180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 560 -180 0 0 {name=l24 lab=a}
T {Half the PMOS width for equal edges} 690 -205 0 0 0.18 0.18 {}
