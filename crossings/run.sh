#!/usr/bin/env bash
# shortest bench of each block, the chain's prbs bench and the calibration at every crossing;
# benches named on the command line run alone
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/ophfsk.toml
crossings=slow_cold,fast_hot_low,ss_passives_low_1v6,ss_passives_low_1v98,ff_passives_high_1v6,ff_passives_high_1v98
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

status=0
benches=${*:-phase step slicer_offset prbs cal}
for bench in $benches; do
    signoff sim "$config" "$bench" --corner "$crossings" -j 3 --out "$out/$bench" > "$out/$bench.log" 2>&1 || status=1
    grep -E "^$bench |^row " "$out/$bench.log" >> "$out/summary.txt"
    if grep -qE "ngspice: |run_bench: |Traceback|not measured|gave no value" "$out/$bench.log"; then
        status=1
    fi
done

cat "$out/summary.txt"
[ "$status" -eq 0 ] || echo "crossings: at least one run failed, see $out/*.log"
exit "$status"
