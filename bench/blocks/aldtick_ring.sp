Aldtick ring block bench
* =============================================================================
* aldtick_ring.sp
* Ring frequency against supply from a fixed bias
* =============================================================================

.param supply=3.0

* -----------------------------------------------------------------------------
* Ring fed from an ideal 3.3 uA into its own vbn diode, edge readers as its load
* -----------------------------------------------------------------------------
vsupply  vdd 0 {supply}
ibias    vdd vbn 3.3u

xring    vdd 0 vdd 0 vbn n1 n2 n3 n4 n5 aldtick_ring
xedges   vdd 0 vdd vbn n1 n2 n3 n4 n5 clk mask n2_n aldtick_edges

* Gates that follow: the down shift on clk, the stop window on mask and n2_n
cclk     clk  0 5f
cmask    mask 0 4f
cn2_n    n2_n 0 4f

* Alternate start levels, so the ring starts without a kick
.ic v(n1)={supply} v(n2)=0 v(n3)={supply} v(n4)=0 v(n5)={supply}

* -----------------------------------------------------------------------------
* Frequency at 2.4 V, 3.0 V and 3.6 V, twenty periods after four
* -----------------------------------------------------------------------------
.control
set num_threads=1

* Crossings at half of each supply; freqs holds 3.0 V, 2.4 V and 3.6 V in order.
* The step is 0.125 ns: at 0.25 ns the frequency at 2.4 V and tt still moved
* by 0.13 % when the step was halved.
let freqs = vector(3)
let index = 0
foreach level 3.0 2.4 3.6
  alterparam supply=$level
  reset
  tran 0.125n 2.4u
  let half = $level / 2
  meas tran start when v(n5)=$&half rise=5
  meas tran stop  when v(n5)=$&half rise=25
  let freqs[index] = 20 / (stop - start)
  let index = index + 1
end

let freq_nominal = freqs[0]
let freq_low     = freqs[1]
let freq_high    = freqs[2]
let deviation_low  = abs(freq_low / freq_nominal - 1) * 100
let deviation_high = abs(freq_high / freq_nominal - 1) * 100
let deviation_pct  = deviation_low
if deviation_high > deviation_low
  let deviation_pct = deviation_high
end
let freq_mhz      = freq_nominal / 1e6
let freq_low_mhz  = freq_low / 1e6
let freq_high_mhz = freq_high / 1e6
print freq_low_mhz freq_high_mhz
print deviation_pct freq_mhz
.endc

.end
