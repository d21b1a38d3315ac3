#!/usr/bin/env bash
# Prints unknown_outputs = N and unknown_register_bits = N from the reset test in Icarus.
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/tb/cal_reset}
mkdir -p "$work"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "cal_reset: $tool is not installed" >&2; exit 1; }
done

if ! iverilog -g2012 -o "$work/cal_reset.vvp" rtl/*.sv tb/cal_reset.sv > "$work/build.log" 2>&1; then
    cat "$work/build.log" >&2
    echo "cal_reset: build failed" >&2
    exit 1
fi
if ! vvp -n "$work/cal_reset.vvp" > "$work/cal_reset.log" 2>&1; then
    tail -n 40 "$work/cal_reset.log" >&2
    echo "cal_reset: run failed" >&2
    exit 1
fi

figure=$(grep -E '^unknown_outputs = [0-9]+$' "$work/cal_reset.log" || true)
samples=$(grep -E '^samples = [0-9]+$' "$work/cal_reset.log" | awk '{print $3}' || true)
if [ -z "$figure" ] || [ -z "$samples" ] || [ "$samples" -lt 400 ]; then
    echo "cal_reset: the test did not finish its samples" >&2
    exit 1
fi
registers=$(grep -E '^unknown_register_bits = [0-9]+$' "$work/cal_reset.log" | awk '{print $3}' || true)
if [ -z "$registers" ]; then
    echo "cal_reset: the test did not report the registers" >&2
    exit 1
fi
echo "$figure"
echo "unknown_register_bits = $registers"
