Aldtick stage bench
* =============================================================================
* stage.sp
* Stage current and trip points of the five ring stages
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
vcode4 code4_source 0 {vdd_logic}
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

* Each sweep's first point went through gmin stepping after the direct
* Newton solve had failed through all of its itl1 iterations; starting with
* gmin stepping gives the same trip points in a quarter of the time
.option noopiter

* The latch and the clock path start in their enabled state; from the default
* guess the operating point failed at ss_cold in one mismatch sample
.nodeset v(xdut.xenable.core)={vdd} v(xdut.xenable.hold_n)=0 v(xdut.xenable.window_n)={vdd}
+ v(xdut.en_core)={vdd} v(xdut.enhv)={vdd} v(xdut.enb)=0 v(xdut.kick)=0
+ v(xdut.xedges.r1)=0 v(xdut.xedges.r2)={vdd} v(xdut.mask)={vdd} v(xdut.clk)=0

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* A stage trips where its pull-up takes over the source current, so its output
* source crosses zero current while its input falls. The frequency follows the
* fall rate I / (vdd - trip) with an exponent of 0.78, measured on the ring from
* an ideal current (design notes, section 8).
.control
op
let level = @vsupply[dc]
let level_half = level / 2
let level_hold = level - 0.3
let level_low = level - 1.3
let current = -(i(vhold1) + i(vhold2) + i(vhold3) + i(vhold4) + i(vhold5)) / 5
set supply = "$&level"
set half = "$&level_half"
set hold = "$&level_hold"
set low = "$&level_low"
set current = "$&current"

alter vhold1 dc = $half
dc vhold5 $hold $low -5m
meas dc trip when i(vhold1)=0 cross=1
set trip1 = "$&trip"
alter vhold1 dc = $hold

alter vhold2 dc = $half
dc vhold1 $hold $low -5m
meas dc trip when i(vhold2)=0 cross=1
set trip2 = "$&trip"
alter vhold2 dc = $hold

alter vhold3 dc = $half
dc vhold2 $hold $low -5m
meas dc trip when i(vhold3)=0 cross=1
set trip3 = "$&trip"
alter vhold3 dc = $hold

alter vhold4 dc = $half
dc vhold3 $hold $low -5m
meas dc trip when i(vhold4)=0 cross=1
set trip4 = "$&trip"
alter vhold4 dc = $hold

alter vhold5 dc = $half
dc vhold4 $hold $low -5m
meas dc trip when i(vhold5)=0 cross=1
set trip5 = "$&trip"
alter vhold5 dc = $hold

let rate = $current / 5 * (1 / ($supply - $trip1) + 1 / ($supply - $trip2) + 1 / ($supply - $trip3)
+ + 1 / ($supply - $trip4) + 1 / ($supply - $trip5))
let trip_drop = $supply - ($trip1 + $trip2 + $trip3 + $trip4 + $trip5) / 5
let current_ua = $current * 1e6
let rate_ua_per_v = rate * 1e6
let freq_index = rate_ua_per_v ^ 0.78
print current_ua trip_drop rate_ua_per_v freq_index
.endc

.end
