Aldtick single ring supply sweep
* =============================================================================
* ring_supply.sp
* Frequency of a five-stage ring against supply, one topology
* =============================================================================

.include models.spice
.include stages.spice
.include topology.spice
.param supply=3.0

* An ideal reference current is used on purpose: this bench compares stages,
* and the trim chain's own supply slope is measured in the supply bench.
vsupply vdd 0 {supply}
ireference vdd vbn 1u
xdiode vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
x1 n5 n1 vdd vbn ring_stage
x2 n1 n2 vdd vbn ring_stage
x3 n2 n3 vdd vbn ring_stage
x4 n3 n4 vdd vbn ring_stage
x5 n4 n5 vdd vbn ring_stage
.option method=gear reltol=1e-4

.control
foreach level 2.4 2.7 3.0 3.3 3.6
  alterparam supply=$level
  reset
  tran 0.2n 2.5u
  meas tran first when v(n5)={$level/2} rise=8
  meas tran last when v(n5)={$level/2} rise=24
  let mhz = 16 / (last - first) / 1e6
  echo "vdd $level: $&mhz MHz"
end
.endc
.end
