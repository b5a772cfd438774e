#!/bin/bash
# runs benches/blocks/level_shifter.sp at tt and at ss and ff, -40 and 125 C, from the project's root
set -e -o pipefail
mkdir -p build/blocks
for point in "tt 27" "ss -40" "ss 125" "ff -40" "ff 125"; do
  set -- $point
  deck=build/blocks/level_shifter_$1_$2.sp
  sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $1/" -e "s/^\.temp 27$/.temp $2/" \
    benches/blocks/level_shifter.sp > "$deck"
  echo "== $1, $2 C"
  ngspice -b "$deck" | grep -E "^(ramp |[a-z_]+ = )"
done
