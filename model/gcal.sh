#!/usr/bin/env bash
# g_cal after the model bench's tone record (2^23 conversions, -0.5 dBFS near 1 MHz, stage gain
# 1% low), for seeds 1 to SEEDS (default 1), two records at a time.
set -euo pipefail
cd "$(dirname "$0")/.."

seeds=${1:-1}
parameters=${PARAMETERS:-tests/cases/model_parameters_nominal.txt}
work=build/model/gcal
model/build.sh
mkdir -p "$work"

run_seed() {
    local folder=$work/seed_$1
    mkdir -p "$folder"
    python3 model/bench.py --record "$folder" --parameters "$parameters" --seed "$1" > "$folder/figures.log" 2>&1 \
        || { tail -n 20 "$folder/figures.log" >&2; echo "gcal: record of seed $1 failed" >&2; return 1; }
}
export -f run_seed
export work parameters

rm -f "$work"/seed_*/summary.txt
seq 1 "$seeds" | xargs -P 2 -I{} bash -c 'run_seed {}'
summaries=()
for seed in $(seq 1 "$seeds"); do summaries+=("$work/seed_$seed/summary.txt"); done
python3 measure/gcal.py "${summaries[@]}"
