Aldtick trim DAC bench
* =============================================================================
* aldtick_trim_dac.sp
* Trim DAC output current against its unit ratio
* =============================================================================

.param vdd=3.0 vdd_logic=1.2

* -----------------------------------------------------------------------------
* Bias into the diode, enable and code through source resistors
* -----------------------------------------------------------------------------
ibias    0            nbias  5u
venable  en_source    0      {vdd_logic}
renable  en_source    en     1k
vcode4   code4_source 0      0
rcode4   code4_source code4  1k
vcode3   code3_source 0      0
rcode3   code3_source code3  1k
vcode2   code2_source 0      0
rcode2   code2_source code2  1k
vcode1   code1_source 0      0
rcode1   code1_source code1  1k
vcode0   code0_source 0      0
rcode0   code0_source code0  1k

* -----------------------------------------------------------------------------
* Supply and output load
* -----------------------------------------------------------------------------
* itrim drives a copy of the mirror's diode PMOS (XMPD) from vdd, so its
* voltage follows the corner's supply as on chip; vtrim only carries the ammeter.
vsupply  vdd          0      {vdd}
xload    itrim_load   itrim_load vdd vdd sg13_hv_pmos w=24u l=9u ng=6 m=1
vtrim    itrim_load   itrim  0

xdut 0 en nbias code4 code3 code2 code1 code0 itrim aldtick_trim_dac

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Every op opens a new plot, so each code's current is carried in a variable.
.control
op
let high = @venable[dc]
let bias = @ibias[dc]
let current = i(vtrim)
set high = "$&high"
set bias = "$&bias"
set current_0 = "$&current"

alter vcode4 dc = $high
op
let current = i(vtrim)
set current_16 = "$&current"

alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
op
let current = i(vtrim)
set current_31 = "$&current"

* Nominal ratio (base units + code) / diode units
let base_units  = 85
let diode_units = 48
let errors = vector(3)
let errors[0] = abs($current_0 / ($bias * base_units / diode_units) - 1) * 100
let errors[1] = abs($current_16 / ($bias * (base_units + 16) / diode_units) - 1) * 100
let errors[2] = abs($current_31 / ($bias * (base_units + 31) / diode_units) - 1) * 100
let ratio_error_pct = vecmax(errors)
let itrim_ua_16 = $current_16 * 1e6
print ratio_error_pct itrim_ua_16
.endc

.end
