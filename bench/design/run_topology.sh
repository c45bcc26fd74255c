#!/usr/bin/env bash
# =============================================================================
# run_topology.sh
# Trip-point and ring-supply runs for the topology choice
# =============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=${1:-$here/../../build/design}
mkdir -p "$out"
cd "$out"

# Run folder set-up
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{
  echo "set num_threads=1"
  for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $osdi"; done
} > .spiceinit
cp "$here"/stages.spice "$here"/trip_point.sp "$here"/ring_supply.sp .

for temp in -40 27 85; do
  for topology in direct buffered; do
    folder=${topology}_$temp
    mkdir -p "$folder" && cp .spiceinit stages.spice ring_supply.sp "$folder"/
    printf '.lib %s/cornerMOShv.lib mos_tt\n.lib %s/cornerCAP.lib cap_typ\n.temp %s\n' "$models" "$models" "$temp" > "$folder"/models.spice
    printf '.subckt ring_stage in out vdd vbn\nx in out vdd vbn stage_%s\n.ends\n' "$topology" > "$folder"/topology.spice
    (cd "$folder" && ngspice -b ring_supply.sp > ring_supply.log 2>&1) &
  done
done
printf '.lib %s/cornerMOShv.lib mos_tt\n.lib %s/cornerCAP.lib cap_typ\n' "$models" "$models" > models.spice
ngspice -b trip_point.sp > trip_point.log 2>&1
wait

grep 'trip' trip_point.log
for temp in -40 27 85; do
  for topology in direct buffered; do
    echo "$topology, $temp C:"
    grep 'MHz' ${topology}_$temp/ring_supply.log
  done
done
