#!/bin/sh
# Termination study at each resistor corner

# Run in build/, beside a copy of the kit's .spiceinit, and print the input
# resistance of every case. doc/review/run_all.sh writes it into output.txt.
set -e
here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../../build/review/termination"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK_ROOT PDK=ihp-sg13g2 OMP_NUM_THREADS=1

# Hold ngspice to one thread; OMP_NUM_THREADS alone leaves it at two.
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"

for corner in res_typ res_bcs res_wcs; do
  sed "s/RESCORNER/$corner/g" "$here/term_input.sp" > "$work/$corner.sp"
  if ! (cd "$work" && ngspice -b "$corner.sp" > "$corner.txt" 2>&1); then
    echo "ngspice failed on $corner.sp, see $work/$corner.txt" >&2
    exit 1
  fi

  # Expect 3 temperatures x 2 frequencies x 7 cases
  count=$(grep -c "^  f .* case .* rin = " "$work/$corner.txt" || true)
  if [ "$count" -ne 42 ]; then
    echo "$corner.sp printed $count cases, not 42" >&2
    exit 1
  fi
  grep -E "corner|case" "$work/$corner.txt"
done
