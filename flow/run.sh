#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
cd "$work"

: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf logs objects reports results

# a make above this script (make test) would hand its jobserver and flags to the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 > flow.log 2>&1 || {
  tail -n 40 flow.log >&2
  echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log" >&2
  exit 1
}

# figures of the routed block, then the testbenches on its netlist
cd "$root"
python3 -m fustap.flow_report "$work"
"$root/benches/logic/run.sh" gate "$work/results/ihp-sg13g2/los_logic/base/6_final.v"
