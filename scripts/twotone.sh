#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# twotone.sh   Two-tone intercept and compression at every corner
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
config=build/twotone.toml
result=build/twotone.txt
runs=build/signoff/twotone

corners=(tt ss_hot ss_cold ff_cold)
levels=(-42 -36)
samples=5
sample_corner=ss_cold

# configuration with the two benches
cat > "$config" <<'TOML'
include = "signoff/haulfront.toml"
name    = "twotone"

[[bench]]
name = "twotone"
deck = "benches/twotone.sp"
post = "tclsh benches/twotone.tcl"

[[bench]]
name = "compression"
deck = "benches/compression.sp"
post = "tclsh benches/compression.tcl"
TOML

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff prints one summary for all samples of a point, so every line of the
# result is taken from the figures that the post of that one run printed.
status=0
joined() { local IFS=,; echo "$*"; }

simulate() {
    local out=$1
    shift
    signoff sim "$config" "$@" -j 2 --out "$out" > "$out.log" 2>&1 || status=1
}

rm -rf "$runs" && mkdir -p "$runs"
simulate "$runs/corners"     twotone     --corner "$(joined "${corners[@]}")" --at "pin_dbm=$(joined "${levels[@]}")"
simulate "$runs/samples"     twotone     --corner "$sample_corner" --samples "$samples" --at "pin_dbm=$(joined "${levels[@]}")"
simulate "$runs/compression" compression --corner "$(joined "${corners[@]}")"

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

# A post that printed anything but figure lines, or nothing, gives no figures.
figures() {
    local label=$1 log=$2
    if [[ -s $log ]] && ! grep -qv '^[A-Za-z][A-Za-z0-9_.]* = [^ ]*$' "$log"; then
        echo "$label: $(sed 's/ = /=/' "$log" | paste -sd' ' -)"
    else
        echo "$label: no figures, see $(dirname "$log")"
    fi
}

: > "$result"
for corner in "${corners[@]}"; do
    for level in "${levels[@]}"; do
        figures "twotone $corner pin_dbm=$level" \
            "$runs/corners/spec/twotone/${corner}_pin_dbm_${level}.0/post.log" >> "$result"
    done
done
for sample in $(seq 1 "$samples"); do
    for level in "${levels[@]}"; do
        figures "twotone $sample_corner sample $sample pin_dbm=$level" \
            "$runs/samples/spec/twotone/${sample_corner}_pin_dbm_${level}.0_sample_${sample}/post.log" >> "$result"
    done
done
for corner in "${corners[@]}"; do
    figures "compression $corner" "$runs/compression/spec/compression/$corner/post.log" >> "$result"
done
cat "$result"

# a run that printed no figures is a failure, not a result
if grep -Ev '^[a-z]+ [a-z_]+( sample [0-9]+)?( pin_dbm=-?[0-9]+)?: [a-z0-9_]+=' "$result" >/dev/null; then
    status=1
fi
if [[ $status -ne 0 ]]; then
    echo "twotone: a run failed, see $runs/*.log" >&2
fi
exit $status
