#!/usr/bin/env bash
# Usage: tb/run_encoder_tb.sh [--gates]
# --gates runs the bench on build/encoder/lodex_encoder.v with the kit's cell models.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/encoder/tb
mkdir -p "$work"

sources=("$root/rtl/lodex_encoder.sv")
defines=()
if [[ ${1:-} == --gates ]]; then
    cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    sources=("$root/build/encoder/lodex_encoder.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
    defines=(-DFUNCTIONAL -DUNIT_DELAY=#0)
fi

if ! iverilog -g2012 "${defines[@]}" -o "$work/lodex_encoder_tb.vvp" \
        "$root/tb/lodex_encoder_tb.sv" "${sources[@]}" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "run_encoder_tb: compilation failed" >&2
    exit 1
fi

if ! vvp -n "$work/lodex_encoder_tb.vvp" > "$work/run.log" 2>&1; then
    tail -20 "$work/run.log" >&2
    echo "run_encoder_tb: simulation failed" >&2
    exit 1
fi

# both figures must be there, or the run did not finish
failures=$(grep -E '^failures = [0-9]+$' "$work/run.log" || true)
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$work/run.log" || true)
if [[ -z $failures || -z $unknowns ]]; then
    tail -20 "$work/run.log" >&2
    echo "run_encoder_tb: the bench printed no result, see $work/run.log" >&2
    exit 1
fi
grep -E '^(FAIL|UNKNOWN)' "$work/run.log" | head -20 >&2 || true
echo "$failures"
echo "$unknowns"
