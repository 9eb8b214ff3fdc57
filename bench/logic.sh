#!/usr/bin/env bash
# Humlad control logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root"

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# Start from a clean work folder, so that no stale result passes
rm -f "$work"/humlad_ctrl_tb.* "$work"/humlad_ctrl_reset_tb.*

# Compile one testbench
compile() {
    local bench=$1
    shift
    echo "logic: compiling $bench" >&2
    iverilog -g2012 -Wall -o "$work/$bench.vvp" "$@" "tb/$bench.sv" >"$work/$bench.compile.log" 2>&1 ||
        { cat "$work/$bench.compile.log" >&2; fail "$bench did not compile"; }
}

# Run one testbench and pass its figure line through
# The testbench's progress goes to stderr, so stdout holds nothing but figures.
run() {
    local bench=$1 figure=$2 lines
    echo "logic: running $bench" >&2
    vvp -n "$work/$bench.vvp" 2>&1 | tee "$work/$bench.log" >&2 ||
        fail "$bench failed in vvp, see $work/$bench.log"
    lines=$(grep -c "^$figure\\b" "$work/$bench.log" || true)
    [ "$lines" -eq 1 ] || fail "$bench printed $lines '$figure' lines, not one"
    grep -Eq "^$figure = [0-9]+\$" "$work/$bench.log" ||
        fail "$bench printed a malformed line: $(grep "^$figure\\b" "$work/$bench.log")"
    grep -E "^$figure = [0-9]+\$" "$work/$bench.log"
}

compile humlad_ctrl_tb rtl/humlad_ctrl.sv model/humlad_model.sv
compile humlad_ctrl_reset_tb rtl/humlad_ctrl.sv
run humlad_ctrl_tb failures
run humlad_ctrl_reset_tb unknown_outputs
