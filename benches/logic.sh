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
for tool in iverilog vvp verilator python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done

mkdir -p "$work"
cd "$work"

# The one count of a figure in a run's log. Failure messages of the bench go to stderr.
figure() {
    local name=$1 log=$2
    grep '^FAIL' "$log" | sed "s|^|$log: |" >&2 || true
    python3 "$root/flow/log_figure.py" --integer "$log" "$name" || fail "no count of $name from $work/$log"
}

# The model only has to show OUT settled while READY is high, which a 10 ns step does in a tenth
# of the time of its 1 ns default; Icarus spends nearly all of this bench's time on the model.
step=+TIME_STEP=10e-9

# RTL IN ICARUS
iverilog -g2012 -o rtl.vvp "$bench" "$rtl" "$model" > icarus_rtl_build.log 2>&1 \
    || fail "Icarus did not compile the RTL bench, see $work/icarus_rtl_build.log"
vvp -n rtl.vvp "$step" > icarus_rtl.log 2>&1 || fail "the RTL bench stopped in Icarus, see $work/icarus_rtl.log"
rtl_icarus_failures=$(figure failures icarus_rtl.log)
rtl_icarus_unknown=$(figure unknown_outputs icarus_rtl.log)

# RTL IN VERILATOR
# The delays come from a function of the clock rate, which Verilator flags as possibly zero
# (ZERODLY). Verilator has two states, so its unknown count is always zero and is left out.
rm -rf verilator
verilator --binary --timing -Wno-ZERODLY --top-module logic_tb --build-jobs 1 \
    -Mdir verilator -o logic_tb "$bench" "$rtl" "$model" > verilator_build.log 2>&1 \
    || fail "Verilator did not compile the RTL bench, see $work/verilator_build.log"
verilator/logic_tb "$step" > verilator.log 2>&1 || fail "the RTL bench stopped in Verilator, see $work/verilator.log"
rtl_verilator_failures=$(figure failures verilator.log)

# NETLIST IN ICARUS
# Icarus prints a "sorry" for each ifnone path in the cells' specify blocks, which it does not
# simulate without -gspecify, so those lines are expected in the build log.
iverilog -g2012 -o netlist.vvp "$bench" "$netlist" "$model" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    > icarus_netlist_build.log 2>&1 || fail "Icarus did not compile the netlist bench, see $work/icarus_netlist_build.log"
vvp -n netlist.vvp "$step" > icarus_netlist.log 2>&1 \
    || fail "the netlist bench stopped in Icarus, see $work/icarus_netlist.log"
netlist_failures=$(figure failures icarus_netlist.log)
netlist_unknown=$(figure unknown_outputs icarus_netlist.log)

# FIGURES
echo "failures = $((rtl_icarus_failures + rtl_verilator_failures + netlist_failures))"
echo "unknown_outputs = $((rtl_icarus_unknown + netlist_unknown))"
echo "rtl_icarus_failures = $rtl_icarus_failures"
echo "rtl_verilator_failures = $rtl_verilator_failures"
echo "netlist_failures = $netlist_failures"
echo "rtl_icarus_unknown_outputs = $rtl_icarus_unknown"
echo "netlist_unknown_outputs = $netlist_unknown"
