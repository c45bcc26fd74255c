Aldtick carry bench
* =============================================================================
* carry.sp
* Frequency steps at the major carries of the trim code
* =============================================================================

.include ../spice/aldtick.spice

.param vdd=3.0 vdd_logic=1.2 hold={vdd-0.3} half={vdd/2}

* -----------------------------------------------------------------------------
* Supplies, enable and code through source resistors
* -----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
vlogic   vdd_logic 0 {vdd_logic}
venable  en_source 0 {vdd_logic}
renable  en_source en 1k
vcode4 code4_source 0 0
rcode4 code4_source code4 1k
vcode3 code3_source 0 0
rcode3 code3_source code3 1k
vcode2 code2_source 0 0
rcode2 code2_source code2 1k
vcode1 code1_source 0 0
rcode1 code1_source code1 1k
vcode0 code0_source 0 0
rcode0 code0_source code0 1k

xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick

* -----------------------------------------------------------------------------
* Ring nodes held just below vdd: every switch on, every pull-up off
* -----------------------------------------------------------------------------
vhold1 xdut.n1 0 {hold}
vhold2 xdut.n2 0 {hold}
vhold3 xdut.n3 0 {hold}
vhold4 xdut.n4 0 {hold}
vhold5 xdut.n5 0 {hold}

* The latch and the clock path start in their enabled state; from the default
* guess the operating point failed at ss_cold in one mismatch sample
.nodeset v(xdut.xenable.core)={vdd} v(xdut.xenable.hold_n)=0 v(xdut.xenable.window_n)={vdd}
+ v(xdut.en_core)={vdd} v(xdut.enhv)={vdd} v(xdut.enb)=0 v(xdut.kick)=0
+ v(xdut.xedges.r1)=0 v(xdut.xedges.r2)={vdd} v(xdut.mask)={vdd} v(xdut.clk)=0

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The frequency follows the stage current with an exponent of 0.78, measured on
* the ring from an ideal current (design notes, section 8).
.control
op
let level = @vlogic[dc]
set logic = "$&level"
alter vcode0 dc = $logic
alter vcode1 dc = $logic
alter vcode2 dc = $logic
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set current7 = "$&current"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $logic
alter vcode4 dc = 0
op
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set current8 = "$&current"
alter vcode0 dc = $logic
alter vcode1 dc = $logic
alter vcode2 dc = $logic
alter vcode3 dc = $logic
alter vcode4 dc = 0
op
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set current15 = "$&current"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = $logic
op
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set current16 = "$&current"
alter vcode0 dc = $logic
alter vcode1 dc = $logic
alter vcode2 dc = $logic
alter vcode3 dc = 0
alter vcode4 dc = $logic
op
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set current23 = "$&current"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $logic
alter vcode4 dc = $logic
op
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set current24 = "$&current"

* Steps from the held currents
* A falling step is a code that is not monotonic, which can mislead the search
* however small it is. The figure is then left unprinted, as it is for currents
* that are not all positive, so the row fails as not measured.
if $current7 > 0 & $current8 > 0 & $current15 > 0 & $current16 > 0 & $current23 > 0 & $current24 > 0
  let step_7_8 = (($current8 / $current7) ^ 0.78 - 1) * 100
  let step_15_16 = (($current16 / $current15) ^ 0.78 - 1) * 100
  let step_23_24 = (($current24 / $current23) ^ 0.78 - 1) * 100
  print step_7_8 step_15_16 step_23_24
  if step_7_8 > 0 & step_15_16 > 0 & step_23_24 > 0
    let step_max_pct = abs(step_7_8)
    if abs(step_15_16) > step_max_pct
      let step_max_pct = abs(step_15_16)
    end
    if abs(step_23_24) > step_max_pct
      let step_max_pct = abs(step_23_24)
    end
    print step_max_pct
  else
    echo carry steps not monotonic, no step_max_pct
  end
else
  echo carry currents not all positive, no step_max_pct: $current7 $current8 $current15 $current16 $current23 $current24
end
.endc

.end
