* =============================================================================
* aldtick.spice
* Aldtick clock, top level of the leaf cells
* =============================================================================

.subckt aldtick vdd vdd_logic vss en code4 code3 code2 code1 code0 clk_out

* Bias and trim
xbias    vdd vss en_core nbias kick                                  aldtick_bias
xdac     vss en_core nbias code4 code3 code2 code1 code0 itrim       aldtick_trim_dac
xmirror  vdd vdd_logic vss en_core enhv enb itrim code4 code3 code2 code1 code0 vbn
+        aldtick_mirror

* Ring and clock path
xring    vdd vss enhv enb vbn n1 n2 n3 n4 n5                         aldtick_ring
xedges   vdd vss enhv vbn n1 n2 n3 n4 n5 clk mask n2_n               aldtick_edges
xenable  vdd vdd_logic vss en kick mask n2_n en_core enhv enb        aldtick_enable
xshifter vdd_logic vss clk shift                                     aldtick_level_shifter
xbuffer  clk_out shift vdd_logic vss                                 sg13g2_buf_1

* Wires between the cells, which have no drawn top level
cnbias   nbias   vss  10f
citrim   itrim   vss  10f
cvbn     vbn     vss  10f
cenhv    enhv    vss  10f
cenb     enb     vss  10f
cencore  en_core vss  10f
ckick    kick    vss  5f
cn1      n1      vss  2f
cn2      n2      vss  2f
cn3      n3      vss  2f
cn4      n4      vss  2f
cn5      n5      vss  2f
cclk     clk     vss  2f
cmask    mask    vss  2f
cn2n     n2_n    vss  2f
cshift   shift   vss  2f

.ends aldtick
