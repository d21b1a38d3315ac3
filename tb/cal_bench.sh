#!/usr/bin/env bash
# Prints failures = N from the self-checking bench; the failed checks go to stderr.
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/tb/cal_bench}
mkdir -p "$work"
command -v verilator >/dev/null || { echo "cal_bench: verilator is not installed" >&2; exit 1; }

if ! verilator --binary --timing -O3 --build-jobs 2 -CFLAGS -O2 --top-module cal_bench \
        -Mdir "$work/obj" -o cal_bench \
        model/model_parameters.sv model/stage.sv model/backend.sv rtl/*.sv tb/cal_bench.sv \
        > "$work/build.log" 2>&1; then
    tail -n 40 "$work/build.log" >&2
    echo "cal_bench: build failed" >&2
    exit 1
fi

if ! "$work/obj/cal_bench" +parameters=tests/cases/model_parameters_nominal.txt +verilator+quiet \
        > "$work/cal_bench.log" 2>&1; then
    tail -n 40 "$work/cal_bench.log" >&2
    echo "cal_bench: run failed" >&2
    exit 1
fi

# Verilator's own report lines start with a dash.
grep -v '^- ' "$work/cal_bench.log" > "$work/checks.log" || true
last=$(tail -n 1 "$work/checks.log")
if ! [[ $last =~ ^failures\ =\ [0-9]+$ ]]; then
    echo "cal_bench: the bench ended without a failure count: $last" >&2
    exit 1
fi
grep '^FAIL ' "$work/checks.log" >&2 || true
echo "$last"
