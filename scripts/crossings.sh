#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh   Shortest benches at the crossings of the ranges
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
config=build/crossings.toml
result=build/crossings.txt

# name process vdd temp res/cap
crossings=(
    "ss_cold_high   ss 1.98 -40 high"
    "ss_hot_rlow    ss 1.62  85 low"
    "ff_hot_low     ff 1.62  85 low"
    "ff_hot_high    ff 1.98  85 low"
    "ff_cold_rhigh  ff 1.98 -40 high"
    "tt_rhigh       tt 1.80  27 high"
    "tt_rlow        tt 1.80  27 low"
    "sf_hot_low     sf 1.62  85 high"
    "fs_cold_low    fs 1.62 -40 high"
)

# configuration with the extra corners
{
    echo 'include = "signoff/haulfront.toml"'
    echo 'name    = "crossings"'
    for line in "${crossings[@]}"; do
        read -r name process vdd temp passive <<<"$line"
        printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\n' \
            "$name" "$process" "$vdd" "$temp" "$passive" "$passive"
    done
} > "$config"

# one bench at one corner at a time
: > "$result"
status=0
for line in "${crossings[@]}"; do
    read -r name _ <<<"$line"
    for bench in ac noise budget tone; do
        signoff sim "$config" "$bench" --corner "$name" --samples 0 2>&1 \
            | grep "^$bench $name" >> "$result" || status=1
    done

    # signoff prints the first figures of a long line only, so the budget's
    # own rows are taken from the command's log of the same run
    log=build/signoff/crossings.sim.budget/spec/budget/$name/command.log
    figures=$(grep -E '^(m2_margin_v|downswing_v|nf_gate_max_db) = ' "$log" 2>/dev/null \
        | sed 's/ = /=/' | paste -sd, - | sed 's/,/, /g')
    if [ "$(echo "$figures" | tr ',' '\n' | grep -c =)" -eq 3 ]; then
        echo "rows $name: $figures" >> "$result"
    else
        echo "crossings: no budget rows in $log" >&2
        status=1
    fi
    for ramp in 10 1000; do
        signoff sim "$config" startup --corner "$name" --at "ramp_us=$ramp" 2>&1 \
            | grep "^startup $name" >> "$result" || status=1
    done
done
cat "$result"

# a run that printed no figures is a failure, not a result
if grep -Ev '^[a-z]+ [a-z_]+( ramp_us=[0-9.]+)?: [a-z0-9_]+=' "$result" >/dev/null; then
    status=1
fi
exit $status
