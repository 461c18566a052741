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

compile() {
    local name=$1
    shift
    rm -f "$work/$name.vvp"
    if ! iverilog -g2012 -s "$name" -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        stop "$name did not compile"
    fi
}

simulate() {
    local name=$1
    if ! "$vvp" -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log" >&2
        stop "$name did not finish"
    fi
    grep '^FAIL' "$work/$name.log"
}

# the one value of a figure, or nothing
figure() {
    local name=$1 log=$2
    local lines
    lines=$(grep -E "^$name = " "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || return
    printf '%s\n' "$lines" | sed -n -E "s/^$name = ([0-9]+)$/\1/p"
}

compile ophfsk_check_tb "$root/tb/ophfsk_check_tb.sv" "$root/model/ophfsk_source.sv" \
    "$root/model/ophfsk_model.sv" "$root/rtl/ophfsk_check.sv"
compile ophfsk_check_reset_tb "$root/tb/ophfsk_check_reset_tb.sv" "$root/rtl/ophfsk_check.sv"

simulate ophfsk_check_tb
simulate ophfsk_check_reset_tb

failures=$(figure failures "$work/ophfsk_check_tb.log")
checks=$(figure checks "$work/ophfsk_check_tb.log")
unknowns=$(figure reset_unknowns "$work/ophfsk_check_reset_tb.log")
[ -n "$failures" ] || stop "ophfsk_check_tb printed no single failures count"
[ -n "$checks" ] || stop "ophfsk_check_tb printed no single checks count"
[ -n "$unknowns" ] || stop "ophfsk_check_reset_tb printed no single reset_unknowns count"

echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $unknowns"
