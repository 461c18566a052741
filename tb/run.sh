#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

stop() {
    echo "tb/run.sh: $*" >&2
    exit 1
}

# the older Icarus in /usr/bin lacks what the benches use
iverilog -V 2>/dev/null | head -n 1 | grep -q 'version 13\.' || stop "iverilog on PATH is not Icarus Verilog 13"
vvp=$(dirname "$(command -v iverilog)")/vvp
[ -x "$vvp" ] || stop "no vvp beside $(command -v iverilog)"

rtl=("$root/rtl/ophfsk_check.sv" "$root/rtl/ophfsk_trim.sv" "$root/rtl/ophfsk_logic.sv")
corners=(typical slow fast)

compile() {
    local name=$1 top=$2
    shift 2
    rm -f "$work/$name.vvp"
    if ! iverilog -g2012 -s "$top" -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        stop "$name did not compile"
    fi
}

simulate() {
    local name=$1
    "$vvp" -n "$work/$name.vvp" > "$work/$name.log" 2>&1
}

# the one value of a figure, or nothing
figure() {
    local name=$1 log=$2
    local lines
    lines=$(grep -E "^$name = " "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || return
    printf '%s\n' "$lines" | sed -n -E "s/^$name = ([0-9]+)$/\1/p"
}

# one bench a fit, each model at the corner's own fit
for corner in "${corners[@]}"; do
    compile "logic_$corner" ophfsk_logic_tb -P "ophfsk_logic_tb.corner=\"$corner\"" -I "$root/model/fits" \
        "$root/tb/ophfsk_logic_tb.sv" "$root/model/ophfsk_source.sv" "$root/model/ophfsk_model.sv" "${rtl[@]}"
done
compile logic_reset ophfsk_logic_reset_tb "$root/tb/ophfsk_logic_reset_tb.sv" "${rtl[@]}"

# the typical bench is the long one, so it runs beside the others
simulate logic_typical &
typical=$!
status=0
for name in logic_slow logic_fast logic_reset; do
    simulate "$name" || { cat "$work/$name.log" >&2; status=1; }
done
wait "$typical" || { cat "$work/logic_typical.log" >&2; status=1; }
[ "$status" -eq 0 ] || stop "a bench did not finish"

# an error that the model reports counts as a failed check
failures=0
checks=0
for corner in "${corners[@]}"; do
    log=$work/logic_$corner.log
    grep -E '^(FAIL|ERROR|fit|reference|search)' "$log"
    count=$(figure failures "$log")
    [ -n "$count" ] || stop "the $corner bench printed no single failures count"
    failures=$((failures + count + $(grep -c '^ERROR' "$log")))
    count=$(figure checks "$log")
    [ -n "$count" ] || stop "the $corner bench printed no single checks count"
    checks=$((checks + count))
done

grep '^FAIL' "$work/logic_reset.log"
unknowns=$(figure reset_unknowns "$work/logic_reset.log")
[ -n "$unknowns" ] || stop "the reset test printed no single reset_unknowns count"

echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $unknowns"
