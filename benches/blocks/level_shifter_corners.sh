#!/bin/bash
# runs benches/blocks/level_shifter.sp from the project's root at tt, and at ss and ff at -40 and
# 125 C; ss at the low supplies, ff with VIN at 3.6 V and VDIG at 1.6 V, where the detector draws most
set -e -o pipefail
mkdir -p build/blocks
for point in "tt 27 3.3 1.8" "ss -40 3.0 1.6" "ss 125 3.0 1.6" "ff -40 3.6 1.6" "ff 125 3.6 1.6"; do
  set -- $point
  deck=build/blocks/level_shifter_$1_$2.sp
  sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $1/" -e "s/^\.temp 27$/.temp $2/" \
    -e "s/^\.param vin_v=3.3 vdig_v=1.8$/.param vin_v=$3 vdig_v=$4/" benches/blocks/level_shifter.sp > "$deck"
  # a line that the edits missed would leave the deck at tt
  grep -q "sky130\.lib\.spice $1$" "$deck" && grep -q "^\.temp $2$" "$deck" \
    && grep -q "^\.param vin_v=$3 vdig_v=$4$" "$deck" \
    || { echo "error: $deck does not carry $point" >&2; exit 1; }
  echo "== $1, $2 C, VIN $3 V, VDIG $4 V"
  ngspice -b "$deck" | grep -E "^(ramp |[a-z_]+ = )"
done
