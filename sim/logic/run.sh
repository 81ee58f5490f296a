#!/bin/sh
# ==============================================================================
# run.sh  Compile and run the controller testbench in Icarus
# ==============================================================================
# With the argument "netlist" the testbench runs on the synthesised gate
# netlist and the kit's functional cell models instead of the RTL.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic/bench}
mkdir -p "$work"

# design sources
case "${1:-rtl}" in
  rtl)
    sources="$root/rtl/sar_ctrl.sv"
    defines="-Wall" ;;
  netlist)
    models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    sources="$models/primitives.v $models/sky130_fd_sc_hd.v $root/build/logic/sar_ctrl.v"
    defines="-DFUNCTIONAL -DUNIT_DELAY=#0.1" ;;
  *)
    echo "usage: run.sh [rtl|netlist]" >&2
    exit 2 ;;
esac
for file in $sources; do
  [ -f "$file" ] || { echo "run.sh: missing $file" >&2; exit 1; }
done

# compile and run
iverilog -g2012 $defines -o "$work/sar_ctrl_tb.vvp" $sources "$here/sar_ctrl_tb.sv"
vvp -n "$work/sar_ctrl_tb.vvp" > "$work/logic.log"
sed -e '/^failures = /d' -e '/^reset_unknowns = /d' "$work/logic.log"

# figures, which tran.py prints once the log holds both
"$root/build/venv/bin/python" "$here/tran.py" --log "$work/logic.log"
