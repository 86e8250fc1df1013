#!/bin/sh
# Studies of the specification review

# Run one study in build/, beside copies of the kit's .spiceinit, e.g.
#   doc/review/specification/run.sh replica_load.py
here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../../build/review/specification"
for folder in replica stack budget tran res; do
  mkdir -p "$work/$folder"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/$folder/"
done
cd "$work" || exit 1
export PYTHONPATH="$here" PDK=ihp-sg13g2 OMP_NUM_THREADS=1
exec python3 "$here/$1"
