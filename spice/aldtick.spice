* =============================================================================
* aldtick.spice
* Aldtick clock, top level of the leaf cells
* =============================================================================

.subckt aldtick vdd vdd_logic vss en code4 code3 code2 code1 code0 clk_out

* Bias and trim
xbias    vdd vss en nbias enhv enb                                   aldtick_bias
xdac     vss en nbias code4 code3 code2 code1 code0 itrim            aldtick_trim_dac
xmirror  vdd vdd_logic vss en enhv enb itrim code4 code3 code2 code1 code0 vbn
+        aldtick_mirror

* Ring and clock path
xring    vdd vss enhv enb vbn n1 n2 n3 n4 n5                         aldtick_ring
xsquarer vdd vss n5 square                                           aldtick_squarer
xshifter vdd_logic vss square clk_out                                aldtick_level_shifter

* Wires between the cells, which have no drawn top level
cnbias   nbias  vss  10f
citrim   itrim  vss  10f
cvbn     vbn    vss  10f
cenhv    enhv   vss  10f
cenb     enb    vss  10f
cn5      n5     vss  2f
csquare  square vss  2f

.ends aldtick
