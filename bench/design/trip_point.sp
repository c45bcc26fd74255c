Aldtick stage trip points
* =============================================================================
* trip_point.sp
* Level at which the reader of a starved node switches, both topologies
* =============================================================================

.include models.spice
.include stages.spice
.param supply=3.0

vsupply vdd 0 {supply}
ireference vdd vbn 1u
xdiode vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1
vin in 0 0
xdirect   in direct   vdd vbn stage_direct
xjudge    in buffered vdd judge

.control
foreach level 2.4 3.0 3.6
  alterparam supply=$level
  reset
  dc vin 0 $level 2m
  meas dc direct_trip when v(direct)={$level/2} fall=1
  meas dc buffered_trip when v(buffered)={$level/2} fall=1
  echo "vdd $level: direct trip $&direct_trip V, buffered trip $&buffered_trip V"
end
.endc
.end
