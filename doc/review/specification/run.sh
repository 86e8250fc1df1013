#!/bin/sh
# Studies of the specification review

# Run one study in build/, in a folder of its own beside copies of the kit's
# .spiceinit, e.g.
#   doc/review/specification/run.sh replica_load.py
# It prints to standard output. doc/review/run_all.sh runs every study and
# writes what each printed into its file under output/.
set -e
study="$1"
shift
here="$(cd "$(dirname "$0")" && pwd)"
work="$here/../../../build/review/specification/${study%.py}"
PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
PYTHON="${PYTHON:-python3}"
case "$PYTHON" in
  /*) ;;
  */*) PYTHON="$(cd "$(dirname "$PYTHON")" && pwd)/$(basename "$PYTHON")" ;;
esac
export PDK_ROOT PDK=ihp-sg13g2 OMP_NUM_THREADS=1 PYTHONPATH="$here"

# ngspice reads the .spiceinit beside each netlist. OMP_NUM_THREADS alone
# leaves ngspice at two threads, so num_threads is set there too.
for folder in replica stack budget tran; do
  mkdir -p "$work/$folder"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/$folder/"
  echo "set num_threads=1" >> "$work/$folder/.spiceinit"
done

cd "$work"
exec "$PYTHON" "$here/$study" "$@"
