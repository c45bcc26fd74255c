* =============================================================================
* stages.spice
* The two candidate ring stages for the topology choice
* =============================================================================

* Direct cascade: starved inverter read by the next starved inverter
.subckt stage_direct in out vdd vbn
xpull  out in  vdd vdd sg13_hv_pmos w=1u  l=0.4u  ng=1
xswitch out in mid 0  sg13_hv_nmos w=1u  l=0.45u ng=1
xsource mid vbn 0  0  sg13_hv_nmos w=12u l=2u    ng=6
xload  out 0 cap_cmim w=5u l=5u
.ends

* Buffered: the starved node is read by a current-limited inverter near vdd/2,
* then a plain inverter restores the polarity
.subckt stage_buffered in out vdd vbn
xpull   node in  vdd vdd sg13_hv_pmos w=1u   l=0.4u  ng=1
xswitch node in  mid 0   sg13_hv_nmos w=1u   l=0.45u ng=1
xsource mid  vbn 0   0   sg13_hv_nmos w=12u  l=2u    ng=6
xload   node 0 cap_cmim w=5u l=5u
xjudge  node judge vdd judge
xoutp   out judge vdd vdd   sg13_hv_pmos w=1u   l=0.4u  ng=1
xoutn   out judge 0   0     sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends

* Current-limited inverter that reads a starved node near vdd/2
.subckt judge in out vdd
xjudgep out  in  ptop vdd sg13_hv_pmos w=1u   l=0.4u  ng=1
xlimitp ptop 0   vdd  vdd sg13_hv_pmos w=0.5u l=1u    ng=1
xjudgen out  in  nbot 0   sg13_hv_nmos w=0.5u l=0.45u ng=1
xlimitn nbot vdd 0    0   sg13_hv_nmos w=0.5u l=2u    ng=1
.ends
