#!/usr/bin/env bash
# Builds build/model/record once. Parallel callers wait on the lock, and the binary is
# renamed into place, so a run that already started keeps its own copy.
set -euo pipefail
cd "$(dirname "$0")/.."

command -v verilator >/dev/null || { echo "model: verilator is not installed" >&2; exit 1; }
mkdir -p build/model
exec 9>build/model/build.lock
flock 9

sources=(model/model_parameters.sv model/stage.sv model/backend.sv model/record.sv rtl/*.sv model/build.sh)
binary=build/model/record
if [ -x "$binary" ] && [ -z "$(find "${sources[@]}" -newer "$binary")" ]; then
    exit 0
fi

# No -march=native: gcc 12.2 miscompiles under it on some hosts.
if ! verilator --binary --timing -O3 --build-jobs 2 -CFLAGS -O2 --top-module record \
        -Mdir build/model/obj -o record.new \
        model/model_parameters.sv model/stage.sv model/backend.sv rtl/*.sv model/record.sv \
        > build/model/build.log 2>&1; then
    tail -n 40 build/model/build.log >&2
    echo "model: build failed, see build/model/build.log" >&2
    exit 1
fi
mv -f build/model/obj/record.new "$binary"
