Aldtick bias resistor noise
* =============================================================================
* resistor_noise.sp
* Thermal noise of the kit's rsil and rppd against 4kTR
* =============================================================================

* Run from a folder that holds a corner's header.spice and the kit's
* .spiceinit. The sparse solver must be selected because ngspice stops a
* .noise analysis under KLU.
.include header.spice
.option sparse

* -----------------------------------------------------------------------------
* Resistors as drawn in aldtick_bias, each fed 5 uA
* -----------------------------------------------------------------------------
irsil  0 rsil_top dc 5u ac 1
xrsil  rsil_top 0 0 rsil w=1u l=1770u m=1 b=0
irppd  0 rppd_top dc 5u ac 1
xrppd  rppd_top 0 0 rppd w=1u l=2u m=1 b=0
bkelvin kelvin 0 v = temper + 273.15

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The densities are read at 1 MHz, far above the flicker corner of either
* resistor. A ratio of 1 means the model makes the full thermal noise.
.control
set num_threads=1
set sqrnoise
op
let kelvin = v(kelvin)
let rsil_ohm = v(rsil_top) / 5u
let rppd_ohm = v(rppd_top) / 5u
set kelvin = "$&kelvin"
set rsil_ohm = "$&rsil_ohm"
set rppd_ohm = "$&rppd_ohm"

noise v(rsil_top) irsil dec 1 10 1e6
setplot noise1
let rsil_ohm = $rsil_ohm
let thermal = 4 * 1.380649e-23 * $kelvin * rsil_ohm
let rsil_noise_pa = sqrt(onoise_spectrum[5]) / rsil_ohm * 1e12
let rsil_thermal_pa = sqrt(thermal) / rsil_ohm * 1e12
let rsil_ratio = onoise_spectrum[5] / thermal
let rsil_10hz_ratio = onoise_spectrum[0] / thermal
print rsil_ohm rsil_noise_pa rsil_thermal_pa rsil_ratio rsil_10hz_ratio

noise v(rppd_top) irppd dec 1 10 1e6
setplot noise3
let rppd_ohm = $rppd_ohm
let thermal = 4 * 1.380649e-23 * $kelvin * rppd_ohm
let rppd_noise_pa = sqrt(onoise_spectrum[5]) / rppd_ohm * 1e12
let rppd_thermal_pa = sqrt(thermal) / rppd_ohm * 1e12
let rppd_ratio = onoise_spectrum[5] / thermal
let rppd_10hz_ratio = onoise_spectrum[0] / thermal
print rppd_ohm rppd_noise_pa rppd_thermal_pa rppd_ratio rppd_10hz_ratio
.endc

.end
