#!/bin/sh
# usage: benches/logic/run.sh rtl
#        benches/logic/run.sh gate NETLIST
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
benches=$root/benches/logic
mode=${1:-}

case $mode in
  rtl)
    sources=$root/rtl/los_logic.sv
    prefix=
    ;;
  gate)
    netlist=${2:?gate mode needs the routed netlist}
    test -f "$netlist" || { echo "run.sh: no netlist $netlist" >&2; exit 1; }
    cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    sources="$netlist $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v"
    prefix=gate_
    ;;
  *)
    echo "usage: run.sh rtl | run.sh gate NETLIST" >&2
    exit 2
    ;;
esac

work=${SIGNOFF_DIR:-$root/build/logic}/$mode
mkdir -p "$work"

# compile and run each testbench, keeping its log
for bench in los_logic_tb los_logic_reset_tb; do
  # shellcheck disable=SC2086
  if ! iverilog -g2012 -s $bench -o "$work/$bench.vvp" "$benches/$bench.sv" $sources > "$work/$bench.compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$work/$bench.compile.log" >&2 || true
    echo "run.sh: $bench did not compile" >&2
    exit 1
  fi
  if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
    tail -n 20 "$work/$bench.log" >&2
    echo "run.sh: $bench stopped with an error" >&2
    exit 1
  fi
done

# figures, from the last two lines of each log, printed only once all are found
figures=
for pair in los_logic_tb:failures los_logic_tb:checks \
            los_logic_reset_tb:unknown_outputs los_logic_reset_tb:reset_checks; do
  bench=${pair%%:*}
  name=${pair#*:}
  value=$(tail -n 2 "$work/$bench.log" | sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p")
  if [ -z "$value" ]; then
    echo "run.sh: $bench printed no '$name = N' line" >&2
    exit 1
  fi
  figures="$figures$prefix$name = $value
"
done
printf '%s' "$figures"
