#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-/tmp/ormvel-logic}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

bench=$root/benches/logic_tb.sv
rtl=$root/rtl/ormvel_ctrl.sv
model=$root/model/ormvel_model.sv
netlist=$root/build/ctrl/ormvel_ctrl.v

fail() {
    echo "logic: $*" >&2
    exit 1
}

# INPUTS
for file in "$bench" "$rtl" "$model" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    [ -f "$file" ] || fail "missing $file"
done
[ -f "$netlist" ] || fail "missing $netlist, which make builds (make ctrl)"
for tool in iverilog vvp verilator; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done

mkdir -p "$work"
cd "$work"

# The one value of a figure in a run's log. Failure messages of the bench go to stderr.
figure() {
    local name=$1 log=$2 lines
    grep '^FAIL' "$log" | sed "s|^|$log: |" >&2 || true
    lines=$(grep -c "^$name = " "$log" || true)
    [ "$lines" = 1 ] || fail "$log has $lines lines '$name = ...', not one"
    sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | grep . || fail "no count after '$name =' in $log"
}

# RTL IN ICARUS
iverilog -g2012 -o rtl.vvp "$bench" "$rtl" "$model" > icarus_rtl_build.log 2>&1 \
    || fail "Icarus did not compile the RTL bench, see $work/icarus_rtl_build.log"
vvp -n rtl.vvp > icarus_rtl.log 2>&1 || fail "the RTL bench stopped in Icarus, see $work/icarus_rtl.log"
icarus_failures=$(figure failures icarus_rtl.log)

# RTL IN VERILATOR
# The same bench runs in Verilator too, and its failures add to those of Icarus. The delays come
# from a function of the clock rate, which Verilator flags as possibly zero (ZERODLY).
rm -rf verilator
verilator --binary --timing -Wno-ZERODLY --top-module logic_tb --build-jobs 1 \
    -Mdir verilator -o logic_tb "$bench" "$rtl" "$model" > verilator_build.log 2>&1 \
    || fail "Verilator did not compile the RTL bench, see $work/verilator_build.log"
verilator/logic_tb > verilator.log 2>&1 || fail "the RTL bench stopped in Verilator, see $work/verilator.log"
verilator_failures=$(figure failures verilator.log)

# NETLIST IN ICARUS
# Icarus prints a "sorry" for each ifnone path in the cells' specify blocks, which it does not
# simulate without -gspecify, so those lines are expected in the build log.
iverilog -g2012 -DNETLIST -o netlist.vvp "$bench" "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    > icarus_netlist_build.log 2>&1 || fail "Icarus did not compile the netlist bench, see $work/icarus_netlist_build.log"
vvp -n netlist.vvp > icarus_netlist.log 2>&1 \
    || fail "the netlist bench stopped in Icarus, see $work/icarus_netlist.log"
unknown_outputs=$(figure unknown_outputs icarus_netlist.log)

# FIGURES
echo "failures = $((icarus_failures + verilator_failures))"
echo "unknown_outputs = $unknown_outputs"
