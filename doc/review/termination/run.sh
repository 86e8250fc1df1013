#!/bin/sh
# Termination study at each resistor corner

# Run in build/, beside a copy of the kit's .spiceinit.
here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../../build/review/termination"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

for corner in res_typ res_bcs res_wcs; do
  sed "s/RESCORNER/$corner/g" "$here/term_input.sp" > "$work/$corner.sp"
  (cd "$work" && ngspice -b "$corner.sp" 2>&1 | grep -E "corner|case")
done
