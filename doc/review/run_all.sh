#!/usr/bin/env bash
# Rerun every review study

# Runs each study under doc/review and writes what it printed into the output
# file named beside it below, which is replaced only when the study succeeds.
# At most JOBS studies run at once (3 unless set), ngspice with one thread
# each. The chain runs of budget_chain.py take about 40 CPU minutes (see
# specification/output/chain.out), so the whole record takes about as long
# on the wall.
#   PYTHON=build/venv/bin/python doc/review/run_all.sh
# PYTHON must have numpy; PDK_ROOT defaults to /opt/pdk. Each study's output
# and errors stay in build/review/logs. Exits non-zero if any study fails.
set -u
review="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$review/../.." && pwd)"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PYTHON="${PYTHON:-python3}"

# Make a relative interpreter path absolute, keeping a venv's link as it is
case "$PYTHON" in
  /*) ;;
  */*) PYTHON="$(cd "$(dirname "$PYTHON")" && pwd)/$(basename "$PYTHON")" ;;
esac
jobs_max="${JOBS:-3}"
logs="$root/build/review/logs"
started=$(date +%s)

# Check the interpreter, the simulator and the kit
"$PYTHON" -c "import numpy" 2>/dev/null || { echo "run_all: $PYTHON cannot import numpy" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "run_all: no ngspice on PATH" >&2; exit 1; }
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || { echo "run_all: no ihp-sg13g2 under $PDK_ROOT" >&2; exit 1; }
echo "run_all: PYTHON=$PYTHON PDK_ROOT=$PDK_ROOT, $jobs_max studies at a time, logs in $logs"
rm -rf "$logs"
mkdir -p "$logs"

# Run one study in the background and keep its output on success
#   study NAME OUTPUT COMMAND...
study() {
  local name=$1 output=$2
  shift 2
  while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do
    wait -n
  done
  echo "run_all: start $name"
  (
    TIMEFORMAT="%R %U %S"
    { time "$@" > "$logs/$name.out" 2> "$logs/$name.err"; } 2> "$logs/$name.time"
    rc=$?
    read -r wall user system < "$logs/$name.time"
    cpu=$(awk "BEGIN { printf \"%.0f\", $user + $system }")
    if [ "$rc" -eq 0 ] && [ -s "$logs/$name.out" ]; then
      mv "$logs/$name.out" "$review/$output"
      echo "run_all: done  $name, ${wall%.*} s wall, $cpu CPU s, wrote $output"
    elif [ "$rc" -eq 0 ]; then
      echo "run_all: FAILED $name, printed nothing"
      rc=1
    else
      echo "run_all: FAILED $name (exit $rc), see $logs/$name.err"
    fi
    echo "$rc" > "$logs/$name.rc"
    echo "$cpu" > "$logs/$name.cpu"
  ) &
}

spec="$review/specification"

# The longest first, the rest beside it
study budget_chain specification/output/chain.out sh "$spec/run.sh" budget_chain.py
study tran_buf specification/output/tran_buf.out sh "$spec/run.sh" tran_buf.py
study word_window word_window/output.txt "$PYTHON" "$review/word_window/word_window.py"
study headroom specification/output/headroom.out sh "$spec/run.sh" headroom.py
study selfheat specification/output/selfheat.out sh "$spec/run.sh" selfheat.py
study acinput specification/output/acinput.out sh "$spec/run.sh" acinput.py
study follower_current specification/output/follower_current.out sh "$spec/run.sh" follower_current.py
study replica_load specification/output/errors.out sh "$spec/run.sh" replica_load.py
study replica_follower specification/output/follower.out sh "$spec/run.sh" replica_follower.py
study mismatch_calc specification/output/mismatch_calc.out sh "$spec/run.sh" mismatch_calc.py
study timeline specification/output/timeline.out sh "$spec/run.sh" timeline.py
study mismatch_area mismatch/output.txt "$PYTHON" "$review/mismatch/mismatch_area.py"
study termination termination/output.txt sh "$review/termination/run.sh"
study line_load line_load/output.txt sh "$review/line_load/run.sh"
study rail_join rail_join/output.txt sh "$review/rail_join/run.sh"
study spread temperature/output.txt "$PYTHON" "$review/temperature/spread.py"
wait

# Studies that run signoff extract or signoff sim, one at a time, since
# they share its run folders
study keep_alive keep_alive/output.txt sh "$review/keep_alive/run.sh"
wait
study ef_headroom ef_headroom/output.txt sh "$review/ef_headroom/run.sh"
wait
study ddj ddj/output.txt sh "$review/ddj/run.sh"
wait

# Reads the finished run in build/signoff/knit, three ngspice runs at once
study delay_split delay_split/output.txt sh "$review/delay_split/run.sh"
wait

# Estimate from the chain run just written
if [ "$(cat "$logs/budget_chain.rc")" -eq 0 ]; then
  study estimate specification/output/estimate.out sh "$spec/run.sh" estimate.py "$spec/output/chain.out"
  wait
else
  echo "run_all: skip estimate, budget_chain failed"
  echo 1 > "$logs/estimate.rc"
fi

# Sum up
failed=0
total=0
for rc_file in "$logs"/*.rc; do
  total=$((total + 1))
  [ "$(cat "$rc_file")" -eq 0 ] || failed=$((failed + 1))
done
cpu=$(cat "$logs"/*.cpu 2>/dev/null | awk '{ sum += $1 } END { print sum + 0 }')
echo "run_all: $((total - failed)) of $total studies done, $failed failed, $(( $(date +%s) - started )) s wall, $cpu CPU s"
[ "$failed" -eq 0 ]
