#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# padsweep.sh   S11 and NF against a pad capacitance at rfin
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build
config=build/padsweep.toml
result=build/padsweep.txt

corners=(tt ss_hot)
pads=(1e-18 150e-15 300e-15)

cat > "$config" <<'TOML'
include = "signoff/haulfront.toml"
name    = "padsweep"

[[bench]]
name = "pad"
deck = "benches/pad.sp"
post = "tclsh benches/pad.tcl"
TOML

# one corner and pad at a time, nominal devices without mismatch
: > "$result"
status=0
for corner in "${corners[@]}"; do
    for pad in "${pads[@]}"; do
        signoff sim "$config" pad --corner "$corner" --samples 0 --at "cpad=$pad" 2>&1 \
            | grep "^pad $corner" >> "$result" || status=1
    done
done
cat "$result"

# a run that printed no figures is a failure, not a result
if grep -Ev '^pad [a-z_]+ cpad=[0-9.e+-]+: [a-z0-9_]+=' "$result" >/dev/null; then
    status=1
fi
[ "$(wc -l < "$result")" -eq $(( ${#corners[@]} * ${#pads[@]} )) ] || status=1
exit $status
