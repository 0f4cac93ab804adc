#!/usr/bin/env bash
# Verilator testbench and Icarus reset test of the calibration logic.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cd "$work"

for tool in verilator make g++ iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Figures are taken from the last line that names them, so a run that stops early gives none.
figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$log" | tail -1)
    [ -n "$value" ] || { tail -20 "$log" >&2; echo "no $name in $log" >&2; exit 1; }
    echo "$name = $value"
}

# Verilator testbench
# C++ at -O0: the timing coroutines take minutes to optimise and the run is well under a second.
rm -rf verilator
if ! verilator --binary --timing -sv -Wno-fatal -Wno-lint -Wno-style --top-module calib_tb -Mdir verilator -j 2 \
        -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
        "$root/logic/bench/calib_tb.sv" "$root/logic/calib.sv" > verilator.log 2>&1; then
    tail -20 verilator.log >&2
    echo "Verilator build failed" >&2
    exit 1
fi
./verilator/Vcalib_tb > calib_tb.log 2>&1 || { tail -20 calib_tb.log >&2; echo "testbench crashed" >&2; exit 1; }
grep -v '^- ' calib_tb.log | grep -v ' = ' || true
figure failures calib_tb.log

# Icarus reset test
iverilog -g2012 -o reset_tb.vvp -s reset_tb "$root/logic/bench/reset_tb.sv" "$root/logic/calib.sv" > iverilog.log 2>&1 \
    || { cat iverilog.log >&2; echo "Icarus build failed" >&2; exit 1; }
vvp -n reset_tb.vvp > reset_tb.log 2>&1 || { tail -20 reset_tb.log >&2; echo "reset test crashed" >&2; exit 1; }
grep -v ' = \|\$finish' reset_tb.log || true
figure reset_unknowns reset_tb.log
