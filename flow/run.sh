#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=ctrl
config=$root/flow/$design/config.mk
# Under signoff each run works in its own folder, so runs side by side (signoff sim at several
# corners) do not remove each other's flow; alone (make flow) it works in build/flow/.
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow/$design
else
  work=$root/build/flow/$design
fi
reports=$work/sta

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1 "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

fail() {
  tail -n 30 "$1" >&2
  echo "failed, see $1" >&2
  exit 1
}

# FLOW TO A ROUTED, FILLED LAYOUT
rm -rf "$work"
mkdir -p "$reports"
cd "$work"
orfs finish > flow.log 2>&1 || fail "$work/flow.log"

results=$(setting RESULTS_DIR)
export ODB=$results/6_final.odb SPEF=$results/6_final.spef REPORTS=$reports
export SDC=$root/flow/$design/constraint.sdc

# ROUTE CHECKS
openroad -no_init -exit "$root/flow/route_check.tcl" > "$reports/route.log" 2>&1 || fail "$reports/route.log"

# TIMING, ONE CORNER PER SESSION
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  LIBERTY=$(setting "$variable") CORNER=$corner \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$reports/$corner.log" 2>&1 || fail "$reports/$corner.log"
done

cd "$root"
python3 -m meas.flow --dir "$reports"
