Aldtick startup bench
* =============================================================================
* startup.sp
* Bias and ring start from a 1 us supply ramp
* =============================================================================

.include ../spice/aldtick.spice

.param vdd=3.0 vdd_logic=1.2
.option method=gear

* -----------------------------------------------------------------------------
* Supplies: 1 us ramp on vdd, vdd_logic and en already up
* -----------------------------------------------------------------------------
vsupply  vdd_source 0 pwl(0 0 1u {vdd})
rsupply  vdd_source vdd 2
vlogic   logic_source 0 {vdd_logic}
rlogic   logic_source vdd_logic 1

xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick
xclock clk clk_out vdd_logic 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Enable and the reset code 18 through standard-cell drivers
* -----------------------------------------------------------------------------
vhigh    high_source 0 {vdd_logic}
rhigh    high_source high_in 50
xenable  en high_in vdd_logic 0 sg13g2_buf_1
xlow     low vdd_logic 0 sg13g2_tielo
xcode4   code4 high_in vdd_logic 0 sg13g2_buf_1
xcode3   code3 low     vdd_logic 0 sg13g2_buf_1
xcode2   code2 low     vdd_logic 0 sg13g2_buf_1
xcode1   code1 high_in vdd_logic 0 sg13g2_buf_1
xcode0   code0 low     vdd_logic 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* The bias is judged by its branch current (vres is I times R), not by nbias,
* so a loop stuck at zero current can't pass as settled.
.control
save xdut.xbias.vres xdut.n5 vdd
tran 1n 8u

meas tran vres_final avg v(xdut.xbias.vres) from=7u to=8u
meas tran vdd_final find v(vdd) at=8u
let vres_mv = vres_final * 1000
let bias_band = 0.95 * vres_final
meas tran t_bias when v(xdut.xbias.vres)=$&bias_band cross=last
let low_level = 0.1 * vdd_final
let high_level = 0.9 * vdd_final
meas tran t_low when v(xdut.n5)=$&low_level fall=2
meas tran t_high when v(xdut.n5)=$&high_level rise=2 td=$&t_low
let bias_us = t_bias / 1u
let ring_us = t_high / 1u
let ready_us = bias_us
if ring_us > bias_us
  let ready_us = ring_us
end
print ready_us bias_us ring_us vres_mv
.endc

.end
