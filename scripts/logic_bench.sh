#!/usr/bin/env bash
# Runs one Icarus testbench on the RTL of hakea_ctrl and on its mapped netlist, in the signoff run folder.
set -euo pipefail
testbench="$1"
figure="$2"
work="${SIGNOFF_DIR:-build/logic}"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
mkdir -p "$work"

# The gate-level run must be of the netlist that the transistor benches simulate.
python3 scripts/same_netlist.py build/rtl/hakea_ctrl.v "${SIGNOFF_NETLIST:-build/rtl/hakea_ctrl.spice}"

iverilog -g2012 -o "$work/rtl.vvp" rtl/hakea_ctrl.sv "tests/cases/$testbench.sv"
vvp -n "$work/rtl.vvp" > "$work/rtl.log"

# Icarus does not take the kit's conditional edge paths and says so; the warnings are dropped.
iverilog -g2012 -o "$work/gates.vvp" "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
  build/rtl/hakea_ctrl.v "tests/cases/$testbench.sv" 2> >(grep -v "sorry: ifnone" >&2)
vvp -n "$work/gates.vvp" > "$work/gates.log"

total=0
for run in rtl gates; do
  sed "s/^/$run: /" "$work/$run.log"
  count=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$work/$run.log")
  # A run that never reached its summary line is a failure, not a zero.
  [ -n "$count" ] || { echo "$run: no $figure line"; exit 1; }
  total=$((total + count))
done
echo "$figure = $total"
