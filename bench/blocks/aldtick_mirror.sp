Aldtick mirror bench
* =============================================================================
* aldtick_mirror.sp
* Mirror ratio of the trim copy at three codes
* =============================================================================

.param vdd=3.0 vdd_logic=1.2

* -----------------------------------------------------------------------------
* Supplies, enables and code through source resistors
* -----------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
vlogic   vdd_logic 0 {vdd_logic}
venable  en 0 {vdd_logic}
venhv    enhv 0 {vdd}
venb     enb 0 0
vcode4   code4_source 0 0
rcode4   code4_source code4 1k
vcode3   code3_source 0 0
rcode3   code3_source code3 1k
vcode2   code2_source 0 0
rcode2   code2_source code2 1k
vcode1   code1_source 0 0
rcode1   code1_source code1 1k
vcode0   code0_source 0 0
rcode0   code0_source code0 1k

* -----------------------------------------------------------------------------
* Trim current out of the diode, output held at 0.9 V
* -----------------------------------------------------------------------------
itrim    itrim 0 10u
voutput  vbn 0 0.9

xdut vdd vdd_logic 0 en enhv enb itrim code4 code3 code2 code1 code0 vbn
+    aldtick_mirror

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Every op opens a new plot, so each current is kept as a string.
.control
op
let level = @vlogic[dc]
set logic = "$&level"
let current = i(voutput)
set current0 = "$&current"

alter vcode4 dc = $logic
op
let current = i(voutput)
set current16 = "$&current"

alter vcode3 dc = $logic
alter vcode2 dc = $logic
alter vcode1 dc = $logic
alter vcode0 dc = $logic
op
let current = i(voutput)
set current31 = "$&current"

let error0  = abs($current0  / (10e-6 * 34 / 116) - 1) * 100
let error16 = abs($current16 / (10e-6 * 34 / 100) - 1) * 100
let error31 = abs($current31 / (10e-6 * 34 / 85)  - 1) * 100
compose errors values $&error0 $&error16 $&error31
let ratio_error_pct = vecmax(errors)
let vbn_ua_16 = $current16 * 1e6
print error0 error16 error31
print ratio_error_pct vbn_ua_16
.endc

.end
